"""One ngspice run of a channel deck inside a command bench of signoff.

The sequencer's co-simulation (d_cosim in Icarus) serves one analysis per ngspice process, so a
bench that needs two transients (both plate-offset signs, two release phases) runs its deck
twice; a bench of one transient runs this file as its command. run() builds each deck from
signoff's corner header and cell netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and the bench deck
with its .param lines set, runs ngspice in $SIGNOFF_DIR, and returns the figures it printed
("name = number"). It stops the bench (non-zero exit) on an ngspice error, a failed measure, a
missing figure, an operating point that ngspice could find only by its transient fallback, or a
co-simulation that did not load, or a transient that stopped (design review D9, R7). Every deck
runs at the harness's one tolerance setting.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.getcwd()
SEQ = "build/rtl/nashrx_seq.vvp"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def fail(msg):
    sys.exit(f"{os.path.basename(sys.argv[0])}: {msg}")


def simulate(folder, tag, text):
    path = os.path.join(folder, f"{tag}.sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(folder, f"{tag}.log")
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    with open(log) as f:
        return proc, f.read(), log


def run(deck, tag, params, want):
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as f:
        header = f.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        cells = f.read()
    with open(os.path.join(ROOT, deck)) as f:
        lines = f.read().splitlines()
    title, body = lines[0], lines[1:]
    for name, value in params.items():
        pat = re.compile(rf"^\.param\s+{name}\s*=")
        hits = [i for i, line in enumerate(body) if pat.match(line)]
        if len(hits) != 1:
            fail(f"{deck} has no single .param {name}")
        body[hits[0]] = f".param {name}={value}"
    # the deck's own includes (top level, plate, harness) are inlined, so that $ROOT in them
    # (the sequencer's compiled RTL) is resolved; the leaf cells come from $SIGNOFF_NETLIST,
    # which holds the extracted netlist of a drawn cell, so the deck's includes of them are dropped
    leaf = set(re.findall(r"^\.subckt\s+(\S+)", cells, flags=re.M | re.I))
    inlined = []
    for line in body:
        m = re.match(r"^\.include\s+(\S+)\s*$", line)
        if m and m.group(1).startswith("cells/") and os.path.basename(m.group(1))[:-3] in leaf:
            continue
        if m and not os.path.isabs(m.group(1)):
            with open(os.path.join(ROOT, m.group(1))) as f:
                inlined.append(f.read())
        else:
            inlined.append(line)
    deck_text = "\n".join([title, header, cells] + inlined) + "\n"
    # $TAG: the run's own name, for a file that the deck writes (two runs of one bench may run
    # at once)
    deck_text = deck_text.replace("$ROOT", ROOT).replace("$TAG", tag)
    # ngspice lowercases the netlist, sim_args too: the top level names the compiled sequencer
    # by a bare lowercase name, which is copied into the run folder
    if os.path.basename(SEQ) in deck_text:
        shutil.copy(os.path.join(ROOT, SEQ), os.path.join(folder, os.path.basename(SEQ)))
    proc, text, log = simulate(folder, tag, deck_text)
    if proc.returncode != 0:
        fail(f"ngspice exit {proc.returncode} in {log}")
    for bad in ("Error", "failed!", "Transient op", "simulation(s) aborted",
                "Timestep too small", "mismatched XSPICE/co-simulator"):
        if bad in text:
            fail(f"'{bad}' in {log}")
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                fail(f"unparsed figure line in {log}: {line}")
    missing = [w for w in want if w not in figures]
    if missing:
        fail(f"{log} printed no {', '.join(missing)}")
    return figures


if __name__ == "__main__":
    # a bench of one transient: python3 benches/ngrun.py DECK FIGURE [FIGURE ...]
    if len(sys.argv) < 3:
        fail("usage: ngrun.py DECK FIGURE [FIGURE ...]")
    deck = sys.argv[1]
    tag = os.path.splitext(os.path.basename(deck))[0]
    for name, value in run(deck, tag, {}, sys.argv[2:]).items():
        print(f"{name} = {value:.6g}")
