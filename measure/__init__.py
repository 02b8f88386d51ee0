"""Measurements of abipulse's transient benches (architecture section 10).

The benches write ngspice `wrdata` text files; the modules here read them and
print the figures that signoff judges:

    python3 -m measure.pulse  --pattern x,w,+,+,-,-,0,+,0,- FILE
    python3 -m measure.match  --pattern x,w,+,-,+,-,0,+,0,- FILE [FILE ...]
    python3 -m measure.lo_off [--start T] FILE
    python3 -m measure.stress --pattern x,w,+,-,0 FILE
    python3 -m measure.core [--cycles N] POS NEG

and the routed pulse_ctrl's figures from the ORFS flow's final reports:

    python3 -m measure.flow --corners RPT --drc RPT --route-log LOG --sdc SDC

Channel 2: the LO is 32 times the PRF and phase-locked to prf_clk.
"""

F_PRF = 124.8e6                 # pulse repetition frequency, Hz
F_LO = 32 * F_PRF               # 3993.6 MHz, channel 2
T_LO = 1.0 / F_LO
SAMPLES_PER_LO = 256            # uniform grid step T_LO/256 = 0.978 ps
DT = T_LO / SAMPLES_PER_LO
R_LOAD = 50.0                   # rf_out load, ohm


class MeasureError(Exception):
    """A figure cannot be measured: bad input or an undecidable result."""
