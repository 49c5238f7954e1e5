#!/usr/bin/env python3
"""Parallel MOS fingers in Magic's flat extracted netlist, merged into one device each.

    python3 layout/merge_fingers.py IN.spice OUT.spice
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


def merge(lines):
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
    out = []
    for kind, *rest in entries:
        if kind == "pass":
            out.extend(rest[0])
        elif len(rest[0]) == 1:
            out.extend(rest[1])          # a lone device passes unchanged
        else:
            out.append(merged_line(rest[0]) + "\n")
    return out, n_in, sum(1 for e in entries if e[0] == "mos")


def merged_line(fingers):
    """One device for the fingers: w, ng, areas and perimeters summed, the first's d and s."""
    name, d, g, s, b, model, params = fingers[0]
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
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    src, dst = argv[1], argv[2]
    try:
        with open(src) as f:
            lines = f.readlines()
        out, n_in, n_out = merge(lines)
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
