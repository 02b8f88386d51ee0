"""python3 tools/merge_fingers.py EXTRACTED SCHEMATIC OUT"""

import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CARRIED = {"npn13g2": ("selft",)}


class NetlistError(Exception):
    pass


def value(text, where):
    m = NUMBER.match(text)
    if not m:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def logical_lines(text, where):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((number, line))
    return lines


def instance(line, where):
    """(name, nets, model, params) of an X line: nets before the first
    k=v token, the model last of them."""
    words = line.split()
    positional = [w for w in words if "=" not in w]
    params = {}
    for w in words[len(positional):]:
        if "=" not in w:
            raise NetlistError(f"{where}: {w!r} after the parameters")
        k, v = w.split("=", 1)
        if k.lower() in params or not v:
            raise NetlistError(f"{where}: parameter {w!r} repeated or empty")
        params[k.lower()] = v
    if len(positional) < 3:
        raise NetlistError(f"{where}: too few nodes in {line!r}")
    return positional[0], positional[1:-1], positional[-1].lower(), params


def subckt(text, name, where):
    """The logical lines of subcircuit NAME, without .subckt and .ends."""
    body, inside = [], False
    for number, line in logical_lines(text, where):
        low = line.lower().split()
        if low[0] == ".subckt" and len(low) > 1 and low[1] == name:
            inside = True
            body.append((number, line))
        elif low[0] == ".ends" and inside:
            body.append((number, line))
            return body
        elif inside:
            body.append((number, line))
    raise NetlistError(f"{where}: no complete .subckt {name}")


def schematic_devices(schematic_text, cell, where):
    """The instances of the models in CARRIED, in the schematic's order:
    (name, nets, model, {carried parameter: value})."""
    found = []
    for number, line in subckt(schematic_text, cell, where)[1:-1]:
        if not line[0] in "xX":
            continue
        name, nets, model, params = instance(line, f"{where}:{number}")
        if model not in CARRIED:
            continue
        for key in CARRIED[model]:
            if key not in params:
                raise NetlistError(f"{where}:{number}: {name} ({model}) without {key}")
        found.append((name.lower(), [n.lower() for n in nets], model,
                      {k: params[k] for k in CARRIED[model]}))
    return found


def match_devices(extracted, schematic, where):
    """For each extracted (name, nets, model), the schematic device it is.
    A device keeps its schematic name where Magic wrote it; one that Magic
    numbered takes the first free schematic device of its model on the same
    nets, and devices that share all their nets must carry equal parameters,
    since nothing else tells them apart."""
    by_name = {d[0]: d for d in schematic}
    taken, found = set(), {}
    for name, nets, model in extracted:
        d = by_name.get(name.lower())
        if d is None:
            continue
        if d[1] != nets or d[2] != model:
            raise NetlistError(f"{where}: {name} is {model} on {' '.join(nets)}, "
                               f"but {d[1:3]} in the schematic")
        taken.add(d[0])
        found[name] = d
    for name, nets, model in extracted:
        if name in found:
            continue
        twins = [d for d in schematic if d[1] == nets and d[2] == model]
        free = [d for d in twins if d[0] not in taken]
        if not free:
            raise NetlistError(f"{where}: no schematic {model} left on {' '.join(nets)} for {name}")
        if any(d[3] != free[0][3] for d in twins):
            raise NetlistError(f"{where}: {', '.join(d[0] for d in twins)} share their nets "
                               f"but not their parameters, so {name} cannot be told apart")
        taken.add(free[0][0])
        found[name] = free[0]
    missing = [d[0] for d in schematic if d[0] not in taken]
    if missing:
        raise NetlistError(f"{where}: {', '.join(missing)} not in the extraction")
    return found


def fmt(x):
    return f"{x:.6g}"


def merge(fingers, where):
    """One device of ng fingers, junction areas and perimeters summed side by side."""
    name, (d, g, s, b), model, first = fingers[0]
    if "ng" in first and value(first["ng"], where) != 1:
        raise NetlistError(f"{where}: {name} already has ng={first['ng']}")
    total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for _name, (fd, _g, _s, _b), _m, p in fingers:
        swapped = fd != d
        total["w"] += value(p["w"], where)
        for side, other in (("d", "s"), ("s", "d")):
            src = other if swapped else side
            total["a" + side] += value(p.get("a" + src, "0"), where)
            total["p" + side] += value(p.get("p" + src, "0"), where)
    extra = {k: v for k, v in first.items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps")}
    words = [name, d, g, s, b, model, f"w={fmt(total['w'])}", f"l={first['l']}", f"ng={len(fingers)}",
             f"ad={fmt(total['ad'])}", f"as={fmt(total['as'])}",
             f"pd={fmt(total['pd'])}", f"ps={fmt(total['ps'])}"]
    words += [f"{k}={v}" for k, v in extra.items()]
    return " ".join(words)


def merged_netlist(extracted_text, schematic_text, cell, where_x="extracted", where_s="schematic"):
    """Magic writes a MOS a finger; fingers on the same four nets, of one w
    and l, become one device again. Bipolars get back their schematic
    device's name and selft, which the extraction does not carry, so that
    benches can reach a device (its thermal node) by name."""
    schematic = schematic_devices(schematic_text, cell, where_s)
    body = subckt(extracted_text, cell, where_x)
    parsed = []
    for number, line in body[1:-1]:
        where = f"{where_x}:{number}"
        parsed.append((where, line, instance(line, where) if line[0] in "xX" else None))
    names = {p[2][0].lower() for p in parsed if p[2]}
    bipolars = [(p[2][0], [n.lower() for n in p[2][1]], p[2][2]) for p in parsed if p[2] and p[2][2] in CARRIED]
    devices = match_devices(bipolars, schematic, where_x)

    groups, out = {}, []
    for where, line, inst in parsed:
        if inst is None:
            out.append(line)
            continue
        name, nets, model, params = inst
        if model in MOS_MODELS:
            if len(nets) != 4 or "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: a MOS needs d g s b, w and l: {line!r}")
            d, g, s, b = nets
            key = (model, g, b, frozenset((d, s)), params["l"], value(params["w"], where))
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append((name, nets, model, params))
        elif model in CARRIED:
            own, _nets, _model, carried = devices[name]
            if own != name.lower():
                new = "X" + own[1:]
                if new.lower() in names:
                    raise NetlistError(f"{where}: {name} would be renamed {new}, which is taken")
                line = new + line[len(name):]
            for k, v in carried.items():
                if k in params and params[k] != v:
                    raise NetlistError(f"{where}: {name} has {k}={params[k]}, the schematic {v}")
                if k not in params:
                    line += f" {k}={v}"
            out.append(line)
        else:
            out.append(line)
    lines = [body[0][1]]
    for item in out:
        lines.append(merge(groups[item], where_x) if isinstance(item, tuple) else item)
    lines.append(body[-1][1])
    return "\n".join(lines) + "\n", len(groups), sum(len(g) for g in groups.values())


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    extracted, schematic, out = argv[1:]
    try:
        with open(extracted) as f:
            x_text = f.read()
        with open(schematic) as f:
            s_text = f.read()
        first = next((ln for ln in x_text.splitlines() if ln.lower().startswith(".subckt")), None)
        if first is None:
            raise NetlistError(f"{extracted}: no .subckt")
        cell = first.split()[1].lower()
        text, devices, fingers = merged_netlist(x_text, s_text, cell, extracted, schematic)
    except (OSError, NetlistError) as exc:
        print(f"merge_fingers: error: {exc}", file=sys.stderr)
        return 1
    with open(out, "w") as f:
        f.write(f"* {cell}: {extracted} with its MOS fingers merged by tools/merge_fingers.py\n")
        f.write(text)
    print(f"merge_fingers: {cell}: {fingers} MOS fingers into {devices} devices", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
