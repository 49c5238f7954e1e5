"""The preamplifier's own noise in bench noise, whatever its devices are called.

Runs after benches/noise.sp (post of bench noise), which writes every vector of its noise plot to
$SIGNOFF_DIR/noise_terms.raw (ngspice ASCII raw) with href, the gain from the plate's sense
terminals to the preamp's outputs. ngspice names each noise term onoise_<device path>, a device's
total and each of its sources alike, so that the powers of all terms together are twice the total
output noise power. The preamp's share is therefore half the power of every term whose path runs
through the bench's instance xp, which holds for the schematic and for an extracted netlist, where
the devices are renamed. Prints vn_preamp_nv, referred to the sense terminals like vn_2meg_nv.
"""
import math
import os
import sys

INSTANCE = ".xp."


def read_raw(path):
    """{name: value} of the first point of an ASCII raw file of one real plot."""
    lines = open(path).read().split("\n")
    start = lines.index("Variables:")
    end = next(n for n, line in enumerate(lines) if line.startswith("Values:"))
    names = [line.split()[1] for line in lines[start + 1:end] if line.strip()]
    words = " ".join(lines[end + 1:]).split()
    values = [float(word.split(",")[0]) for word in words[1:1 + len(names)]]
    if len(values) != len(names):
        sys.exit(f"noise_terms.py: {path} holds {len(values)} values for {len(names)} vectors")
    return list(zip(names, values))


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_terms.raw")
    terms = read_raw(path)
    found = dict(terms)
    if "href" not in found or "onoise_spectrum" not in found:
        sys.exit(f"noise_terms.py: {path} has no href or onoise_spectrum")
    noise = [(name, value) for name, value in terms if name.startswith("onoise_") and name != "onoise_spectrum"]
    total = sum(value * value for _, value in noise) / 2
    if not math.isclose(total, found["onoise_spectrum"] ** 2, rel_tol=1e-6):
        sys.exit(f"noise_terms.py: the terms add up to {math.sqrt(total):.6g} V/rtHz, not onoise_spectrum {found['onoise_spectrum']:.6g}")
    own = sum(value * value for name, value in noise if INSTANCE in name.lower()) / 2
    if own <= 0:
        sys.exit(f"noise_terms.py: no noise term inside the instance {INSTANCE.strip('.')} in {path}")
    print(f"vn_preamp_nv = {1e9 * math.sqrt(own) / found['href']:.6g}")


main()
