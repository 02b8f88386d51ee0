* Thermal start of the core's npn13G2. Node t of each is its rise in K.
* The deck sets the values from its own operating point (the off state),
* in which each dump device carries one tail's current at a b device's
* collector and emitter levels: every b unit starts at the dump's rise,
* the a units and the dump at the die's temperature, as in a train of
* pulses (the a units' share of the pulses, up to 0.3 K, is left out).
* A b unit carries an eighth of the dump's current at 6.5 times its thermal
* resistance, so it settles about 20 % under that start within the h slots
* (doc/margin.md).
* The benches open with two h slots, pulses that are sent but not read, so
* that the train stays near this start (two x slots, off, undid most of it:
* doc/failures.md).
.param tq_a=0 tq_b=0 tq_d=0
.ic v(xdut.xmix.xcore.xqpa1.t)={tq_a} v(xdut.xmix.xcore.xqpa2.t)={tq_a}
+ v(xdut.xmix.xcore.xqpa3.t)={tq_a} v(xdut.xmix.xcore.xqpa4.t)={tq_a}
+ v(xdut.xmix.xcore.xqpa5.t)={tq_a} v(xdut.xmix.xcore.xqpa6.t)={tq_a}
+ v(xdut.xmix.xcore.xqpa7.t)={tq_a} v(xdut.xmix.xcore.xqpa8.t)={tq_a}
+ v(xdut.xmix.xcore.xqna1.t)={tq_a} v(xdut.xmix.xcore.xqna2.t)={tq_a}
+ v(xdut.xmix.xcore.xqna3.t)={tq_a} v(xdut.xmix.xcore.xqna4.t)={tq_a}
+ v(xdut.xmix.xcore.xqna5.t)={tq_a} v(xdut.xmix.xcore.xqna6.t)={tq_a}
+ v(xdut.xmix.xcore.xqna7.t)={tq_a} v(xdut.xmix.xcore.xqna8.t)={tq_a}
+ v(xdut.xmix.xcore.xqpb1.t)={tq_b} v(xdut.xmix.xcore.xqpb2.t)={tq_b}
+ v(xdut.xmix.xcore.xqpb3.t)={tq_b} v(xdut.xmix.xcore.xqpb4.t)={tq_b}
+ v(xdut.xmix.xcore.xqpb5.t)={tq_b} v(xdut.xmix.xcore.xqpb6.t)={tq_b}
+ v(xdut.xmix.xcore.xqpb7.t)={tq_b} v(xdut.xmix.xcore.xqpb8.t)={tq_b}
+ v(xdut.xmix.xcore.xqnb1.t)={tq_b} v(xdut.xmix.xcore.xqnb2.t)={tq_b}
+ v(xdut.xmix.xcore.xqnb3.t)={tq_b} v(xdut.xmix.xcore.xqnb4.t)={tq_b}
+ v(xdut.xmix.xcore.xqnb5.t)={tq_b} v(xdut.xmix.xcore.xqnb6.t)={tq_b}
+ v(xdut.xmix.xcore.xqnb7.t)={tq_b} v(xdut.xmix.xcore.xqnb8.t)={tq_b}
+ v(xdut.xmix.xcore.xqd1.t)={tq_d} v(xdut.xmix.xcore.xqd2.t)={tq_d}
