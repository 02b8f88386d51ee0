* Thermal start of the core's six npn13G2. Node t of each is its rise in K.
* The deck sets the values from its own operating point (the off state),
* in which each dump device carries one tail's current at a b device's
* collector and emitter levels: both b devices start at the dump's rise,
* the a devices and the dump at the die's temperature, as in a train of
* pulses (the a devices' share of the pulses, up to 0.3 K, is left out).
* The benches open with two h slots, pulses that are sent but not read, so
* that the train stays near this start (two x slots, off, undid most of it:
* doc/failures.md).
.param tq_pa=0 tq_pb=0 tq_na=0 tq_nb=0 tq_d1=0 tq_d2=0
.ic v(xdut.xmix.xcore.xqpa.t)={tq_pa} v(xdut.xmix.xcore.xqpb.t)={tq_pb}
+ v(xdut.xmix.xcore.xqna.t)={tq_na} v(xdut.xmix.xcore.xqnb.t)={tq_nb}
+ v(xdut.xmix.xcore.xqd1.t)={tq_d1} v(xdut.xmix.xcore.xqd2.t)={tq_d2}
