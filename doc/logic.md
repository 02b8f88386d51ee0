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
| clock tree | none (built, then taken out by flow/clock_direct.tcl), clk drives the three flip-flops | every tree cell costs more than its sharper edge saves |
| timing repair | after the tree is taken out (SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL) | hold cells are sized against the plain clock net |
| tracks | 0.48 um in x, 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 | on the cells' grid |
| fill | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| die | 95.04 x 94.5 um, core 60.5 x 60.5 um | the platform's TopMetal stripes need a core of about 54 um |

The routed block holds the three flip-flops, an and2 and a nor2b for the
decode, and a delay cell on each input from hold repair. The clock port
drives the three CLK pins over a plain routed net, as circuit/ctrl.sp has
it. The flow still runs its tree builder because ORFS gives no way to skip
it, and clock_direct.tcl then moves every flip-flop back onto the port net
and deletes the buffers and the dummy load. It stops with an error unless it
finds exactly three flip-flops behind the tree.

Results from `signoff sim signoff/abipulse.toml flow --corner tt` (routed
layout with the flow's OpenRCX parasitics, 49 s on 2 cores):

| Figure | Value | Limit | Where |
|---|---|---|---|
| flow.setup_slack_ns | 0.0425 | at least 0 | slow, clk to s_pos and s_neg |
| flow.hold_slack_ns | 0.0966 | at least 0 | fast, en to the s_off flip-flop |
| flow.violations | 0 | 0 | |

At the slow corner s_pos arrives 0.408 ns after the edge at the clk pin,
against 0.45 ns (0.5 ns less the uncertainty). Nearly all of it is the
flip-flop. With a 0.1 ns edge at CLK it takes 0.407 ns into its 13 fF
(10 fF of steer and the pin's wire), and the wires to and from the
flip-flop add 1 ps each, so placement has nothing left to give. The inputs
keep 3.8 ns of setup slack with their hold cells, and the fast corner meets
setup by 0.26 ns. Note that the repair step still warns about the two
outputs, since their slack is below its 0.05 ns margin.

### Closing the output budget

The budget of 0.5 ns from the clk port was kept in every attempt. Each row
is one run of the flow (routed, OpenRCX parasitics, worst of both
corners). The second and third rows are earlier runs whose hold slack was not kept.
The rows with one level or another flip-flop were run on scratch copies of
flow/, with clock_direct.tcl changed as the row says.

| Attempt | Setup (ns) | Hold (ns) | Violations |
|---|---|---|---|
| tree of sg13g2_buf_8 (root, two leaves, dummy load) | -0.172 | 0.139 | 0 |
| tree of sg13g2_buf_2 | -0.211 | | 0 |
| tree of sg13g2_buf_8 with port buffers | 0.13 worse than without | | 0 |
| one level, sg13g2_buf_4 at the root drives the three flip-flops | -0.102 | 0.155 | 0 |
| one level, sg13g2_buf_8 | -0.060 | 0.136 | 0 |
| one level, sg13g2_buf_16 | -0.055 | 0.136 | 0 |
| no tree, sg13g2_dfrbp_2 in place of every flip-flop | -0.016 | 0.087 | 0 |
| no tree, sg13g2_dfrbp_1 (kept) | 0.0425 | 0.0966 | 0 |
| no tree, sg13g2_dfrbpq_1 on s_pos and s_neg | 0.082 | 0.0966 | 0 |

The tree builder's own arguments could not help. On the placed block it
built a root and two leaves for the three sinks with sg13g2_buf_8 or
sg13g2_buf_16, with and without sink clustering, and with
-no_insertion_delay. A single buffer's delay is more than it gives back,
because the sharper edge at CLK saves only 0.04 ns of clock-to-output
(0.367 ns behind the buf_8 tree, 0.407 ns behind the port's 0.1 ns edge).
The larger flip-flop sg13g2_dfrbp_2 is slower into a 13 fF load than
sg13g2_dfrbp_1, and the platform lists it as don't use.

The Q-only flip-flop is 0.05 ns faster from CLK to Q, and with it on s_pos
and s_neg the worst path moves to s_off (Q_N of sg13g2_dfrbp_1). It was
swapped in after synthesis for this test and is not in the flow, because
circuit/ctrl.sp and steer's benches use sg13g2_dfrbp_1 on all three
outputs. Taking it would mean changing the mapping in both places
together.

Note that the slow Liberty is at 125 C, above the 85 C of the
specification. The 0.38 ns that steer's bench measures for circuit/ctrl.sp
at its slow corner (-20 C) is close to the flip-flop's 0.41 ns here, and
the routed block now clocks its flip-flops straight from prf_clk as
circuit/ctrl.sp does.
