#!/usr/bin/env python3
# datasheet/datasheet.py on a made-up run: min, typ and max of a row, and refusal of a garbled or
# missing input
import os
import shutil
import subprocess
import sys
import tempfile

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "datasheet", "datasheet.py")

LIMITS = """kind = "models"
[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27
[[corner]]
name = "slow_hot"
process = "ss"
vdd = 3.0
temp = 105
[[spec]]
name = "offset_pos"
figure = "offset.vos_pos_mv"
min = -5.0
max = 5.0
unit = "mV"
about = "offset"
[[spec]]
name = "snr"
figure = "model.snr_db"
min = 30.0
unit = "dB"
about = "snr"
"""
CONF = 'include = "signoff/l.toml"\n[[bench]]\nname = "offset"\ncommand = "x"\ncell = ["preamp"]\n'
PCONF = '[[spec]]\nname = "preamp_noise"\nfigure = "noise.vn"\nmax = 4.7\nunit = "nV/rtHz"\n'
HEAD = "row,where,value,unit,netlist\n"
# unequal values, typ's two given in both orders across the two cases
ROWS = [('offset_pos', '"typ, 3sigma of 30 samples"', "-1.2", "mV", "schematic"),
        ('offset_pos', '"slow_hot, 3sigma of 30 samples"', "-1.5", "mV", "schematic"),
        ('offset_pos', '"typ, 3sigma of 30 samples"', "1.1", "mV", "schematic"),
        ('offset_pos', '"slow_hot, 3sigma of 30 samples"', "0.9", "mV", "schematic"),
        ('snr', 'slow_hot', "41.5", "dB", "schematic")]
REPORT = '{"verdict": "OPEN", "checks": {"spec": {"items": [{"name": "offset_pos", "status": "pass"}]}}}'


def make(root, rows, garble=None, drop=None):
    for d in ("signoff", "doc", "build/signoff/nashrx/spec", "build/signoff/preamp/spec"):
        os.makedirs(os.path.join(root, d), exist_ok=True)
    files = {"signoff/l.toml": LIMITS, "signoff/nashrx.toml": CONF, "signoff/preamp.toml": PCONF,
             "build/signoff/nashrx/report.json": REPORT, "build/signoff/preamp/report.json": REPORT,
             "build/signoff/nashrx/spec/values.csv": HEAD + "".join(",".join(r) + "\n" for r in rows),
             "build/signoff/preamp/spec/values.csv": HEAD + "preamp_noise,slow_hot,2.9,nV/rtHz,layout\n"}
    if garble is not None:
        files["build/signoff/nashrx/spec/values.csv"] = files["build/signoff/nashrx/spec/values.csv"].replace("-1.5", garble)
    for path, text in files.items():
        if path != drop:
            with open(os.path.join(root, path), "w") as f:
                f.write(text)
    for png in ("datasheet_gain", "datasheet_transfer", "datasheet_noise", "datasheet_wake", "preamp_layout"):
        open(os.path.join(root, "doc", png + ".png"), "w").close()


def run(root):
    return subprocess.run([sys.executable, SCRIPT, "build", "doc/datasheet.md"], cwd=root,
                          capture_output=True, text=True)


def row(root, name):
    with open(os.path.join(root, "doc", "datasheet.md")) as f:
        for line in f:
            if line.startswith(f"| {name} |"):
                return [c.strip() for c in line.strip().strip("|").split("|")]
    return None


def main():
    failures = 0
    for order in (ROWS, list(reversed(ROWS))):
        root = tempfile.mkdtemp()
        make(root, order)
        p = run(root)
        cells = row(root, "offset_pos") if p.returncode == 0 else None
        # row, about, limit, min, typ, max, unit, from, judged
        want = ["offset_pos", "offset", "-5 to 5", "-1.5", "-1.2 to 1.1", "1.1", "mV",
                "schematic, preamp extracted", "pass"]
        if cells != want:
            print(f"FAIL: offset_pos row {cells}, want {want}; {p.stderr.strip()}")
            failures += 1
        snr = row(root, "snr")
        if not snr or snr[3] != "41.5" or snr[7] != "model":
            print(f"FAIL: snr row {snr}")
            failures += 1
        shutil.rmtree(root)
    for garble, drop in (("-1.5x", None), ("", None), (None, "build/signoff/nashrx/spec/values.csv"),
                         (None, "build/signoff/preamp/report.json")):
        root = tempfile.mkdtemp()
        make(root, ROWS, garble=garble, drop=drop)
        p = run(root)
        if p.returncode == 0:
            print(f"FAIL: passed with garble={garble!r} drop={drop!r}")
            failures += 1
        shutil.rmtree(root)
    print(f"test_datasheet: {failures} failures")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
