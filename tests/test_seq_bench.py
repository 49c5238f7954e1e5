#!/usr/bin/env python3
# the sequencer's bench on known stimulus: the directed release, a DUT with one wrong behaviour,
# a DUT that leaves g unknown after reset, and missing inputs
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RTL = os.path.join(ROOT, "rtl", "nashrx_seq.sv")
BENCH = os.path.join(ROOT, "tests", "seq", "nashrx_seq_tb.sv")
RESET = os.path.join(ROOT, "tests", "seq", "nashrx_seq_reset_tb.sv")
SCRIPT = os.path.join(ROOT, "benches", "seq.py")

failed = []


def expect(what, ok):
    print(("ok    " if ok else "FAIL  ") + what)
    if not ok:
        failed.append(what)


def figures(text):
    return {m.group(1): int(m.group(2))
            for m in re.finditer(r"^(\w+) = (-?\d+)\s*$", text, flags=re.M)}


def simulate(folder, tb, top, dut, *plusargs):
    vvp = os.path.join(folder, top + ".vvp")
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", vvp, tb, dut], check=True)
    proc = subprocess.run(["vvp", "-n", vvp, *plusargs], capture_output=True, text=True, check=True)
    return proc.stdout


def wrong(folder, name, old, new):
    with open(RTL) as f:
        text = f.read()
    if text.count(old) != 1:
        sys.exit(f"test_seq_bench: '{old}' is not once in {RTL}")
    path = os.path.join(folder, name + ".sv")
    with open(path, "w") as f:
        f.write(text.replace(old, new))
    return path


with tempfile.TemporaryDirectory() as folder:
    # the directed part alone: en 2 cycles after pd, rdy 16 after en, nothing failed
    out = simulate(folder, BENCH, "nashrx_seq_tb", RTL, "+directed")
    f = figures(out)
    expect("directed release: en_cycles = 2", f.get("en_cycles") == 2)
    expect("directed release: rdy_cycles = 16", f.get("rdy_cycles") == 16)
    expect("directed: failures = 0", f.get("failures") == 0 and f.get("checks", 0) > 1000)

    # g taken on the rising clk edge: counted, and only on g
    dut = wrong(folder, "g_rising", "always_ff @(negedge clk or posedge clr) begin\n    if (clr) g",
                "always_ff @(posedge clk or posedge clr) begin\n    if (clr) g")
    out = simulate(folder, BENCH, "nashrx_seq_tb", dut, "+directed")
    f = figures(out)
    lines = [line for line in out.splitlines() if line.startswith("failed ")]
    expect("g on the rising edge: failures > 0", f.get("failures", 0) > 0)
    expect("g on the rising edge: failed g alone",
           len(lines) == 1 and lines[0].startswith("failed g:"))

    # ph late by 100 ns: its pulses no longer start and end with clk
    dut = wrong(folder, "ph_late", "assign ph = clk & ph_en;", "assign #100 ph = clk & ph_en;")
    out = simulate(folder, BENCH, "nashrx_seq_tb", dut, "+directed")
    expect("ph late: ph_start and ph_width counted",
           "failed ph_start:" in out and "failed ph_width:" in out)

    # reset test: clean, then g without its clear (3 bits at 2 checks of the 2 held clocks)
    f = figures(simulate(folder, RESET, "nashrx_seq_reset_tb", RTL))
    expect("reset: reset_unknown = 0 of 8 checks",
           f.get("reset_unknown") == 0 and f.get("reset_checks") == 8)
    dut = wrong(folder, "g_no_clear", "if (clr) g <= 3'd0;", "if (clr) g <= g;")
    f = figures(simulate(folder, RESET, "nashrx_seq_reset_tb", dut))
    expect("reset, g not cleared: reset_unknown = 12", f.get("reset_unknown") == 12)

    # a missing netlist or RTL stops the bench, with no figure of the worst view
    env = dict(os.environ, SIGNOFF_DIR=folder)
    for arg in (["--gate", os.path.join(folder, "none.v")], ["--rtl", os.path.join(folder, "none.sv")]):
        proc = subprocess.run([sys.executable, SCRIPT, *arg], capture_output=True, text=True, env=env)
        expect(f"seq.py {arg[0]} missing: exit non-zero, no failures figure",
               proc.returncode != 0 and not re.search(r"^failures = ", proc.stdout, flags=re.M))

if failed:
    sys.exit(f"test_seq_bench: {len(failed)} failed")
