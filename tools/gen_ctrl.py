#!/usr/bin/env python3
"""Generate circuit/ctrl.sp from rtl/pulse_ctrl.sv in the kit's standard cells.

Usage: gen_ctrl.py RTL OUT_SPICE

Yosys (read_slang, synth, dfflibmap, abc, clean) maps pulse_ctrl onto
sg13g2_stdcell with the typical 1.2 V Liberty, and writes JSON. This script
turns that netlist into `.subckt ctrl vddl vss prf_clk en pol rst_n s_pos
s_neg s_off`, each cell an X instance with its pins in the order of the
kit's own .subckt line (VDD -> vddl, VSS -> vss), plus an estimated wire
load on every net.

It stops with an error when an output of pulse_ctrl is not driven straight
by a flip-flop pin (the RTL's promise that the outputs cannot glitch), or
when a cell is not in the kit's SPICE library.
"""
import json
import os
import subprocess
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
LIB = os.path.join(KIT, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
SPICE = os.path.join(KIT, "spice", "sg13g2_stdcell.spice")

# Top-level names: RTL port -> subckt port.
PORTS = [("vddl", None), ("vss", None), ("prf_clk", "clk"), ("en", "en"), ("pol", "pol"),
         ("rst_n", "rst_n"), ("s_pos", "s_pos"), ("s_neg", "s_neg"), ("s_off", "s_off")]
FLOPS = ("sg13g2_dfrbp_", "sg13g2_dfrbpq_", "sg13g2_sdfbbp_")

# Wire-load estimate, 0.2 fF/um of Metal1/Metal2 (architecture practice):
# a net inside the ctrl row is about 10 um; the clock and rst_n reach the three
# flip-flops (about 25 um); the outputs run to the edge of the row (15 um).
# The long runs from ctrl to steer are loaded in steer.sp.
CW_LOCAL = 2e-15
CW_FANOUT3 = 5e-15
CW_OUT = 3e-15

# The Q-only flip-flop would need an inverter after the register for s_off;
# sg13g2_dfrbp_1 gives s_off from its own Q_N.
DONT_USE = "sg13g2_dfrbpq_*"


def spice_pin_order():
    order = {}
    with open(SPICE) as f:
        for line in f:
            if line.lower().startswith(".subckt"):
                tok = line.split()
                order[tok[1]] = tok[2:]
    return order


def synthesise(rtl):
    with tempfile.TemporaryDirectory(dir="/tmp") as tmp:
        out = os.path.join(tmp, "pulse_ctrl.json")
        script = (f"read_liberty -lib {LIB}; read_slang {rtl}; synth -top pulse_ctrl; "
                  f"dfflibmap -liberty {LIB} -dont_use {DONT_USE}; "
                  f"abc -liberty {LIB}; opt_clean -purge; "
                  f"stat -liberty {LIB}; write_json {out}")
        env = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
        subprocess.run(["yosys", "-q", "-p", script], check=True, env=env, cwd=tmp)
        with open(out) as f:
            return json.load(f)


def main():
    rtl, out = sys.argv[1], sys.argv[2]
    design = synthesise(os.path.abspath(rtl))
    mod = design["modules"]["pulse_ctrl"]
    order = spice_pin_order()

    # bit number -> net name: top ports first, then internal nets.
    names = {}
    for sub, rtlname in PORTS:
        if rtlname:
            names[mod["ports"][rtlname]["bits"][0]] = sub
    # Internal nets: n1, n2, ... in the order in which the cells meet them.
    for cname, cell in sorted(mod["cells"].items()):
        for pin in order.get(cell["type"], []):
            bit = cell["connections"].get(pin, [None])[0]
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"n{len([n for n in names.values() if n.startswith('n') and n[1:].isdigit()]) + 1}"
    used = {}
    lines, fanout, cells = [], {}, []
    for i, (cname, cell) in enumerate(sorted(mod["cells"].items())):
        ctype = cell["type"]
        if ctype not in order:
            sys.exit(f"gen_ctrl: {ctype} is not in {SPICE}")
        pins = []
        for pin in order[ctype]:
            if pin == "VDD":
                pins.append("vddl")
            elif pin == "VSS":
                pins.append("vss")
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                if isinstance(bit, str):
                    sys.exit(f"gen_ctrl: constant {bit} on {ctype}.{pin}")
                pins.append(names[bit])
                used[names[bit]] = True
                if cell["port_directions"][pin] == "input":
                    fanout[names[bit]] = fanout.get(names[bit], 0) + 1
            else:  # an output left open by the netlist (Q_N of s_pos, s_neg)
                pins.append(f"nc_{i}_{pin.lower()}")
        cells.append((ctype, cell))
        lines.append(f"x{i} {' '.join(pins)} {ctype}")

    # Each output must be driven straight by a flip-flop pin.
    for sub in ("s_pos", "s_neg", "s_off"):
        bit = mod["ports"][sub]["bits"][0]
        drivers = [c["type"] for c in mod["cells"].values()
                   for p, b in c["connections"].items()
                   if c["port_directions"][p] == "output" and b[0] == bit]
        if len(drivers) != 1 or not drivers[0].startswith(FLOPS):
            sys.exit(f"gen_ctrl: {sub} is driven by {drivers}, not straight by a flip-flop")

    with open(out, "w") as f:
        f.write("* ctrl: GENERATED by tools/gen_ctrl.py (make ctrl) from rtl/pulse_ctrl.sv; do not edit\n")
        f.write(".subckt ctrl " + " ".join(p for p, _ in PORTS) + "\n")
        for line in lines:
            f.write(line + "\n")
        f.write("* estimated wire load: about 10 um of Metal1/Metal2 a net inside the row at\n"
                "* 0.2 fF/um; nets with three loads 25 um; outputs 15 um to the row's edge.\n")
        for net in sorted(used):
            if net in ("vddl", "vss") or (fanout.get(net, 0) == 0 and not net.startswith("s_")):
                continue  # an open flip-flop output (Q_N of s_pos, s_neg) has no wire
            c = CW_OUT if net.startswith("s_") else (CW_FANOUT3 if fanout.get(net, 0) >= 3 else CW_LOCAL)
            f.write(f"cw_{net} {net} vss {c * 1e15:g}f\n")
        f.write(".ends ctrl\n")


if __name__ == "__main__":
    main()
