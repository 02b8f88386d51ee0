# pulse_ctrl: the symbol register

pulse_ctrl (rtl/pulse_ctrl.sv) holds the symbol of each PRF period. At every
rising edge of prf_clk it takes {en, pol} and sets exactly one of the three
steering commands for the period that starts there. Each command is the
output of its own flip-flop, so the three change together, one clock-to-output
delay after the edge, and never glitch. s_off comes from the Q_N of the
flip-flop that holds en, which spares an inverter after the register.

| Port | Dir | Meaning |
|---|---|---|
| clk | in | prf_clk, 124.8 MHz (8.013 ns), vddl levels |
| rst_n | in | asynchronous, active low; holds the off state |
| en | in | 1 sends a pulse in the next period, 0 sends none |
| pol | in | sign of that pulse (1 is +) |
| s_pos | out | en & pol at the last edge (LO+ to pair P, LO- to pair N) |
| s_neg | out | en & ~pol (LO+ to pair N, LO- to pair P) |
| s_off | out | ~en (both mirror outputs into the dump) |

In reset s_off is 1 and s_pos, s_neg are 0, whether the clock runs or not.
The inputs change on the falling edge of prf_clk, half a period away from
the edge that samples them. The block runs on vddl (1.2 V +-10 %). The
analog benches use circuit/ctrl.sp, the same RTL mapped onto sg13g2_stdcell
by tools/gen_ctrl.py (`make ctrl`).

## Logic bench and reset test

`make logic` compiles two testbenches with Icarus Verilog 13 (`iverilog
-g2012`) and runs them on the RTL. It is the command bench `logic` of
signoff/abipulse.toml, which prints both figures.

The bench (tb/pulse_ctrl_tb.sv) carries its own model of the block. The
model remembers what en, pol and rst_n were at the last rising edge and
when rst_n last fell, and from that gives the symbol that must be on the
outputs (off if rst_n is low or has been low at or since that edge). It is
written as a table from {en, pol} to a symbol and from a symbol to the
three outputs, so it shares no expression with the RTL. Every period is
checked 100 ps after its rising edge and 100 ps before the next one, and
every reset 100 ps after it falls. Each output bit that differs from the
model, an unknown one included, counts as a failure. The stimulus is:

- power-up in reset with en and pol unknown, release in mid-period;
- each en/pol combination for two periods;
- back-to-back symbols covering every change between +, - and 0;
- a reset in mid-period during a pulse, held over two edges;
- a reset that falls exactly at a rising edge that samples a pulse;
- a short reset between two edges;
- 10,000 periods of random en and pol (seed 20261223), with resets at
  random points of the period (a quarter of them exactly at the rising
  edge), held over up to three edges and released 0.5 to 0.8 periods
  after an edge.

If the bench makes fewer than 20,000 checks it adds a failure, so a run
that stopped comparing cannot pass.

The reset test (tb/pulse_ctrl_reset_tb.sv) starts with every input
unknown and no clock. It asserts rst_n with the clock stopped, then starts
the clock with en and pol unknown and then random, releases rst_n with the
inputs driven, runs 64 periods, resets again in mid-period with unknown
inputs, and runs 64 more. It counts every output bit that is not 0 or 1 at
each of its 385 check points; a different number of check points also
counts.

Results from `signoff sim signoff/abipulse.toml logic --corner tt` (RTL,
Icarus 13, 1 s):

| Figure | Value | Limit |
|---|---|---|
| logic.failures (20,290 check points) | 0 | 0 |
| logic.unknown_outputs (385 check points) | 0 | 0 |

We tried both testbenches on eight edited copies of the RTL. Every edit was
caught:

| Edit | failures | unknown_outputs |
|---|---|---|
| s_neg from en & pol | 9601 | 0 |
| s_off reset to 0 (the planted fault) | 1212 | 0 |
| registers on the falling edge | 12010 | 0 |
| synchronous reset | 511 | 108 |
| s_pos left out of the reset | 287 | 97 |
| s_off from en | 19078 | 0 |
| s_pos from pol alone | 4806 | 0 |
| reset active high | 20395 | 300 |

The planted fault tests/faults/logic_off_reset.patch resets all three
registers to 0. On a scratch copy with the patch applied, the same command
gave logic.failures = 1212 (row logic_bench missed), and 0 on the clean copy.

## Place and route

flow/run.sh takes pulse_ctrl through the stock ORFS flow for ihp-sg13g2 in
build/flow (`make flow`, or the command bench `flow`). It reads the flow's
final reports and prints the worst setup and hold slack over both corners
and the count of routing DRC and antenna violations (measure/flow.py). A
missing or unreadable report, a DRC report that disagrees with the router's
own count, or a final SDC without the derate stops it with an error.

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow, fast | sg13g2_stdcell 1.08 V 125 C and 1.32 V -40 C from the PDK, the ends of vddl |
| derate | 0.95 early, 1.05 late | on every cell and net |
| clock | 8.013 ns, 100 ps edges, 50 ps uncertainty | |
| en, pol, rst_n | 40 % of the period late, 0 early | we do not lean on the falling-edge launch for hold |
| s_pos, s_neg, s_off | due 0.5 ns after the edge at the clk pin, 10 fF load | steer's own 0.68 ns (slow, extracted core) fills the rest of its 1.2 ns window |
| SETUP/HOLD_SLACK_MARGIN | 0.05 ns | |
| port buffers | none | the flip-flops drive steer directly, as in circuit/ctrl.sp |
| clock tree | clusters of 8, buffers every 100 um, sg13g2_buf_8, no non-default rule | Liberty's fanout limit of 8 |
| tracks | 0.48 um in x, 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 | on the cells' grid |
| fill | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| die | 95.04 x 94.5 um, core 60.5 x 60.5 um | the platform's TopMetal stripes need a core of about 54 um |

The routed block holds the three flip-flops, an and2 and a nor2b for the
decode, a delay cell on each input from hold repair, and a clock tree of
three sg13g2_buf_8 (a root and two leaves) with one inverter as dummy load.

Results from `signoff sim signoff/abipulse.toml flow --corner tt` (routed
layout with the flow's OpenRCX parasitics, 53 s on 2 cores):

| Figure | Value | Limit | Where |
|---|---|---|---|
| flow.setup_slack_ns | -0.172 | at least 0 | slow, clk to s_pos |
| flow.hold_slack_ns | 0.139 | at least 0 | fast, en to the s_off flip-flop |
| flow.violations | 0 | 0 | |

The setup row is not met. At the slow corner the clock tree takes 0.25 ns
and the flip-flop 0.37 ns, so s_pos arrives 0.62 ns after the edge at the
clk pin against 0.45 ns (0.5 ns less the uncertainty). The flip-flop alone
would fit. The tree is what circuit/ctrl.sp does not have, since it
clocks the flip-flops straight from prf_clk, so steer_xfade has not yet seen
this delay. A tree of sg13g2_buf_2 gave -0.211 ns and port buffers took
another 0.13 ns. The register-to-port paths are the only ones that fail.
The inputs keep 3.9 ns of setup slack with their hold cells, and the fast
corner meets setup by 0.17 ns.

Note that the slow Liberty is at 125 C, above the 85 C of the
specification. Still, the 0.38 ns that steer's bench measures for
circuit/ctrl.sp at its slow corner (-20 C) is close to the flip-flop's
0.37 ns here. The 0.25 ns of the tree is what needs a decision.
