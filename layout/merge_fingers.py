#!/usr/bin/env python3
"""Parallel MOS fingers in Magic's flat extracted netlist, merged into one device each; given
the schematic, into as many devices as it has instances there (the kit draws dl and dw once an
instance), and dummies with all four terminals on one net dropped.

    python3 layout/merge_fingers.py IN.spice OUT.spice [SCHEMATIC.sp]
"""
import re
import sys
from decimal import Decimal

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
OTHER_MODELS = {"sg13_hv_svaricap"}
AREAS = {"ad", "as", "pd", "ps"}
SUMMED = {"w", "ng"} | AREAS
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
# written back in the unit Magic uses: lengths in um, areas in pm^2 (um^2)
OUT_SCALE = {"w": ("u", Decimal("1e-6")), "pd": ("u", Decimal("1e-6")),
             "ps": ("u", Decimal("1e-6")), "ad": ("p", Decimal("1e-12")),
             "as": ("p", Decimal("1e-12"))}
SCALE = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6",
         "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18"}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class NetlistError(Exception):
    pass


def value(text, where):
    m = NUMBER.match(text)
    if not m:
        raise NetlistError(f"{where}: cannot read the number '{text}'")
    v = Decimal(m.group(1))
    if m.group(2):
        v *= Decimal(SCALE[m.group(2).lower()])
    return v


def show(v, key):
    suffix, unit = OUT_SCALE[key]
    return format((v / unit).normalize(), "f") + suffix


def parse_mos(line, lineno):
    """(name, d, g, s, b, model, [(key, text)]) of a MOS line, or None for any other line."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    nets = []
    i = 1
    while i < len(tokens) and "=" not in tokens[i]:
        nets.append(tokens[i])
        i += 1
    model = nets[-1].lower() if nets else ""
    # a line that names a MOS model anywhere, a model like one, or a MOS's junction parameters
    looks_mos = (any(t.lower() in MOS_MODELS for t in tokens[1:])
                 or (re.match(r"sg13_[hl]v_|.*mos", model) and model not in OTHER_MODELS)
                 or any(t.split("=")[0].lower() in AREAS for t in tokens[i:]))
    if model not in MOS_MODELS:
        if looks_mos:
            raise NetlistError(f"line {lineno}: a MOS line not of the form "
                               f"'X d g s b model k=v ...': {line.strip()}")
        return None
    if len(nets) != 5:
        raise NetlistError(f"line {lineno}: {len(nets) - 1} terminals, not 4: {line.strip()}")
    params = []
    for t in tokens[i:]:
        key, eq, text = t.partition("=")
        if not eq or not key or not text or "=" in text:
            raise NetlistError(f"line {lineno}: cannot read the parameter '{t}': {line.strip()}")
        params.append((key.lower(), text))
    keys = [k for k, _ in params]
    if len(set(keys)) != len(keys):
        raise NetlistError(f"line {lineno}: a parameter given twice: {line.strip()}")
    for k in ("w", "l"):
        if k not in keys:
            raise NetlistError(f"line {lineno}: no {k}: {line.strip()}")
    for k, text in params:
        value(text, f"line {lineno}")
    return (tokens[0], nets[0], nets[1], nets[2], nets[3], nets[4], params)


def logical_lines(lines):
    """Physical lines joined over '+' continuations: (first line number, text, [raw lines])."""
    out = []
    for n, raw in enumerate(lines, 1):
        if raw.lstrip().startswith("+") and out:
            first, text, raws = out[-1]
            out[-1] = (first, text.rstrip("\n") + " " + raw.lstrip()[1:].strip(), raws + [raw])
        else:
            out.append((n, raw, [raw]))
    return out


def schematic_units(lines):
    """{(model, g, b, {d, s}, l): [ng of each instance]} of every subcircuit in a schematic."""
    units = {}
    for lineno, text, raws in logical_lines(lines):
        dev = parse_mos(text.split(";")[0], lineno)
        if dev is None:
            continue
        name, d, g, s, b, model, params = dev
        p = {k: value(v, name) for k, v in params}
        key = (model.lower(), g.lower(), b.lower(), frozenset((d.lower(), s.lower())), p["l"])
        units.setdefault(key, []).append(int(p.get("ng", 1)))
    return units


def split(fingers, units):
    """The fingers of one parallel group cut into the schematic's instances, or whole without it."""
    name, d, g, s, b, model, params = fingers[0]
    if units is None:
        return [fingers]
    l = next(value(v, name) for k, v in params if k == "l")
    key = (model.lower(), g.lower(), b.lower(), frozenset((d.lower(), s.lower())), l)
    if key not in units:
        if len({d.lower(), g.lower(), s.lower(), b.lower()}) == 1:
            return []                      # a dummy, as LVS drops it
        raise NetlistError(f"{name} ({model} d={d} g={g} s={s} b={b} l={l}): no such device "
                           f"in the schematic")
    ngs = units[key]
    if any(k == "ng" for f in fingers for k, _ in f[6]) or sum(ngs) != len(fingers):
        raise NetlistError(f"{name}: {len(fingers)} fingers against {ngs} in the schematic")
    out, i = [], 0
    for ng in ngs:
        out.append(fingers[i:i + ng])
        i += ng
    return out


def merge(lines, units=None):
    """The merged netlist's lines, and the number of MOS before and after."""
    entries = []          # ("pass", raw lines) or ("mos", its fingers, raw lines of the first)
    groups = {}
    n_in = 0
    for lineno, text, raws in logical_lines(lines):
        head = text.strip().lower()
        if head.startswith(".subckt") or head.startswith(".ends"):
            groups = {}   # fingers merge only within one subcircuit
        dev = parse_mos(text, lineno)
        if dev is None:
            entries.append(("pass", raws))
            continue
        n_in += 1
        name, d, g, s, b, model, params = dev
        # l, m and any other parameter must be equal; w, ng, areas and perimeters add up
        other = tuple(sorted((k, value(v, name)) for k, v in params if k not in SUMMED))
        areas = tuple(sorted(k for k, _ in params if k in AREAS))
        key = (model.lower(), g.lower(), b.lower(), frozenset((d.lower(), s.lower())), other, areas)
        if key in groups:
            groups[key].append(dev)
        else:
            groups[key] = [dev]
            entries.append(("mos", groups[key], raws))
    out, n_out = [], 0
    for kind, *rest in entries:
        if kind == "pass":
            out.extend(rest[0])
            continue
        parts = split(rest[0], units)
        for i, part in enumerate(parts):
            n_out += 1
            if len(part) == 1 and len(parts) == 1:
                out.extend(rest[1])      # a lone device passes unchanged
            else:
                out.append(merged_line(part, f"_{i}" if len(parts) > 1 else "") + "\n")
    return out, n_in, n_out


def merged_line(fingers, suffix=""):
    """One device for the fingers: w, ng, areas and perimeters summed, the first's d and s."""
    name, d, g, s, b, model, params = fingers[0]
    name += suffix
    total = {"w": Decimal(0), "ad": Decimal(0), "as": Decimal(0), "pd": Decimal(0),
             "ps": Decimal(0), "ng": Decimal(0)}
    for fname, fd, fg, fs, fb, fmodel, fparams in fingers:
        p = {k: value(v, fname) for k, v in fparams}
        # a finger written with drain and source swapped: its drain side is the merged source side
        swapped = fd.lower() != d.lower()
        total["w"] += p["w"]
        total["ng"] += p.get("ng", Decimal(1))
        for k in AREAS & p.keys():
            total[SWAP[k] if swapped else k] += p[k]
    out = [name, d, g, s, b, model]
    keys = [k for k, _ in params]
    for k, v in params:
        if k in OUT_SCALE:
            out.append(f"{k}={show(total[k], k)}")
        elif k == "ng":
            out.append(f"ng={int(total['ng'])}")
        else:
            out.append(f"{k}={v}")
        if k == "l" and "ng" not in keys:
            out.append(f"ng={int(total['ng'])}")
    return " ".join(out)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    src, dst = argv[1], argv[2]
    try:
        units = None
        if len(argv) == 4:
            with open(argv[3]) as f:
                units = schematic_units(f.readlines())
        with open(src) as f:
            lines = f.readlines()
        out, n_in, n_out = merge(lines, units)
    except (OSError, NetlistError) as e:
        print(f"merge_fingers: {src}: {e}", file=sys.stderr)
        return 1
    with open(dst, "w") as f:
        f.write(f"* generated by layout/merge_fingers.py from {src}: parallel MOS fingers merged, "
                f"{n_in} MOS to {n_out}\n")
        f.writelines(out)
    print(f"merge_fingers: {src}: {n_in} MOS to {n_out} in {dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
