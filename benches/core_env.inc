* mixer_core in the mixer at the window centre, with its next stage (pos = 1: g_pos on)
.include ../circuit/inductor.sp
.include ../circuit/mixer.sp
.include ../circuit/driver.sp

* ---- supply: 1 nH + 0.5 ohm, the top level's decoupling ----
vvdd vsup 0 {vdd}
lvdd vsup vdd_b 1n
rvdd vdd_b vdd 0.5
xcdd1 vdd dcd cap_cmim w=57.7u l=57.7u
xcdd2 vdd dcd cap_cmim w=57.7u l=57.7u
xcdd3 vdd dcd cap_cmim w=57.7u l=57.7u
xcdd4 vdd dcd cap_cmim w=57.7u l=57.7u
xrdd1 dcd 0 0 rppd w=40u l=0.5u
xrdd2 dcd 0 0 rppd w=40u l=0.5u
xcdd5 vdd 0 cap_cmim w=51.6u l=51.6u

* ---- LO: 0 dBm per side from 50 ohm, antiphase ----
vlop lop_s 0 sin(0 0.632 3993.6e6 0 0 0)
rlop lop_s lo_p 50
vlon lon_s 0 sin(0 0.632 3993.6e6 0 0 180)
rlon lon_s lo_n 50
cw_pad_lop lo_p 0 80f
cw_pad_lon lo_n 0 80f

* ---- switch gates: steer's output, 1 kohm to its rail ----
vgpos gpos_s 0 {vdd*pos}
rgpos gpos_s g_pos 1k
vgneg gneg_s 0 {vdd*(1-pos)}
rgneg gneg_s g_neg 1k
rgoff g_off 0 1k

* ---- ib_mix: 311 uA at 27 C, flat voltage over rppd ----
* 5 V through 14 kohm, so the reference's Vgs moves the current by about
* 1 %; the rppd corner and tempco give trigen's -9 / +12 %.
vibm ibm_s 0 5
xribm ibm_s ibm_r 0 rppd w=2u l=107.7u
vmmix ibm_r ib_mix 0
cw_ibmix ib_mix 0 40f

* ---- ib_drv: 494 uA at 27 C, PTAT over rppd ----
* The source's value follows absolute temperature, as trigen's PTAT
* copy does; it is a DC level for the whole run.
bvdrv idrv_s 0 v=6*(temper+273.15)/300.15
xridrv idrv_s idrv_r 0 rppd w=2u l=74.0u
vmdrv idrv_r ib_drv 0
cw_ibdrv ib_drv 0 40f

* ---- pair bases: trigen's base stage at r = 0 ----
* top (bn_b) = vdd - 30 mV through 54 ohm, 2 pF to vdd
xrt vdd bn_b 0 rppd w=10u l=1.8u
xctop bn_b vdd cap_cmim w=36.5u l=36.5u
* the rest of top's 0.56 mA
xrtop bn_b 0 0 rppd w=2u l=38.8u
* R_a 1 kohm with 90 fF to top; bp_b 250 ohm with 2 pF
xrap bn_b bp_a 0 rppd w=2u l=7.42u
xran bn_b bn_a 0 rppd w=2u l=7.42u
xrab bn_b bp_b 0 rppd w=8u l=7.42u
xcpa bp_a bn_b cap_cmim w=7.75u l=7.75u
xcna bn_a bn_b cap_cmim w=7.75u l=7.75u
xcpb bp_b bn_b cap_cmim w=36.5u l=36.5u
* offset sinks: I_o = 2kT/q / R_a from bn_a, 4 I_o from bp_b
* Each sink is 20 times its base's resistance (same width, so the ratio
* holds at every rppd corner and temperature) down to lvl = top - 21
* (2kT/q), a DC level set from the simulator's temperature.
blvl lvl 0 v={vdd}-30m-21*2*1.380649e-23*(temper+273.15)/1.602176634e-19
xrsn bn_a lvl 0 rppd w=2u l=153.5u
xrsb bp_b lvl 0 rppd w=8u l=153.5u
* trigen's estimated base-line loads
cw_bpa bp_a 0 12f
cw_bna bn_a 0 12f
cw_bpb bp_b 0 12f

* ---- the blocks ----
xmix vdd 0 lo_p lo_n ib_mix bp_a bp_b bn_a bn_b g_pos g_neg g_off out_p out_n mixer
xdrv vdd 0 out_p ib_drv rf_out driver
cw_pad_rf rf_out 0 80f
rload rf_out 0 50

* 2kT/q at the simulated temperature, as a node for the post (no part of
* the circuit)
bvt vt2 0 v=2*1.380649e-23*(temper+273.15)/1.602176634e-19
