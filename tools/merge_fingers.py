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


def emitters(params, where):
    n = value(params.get("nx", "1"), where)
    if n < 1 or n != int(n):
        raise NetlistError(f"{where}: nx={params.get('nx')} is no emitter count")
    return int(n)


def schematic_devices(schematic_text, cell, where):
    """The instances of the models in CARRIED, in the schematic's order:
    (name, nets, model, {carried parameter: value}, emitters)."""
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
                      {k: params[k] for k in CARRIED[model]}, emitters(params, f"{where}:{number}")))
    return found


def match_devices(extracted, schematic, where):
    """For each extracted (name, nets, model, emitters, other parameters), the schematic
    devices that it stands for. A device keeps its schematic name where the
    extraction wrote it. The others go by their nets: the extraction gives
    the emitters of one set of nets as one or more devices, which are
    replaced by the schematic's devices on those nets once the emitter
    counts agree. Devices that share all their nets must carry equal
    parameters, since nothing else tells them apart."""
    by_name = {d[0]: d for d in schematic}
    taken, found = set(), {}
    for name, nets, model, count, _other in extracted:
        d = by_name.get(name.lower())
        if d is None:
            continue
        if d[1] != nets or d[2] != model or d[4] != count:
            raise NetlistError(f"{where}: {name} is {model} nx={count} on {' '.join(nets)}, "
                               f"but {d[2]} nx={d[4]} on {' '.join(d[1])} in the schematic")
        taken.add(d[0])
        found[name] = [d]
    groups = {}
    for name, nets, model, count, other in extracted:
        if name not in found:
            groups.setdefault((tuple(nets), model), []).append((name, count, other))
    for (nets, model), members in groups.items():
        if any(m[2] != members[0][2] for m in members):
            raise NetlistError(f"{where}: {', '.join(m[0] for m in members)} share their nets "
                               f"but not their parameters")
        twins = [d for d in schematic if d[1] == list(nets) and d[2] == model and d[0] not in taken]
        if not twins:
            raise NetlistError(f"{where}: no schematic {model} left on {' '.join(nets)} for {members[0][0]}")
        if any(d[3] != twins[0][3] for d in twins):
            raise NetlistError(f"{where}: {', '.join(d[0] for d in twins)} share their nets "
                               f"but not their parameters, so {members[0][0]} cannot be told apart")
        drawn, drawn_as = sum(m[1] for m in members), sum(d[4] for d in twins)
        if drawn != drawn_as:
            raise NetlistError(f"{where}: {drawn} emitters of {model} on {' '.join(nets)}, "
                               f"{drawn_as} in the schematic ({', '.join(d[0] for d in twins)})")
        taken.update(d[0] for d in twins)
        found[members[0][0]] = twins
        for m in members[1:]:
            found[m[0]] = []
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
    and l, become one device again. Bipolars become the schematic's devices
    again, with their names, emitter counts and selft, which the extraction
    does not carry, so that each draws its own mismatch and benches can
    reach a device (its thermal node) by name."""
    schematic = schematic_devices(schematic_text, cell, where_s)
    body = subckt(extracted_text, cell, where_x)
    parsed = []
    for number, line in body[1:-1]:
        where = f"{where_x}:{number}"
        parsed.append((where, line, instance(line, where) if line[0] in "xX" else None))
    bipolars = [(p[2][0], [n.lower() for n in p[2][1]], p[2][2], emitters(p[2][3], p[0]),
                 {k: v for k, v in p[2][3].items() if k != "nx"})
                for p in parsed if p[2] and p[2][2] in CARRIED]
    devices = match_devices(bipolars, schematic, where_x)
    replaced = {b[0].lower() for b in bipolars}
    names = {p[2][0].lower() for p in parsed if p[2]} - replaced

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
            kept = {k: v for k, v in params.items() if k != "nx"}
            for own, _nets, _model, carried, count in devices[name]:
                new = "X" + own[1:]
                if new.lower() in names:
                    raise NetlistError(f"{where}: {name} would be renamed {new}, which is taken")
                words = [new, *nets, model, f"nx={count}"]
                for k, v in kept.items():
                    if k in carried and v != carried[k]:
                        raise NetlistError(f"{where}: {name} has {k}={v}, the schematic {carried[k]}")
                    if k not in carried:
                        words.append(f"{k}={v}")
                words += [f"{k}={v}" for k, v in carried.items()]
                out.append(" ".join(words))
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
