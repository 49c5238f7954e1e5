"""Writes doc/datasheet.md from a sign-off run of signoff/nashrx.toml and signoff/preamp.toml.

Reads the run's build/signoff/NAME/report.json and spec/values.csv, and the rows' limits, units
and words from the configuration files; every row of the configuration must have figures in the
run (a missing run, file or row stops it). Usage: datasheet.py [BUILD] [OUT]
"""
import csv
import json
import os
import subprocess
import sys
import tomllib

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_hot", "fast_cold"]


def fail(msg):
    sys.exit(f"datasheet.py: {msg}")


def load_toml(path):
    """Rows, corners and benches of a configuration with its includes."""
    with open(path, "rb") as f:
        conf = tomllib.load(f)
    rows, corners, benches = [], [], []
    inc = conf.get("include")
    for p in ([inc] if isinstance(inc, str) else inc or []):
        r, c, b = load_toml(p)
        rows += r
        corners += c
        benches += b
    rows += conf.get("spec", [])
    corners += conf.get("corner", [])
    benches += conf.get("bench", [])
    return rows, corners, benches


def holds_preamp(bench):
    """Whether a bench simulates the preamp (the drawn one, by the configuration's layout key)."""
    if "preamp" in bench.get("cell", []):
        return True
    deck = bench.get("deck")
    if deck and os.path.isfile(deck):
        with open(deck) as f:
            text = f.read()
        return "cells/preamp.sp" in text or "cells/nashrx_core.sp" in text
    return False


def load_values(build, name):
    path = os.path.join(build, "signoff", name, "spec", "values.csv")
    if not os.path.isfile(path):
        fail(f"{path} is missing: run the sign-off first")
    out = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            try:
                value = float(rec["value"])
            except (KeyError, TypeError, ValueError):
                fail(f"{path}: unreadable value in {rec}")
            out.setdefault(rec["row"], []).append((rec["where"], value, rec["unit"], rec["netlist"]))
    return out


def load_report(build, name):
    path = os.path.join(build, "signoff", name, "report.json")
    if not os.path.isfile(path):
        fail(f"{path} is missing: run the sign-off first")
    with open(path) as f:
        rep = json.load(f)
    if "verdict" not in rep or "checks" not in rep:
        fail(f"{path} has no verdict or checks")
    return rep


def status_of(rep, row):
    for item in rep["checks"].get("spec", {}).get("items", []):
        if item.get("name") == row:
            return item.get("status", "?")
    return "not judged"


def fmt(x):
    a = abs(x)
    if a == 0:
        return "0"
    if a >= 100:
        return f"{x:.1f}"
    if a >= 1:
        return f"{x:.3g}" if a < 10 else f"{x:.1f}"
    return f"{x:.3g}"


def spread(vals):
    lo, hi = min(vals), max(vals)
    return fmt(lo) if fmt(lo) == fmt(hi) else f"{fmt(lo)} to {fmt(hi)}"


def source(row, recs, drawn):
    if row["figure"].startswith("model."):
        return "model"
    kinds = sorted({r[3] for r in recs})
    if kinds == ["schematic"] and row["figure"].split(".")[0] in drawn:
        return "schematic, preamp extracted"
    return ", ".join("extracted" if k == "layout" else k for k in kinds)


def limit(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)}"
    if lo is not None:
        return f"at least {fmt(lo)}"
    if hi is not None:
        return f"at most {fmt(hi)}"
    return ""


def table(rows, values, rep, drawn):
    lines = ["| row | about | limit | min | typ | max | unit | from | judged |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        recs = values.get(row["name"])
        if not recs:
            lines.append(f"| {row['name']} | {row.get('about', '')} | {limit(row)} | | | | "
                         f"{row.get('unit', '')} | | no figure: {status_of(rep, row['name'])} |")
            continue
        vals = [r[1] for r in recs]
        typ = [r[1] for r in recs if r[0].split(",")[0].split(" ")[0] == "typ"]
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(
            f"| {row['name']}{stretch} | {row.get('about', '')} | {limit(row)} | {fmt(min(vals))} | "
            f"{spread(typ) if typ else ''} | {fmt(max(vals))} | {row.get('unit', recs[0][2])} | "
            f"{source(row, recs, drawn)} | {status_of(rep, row['name'])} |")
    return lines


def main():
    build = sys.argv[1] if len(sys.argv) > 1 else "build"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/datasheet.md"
    rows, corners, benches = load_toml("signoff/nashrx.toml")
    prows, _, pbenches = load_toml("signoff/preamp.toml")
    drawn = {b["name"] for b in benches if holds_preamp(b)}
    pdrawn = {b["name"] for b in pbenches if holds_preamp(b)}
    rep = load_report(build, "nashrx")
    prep = load_report(build, "preamp")
    values = load_values(build, "nashrx")
    pvalues = load_values(build, "preamp")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    stamp = os.path.getmtime(os.path.join(build, "signoff", "nashrx", "report.json"))
    date = subprocess.run(["date", "-u", "-d", f"@{int(stamp)}", "+%Y-%m-%d %H:%M"],
                          capture_output=True, text=True).stdout.strip()
    spec_rows = [r for r in rows if not r.get("stretch")]
    L = []
    L.append("# nashrx datasheet")
    L.append("")
    L.append(f"Generated by `make datasheet` (datasheet/datasheet.py, plots by datasheet/plots.py) "
             f"from the sign-off run in {build}/signoff of commit {commit}, finished {date} UTC "
             f"(nashrx: SIGNOFF {rep['verdict']}; preamp: SIGNOFF {prep['verdict']}). Do not edit: "
             f"run `make test` then `make datasheet`.")
    L.append("")
    L.append("nashrx is the low-voltage receiver channel of a Hall-coupled isolated amplifier, a hard "
             "macro on IHP SG13G2. A Hall plate, its field chopped at 2 MHz across the isolation "
             "barrier, gives 80 uV at full scale (1.25 mT) on top of a plate offset up to ten times "
             "larger. The channel biases the plate at 2 mA, amplifies the chopped signal (preamplifier "
             "40 dB, PGA 21 to 43.2 dB in eight 3.17 dB steps), high-passes it at 500 kHz so that "
             "the plate's and the preamplifier's offset and 1/f noise stay at DC, demodulates it with "
             "the link's clock and filters it at 40 kHz to +-1 V differential at code 7. A 1.2 V "
             "sequencer wakes it from power-down in a fixed time and guards it when its clock or its "
             "logic supply is lost.")
    L.append("")
    L.append("## Pins")
    L.append("")
    L.append("| pin | kind | range | function |")
    L.append("|---|---|---|---|")
    for p in [("vdd, vss", "supply", "3.0-3.6 V", "analog rail"),
              ("vddl", "supply", "1.08-1.32 V", "logic rail of the sequencer; its loss forces power-down"),
              ("hp_ip, hp_in", "analog out", "2 mA", "Hall plate current terminals"),
              ("hp_sp, hp_sn", "analog in", "sense CM 1.0 V", "Hall plate sense terminals"),
              ("iref", "analog in", "10 uA", "bias reference current, sunk from the pin"),
              ("clk", "logic in (vddl)", "2 MHz, 50% +-0.25%", "the link's chopping clock; its phase is the demodulation phase"),
              ("pd", "logic in (vddl)", "", "power-down, active high, asynchronous"),
              ("code[2:0]", "logic in (vddl)", "0-7", "PGA code: 0 = 21 dB to 7 = 43.2 dB"),
              ("rdy", "logic out (vddl)", "", "high once the channel is released and the clock runs"),
              ("outp, outn", "analog out", "+-1 V differential at code 7", "output; load 10 pF and 100 kOhm a leg")]:
        L.append("| " + " | ".join(p) + " |")
    L.append("")
    L.append("## Conditions")
    L.append("")
    L.append("Every row holds at the five corners below unless it names fewer; mismatch rows take 30 "
             "samples with fixed seeds at each corner they name.")
    L.append("")
    L.append("| corner | process | vdd | vddl | temperature | passives |")
    L.append("|---|---|---|---|---|---|")
    for c in corners:
        L.append(f"| {c['name']} | {c['process']} | {c['vdd']} V | {c.get('params', {}).get('vddl', '')} V "
                 f"| {c['temp']} C | {c.get('res', '')} |")
    L.append("")
    L.append("## Figures")
    L.append("")
    L.append("Min, typ and max over the corners and samples that each row runs. 'from' is the netlist "
             "the figure was simulated on, as the sign-off reports it: the preamplifier is its drawn "
             "layout's extraction (fingers merged) in every bench that holds it, the other blocks are "
             "schematics with estimated wire loads; 'model' is the Python model (model/nashrx.py) with "
             "its parameters from block simulations at the same corner. The chopped channel's noise "
             "(the snr row) is an estimate from .noise analysis: the noise at the odd harmonics of "
             "the chopping clock folded to baseband by the square-wave demodulation, not a transient "
             "noise simulation.")
    L.append("")
    L.append("### The specification's rows and the project's own")
    L.append("")
    L += table(spec_rows, values, rep, drawn)
    L.append("")
    L.append("### Stretch rows")
    L.append("")
    L += table([r for r in rows if r.get("stretch")], values, rep, drawn)
    L.append("")
    L.append("### The preamplifier alone (drawn and extracted)")
    L.append("")
    L += table(prows, pvalues, prep, pdrawn)
    L.append("")
    L.append("## Plots")
    L.append("")
    for png, words in [("datasheet_gain.png", "gain per code, five corners (model bench)"),
                       ("datasheet_transfer.png", "output against field at code 7, typ (model bench's DC sweep)"),
                       ("datasheet_noise.png", "input-referred noise density of the front end, slow_hot (model bench's .noise)"),
                       ("datasheet_wake.png", "wake from power-down at typ: output and rdy (wake bench)"),
                       ("preamp_layout.png", "the preamplifier's layout (layout/preamp.tcl)")]:
        if not os.path.isfile(os.path.join(os.path.dirname(out), png)):
            fail(f"plot {png} is missing: run datasheet/plots.py first")
        L.append(f"![{words}]({png})")
        L.append("")
        L.append(f"*{words}*")
        L.append("")
    with open(out, "w") as f:
        f.write("\n".join(L))
    print(f"datasheet.py: wrote {out}")


if __name__ == "__main__":
    main()
