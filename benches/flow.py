"""Figures of the sequencer's stock OpenROAD flow (make flow), read from its own reports in
build/flow: violations left after detailed routing, and the worst setup and hold slack of the
routed block over its slow and fast corners, with the 5% derate of its constraints. Each figure is
read twice, from the flow's metrics and from its log or report, and the two must agree.
"""
import json
import os
import re
import sys

SUB = "ihp-sg13g2/nashrx_seq/base"
LOGS = os.path.join("build/flow/logs", SUB)
REPORTS = os.path.join("build/flow/reports", SUB)
RESULTS = os.path.join("build/flow/results", SUB)


def fail(msg):
    sys.exit(f"flow.py: {msg}")


def read(path):
    if not os.path.isfile(path):
        fail(f"no {path}: the flow did not run through (make flow)")
    with open(path) as f:
        text = f.read()
    if not text.strip() and not path.endswith("_drc.rpt"):
        fail(f"{path} is empty")
    return text


def metric(path, key):
    try:
        value = json.loads(read(path))[key]
        return float(value)
    except (ValueError, KeyError, TypeError) as err:
        fail(f"{path}: no number under {key} ({err})")


def number(text, pattern, where):
    hits = re.findall(pattern, text, flags=re.M)
    if not hits:
        fail(f"no '{pattern}' in {where}")
    try:
        return float(hits[-1])
    except ValueError:
        fail(f"unreadable '{hits[-1]}' for '{pattern}' in {where}")


def agree(a, b, what, tol):
    if abs(a - b) > tol:
        fail(f"{what}: {a} in the metrics, {b} in the report")


# the routed netlist, copied out with the RTL's port order
read("build/flow/nashrx_seq.v")

# detailed routing: the router's last count, its metric, and the markers in its report
route_log = os.path.join(LOGS, "5_2_route.log")
route_json = os.path.join(LOGS, "5_2_route.json")
drc_rpt = os.path.join(REPORTS, "5_route_drc.rpt")
violations = metric(route_json, "detailedroute__route__drc_errors")
agree(violations, number(read(route_log), r"Number of violations = (\d+)\.\s*$", route_log),
      "route violations", 0)
agree(violations, len(re.findall(r"^\s*violation type:", read(drc_rpt), flags=re.M)),
      "route violations (markers)", 0)

# the final timing, on the routed block's extraction: both corners read, the derate in the SDC
report_log = read(os.path.join(LOGS, "6_report.log"))
for corner in ("slow", "fast"):
    if not re.search(rf"^read_liberty -corner {corner} \S+", report_log, flags=re.M):
        fail(f"the final timing read no {corner} corner")
if not re.search(r"RCX-0045\] Extract \d+ nets", report_log):
    fail("the final timing ran on no extraction")
read(os.path.join(RESULTS, "6_final.spef"))
sdc_path = os.path.join(RESULTS, "6_final.sdc")
sdc = read(sdc_path)
for side, factor in (("early", 0.95), ("late", 1.05)):
    m = re.search(rf"^set_timing_derate -{side} (\S+)\s*$", sdc, flags=re.M)
    if not m or abs(float(m.group(1)) - factor) > 1e-6:
        fail(f"{sdc_path} has no {side} derate of {factor}")

report_json = os.path.join(LOGS, "6_report.json")
finish_rpt = os.path.join(REPORTS, "6_finish.rpt")
rpt = read(finish_rpt)
sections = dict(re.findall(r"^=+\nfinish (.+?)\n-+\n(.*?)(?=^=+\n|\Z)", rpt, flags=re.M | re.S))
setup = metric(report_json, "finish__timing__setup__ws")
hold = metric(report_json, "finish__timing__hold__ws")
agree(setup, number(rpt, r"^worst slack max (\S+)$", finish_rpt), "setup slack", 0.01)
if "report_checks -path_delay min" not in sections:
    fail(f"no hold paths in {finish_rpt}")
hold_paths = [float(s) for s in re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)",
                                           sections["report_checks -path_delay min"], flags=re.M)]
if not hold_paths:
    fail(f"no hold slack in {finish_rpt}")
agree(hold, min(hold_paths), "hold slack", 0.01)

print(f"route_violations = {violations:.0f}")
print(f"setup_slack_ns = {setup:.4g}")
print(f"hold_slack_ns = {hold:.4g}")
