# ----------------------------------------------------------------------------
# report.py   violations and slack of the routed controller
# ----------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def route_violations(logs):
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        raise ReportError(f"missing {metrics}")
    values = json.loads(metrics.read_text())
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in values:
            raise ReportError(f"{metrics} has no {key}")
        counts[key] = int(values[key])
    return counts


def drc_report(reports):
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise ReportError(f"missing {report}")
    return len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))


def timing(results, log):
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise ReportError(f"missing {results / name}")
    env = dict(os.environ, RESULTS=str(results), FOGSAR_ROOT=str(ROOT))
    run = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "report.tcl")],
        env=env, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ReportError(f"openroad failed, log in {log}")

    slack = {}
    electrical = {}
    for line in run.stdout.splitlines():
        if m := re.fullmatch(r"worst (setup|hold) (slow|fast) (-?\d+\.\d+)", line.strip()):
            slack[(m.group(1), m.group(2))] = float(m.group(3))
        elif m := re.fullmatch(r"electrical (slew|capacitance) (\d+)", line.strip()):
            electrical[m.group(1)] = int(m.group(2))
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slack:
                raise ReportError(f"no {check} slack at {corner} in {log}")
    for kind in ("slew", "capacitance"):
        if kind not in electrical:
            raise ReportError(f"no {kind} count in {log}")
    return slack, electrical


def main(argv):
    if len(argv) != 2:
        raise ReportError("usage: report.py WORK_FOLDER")
    work = Path(argv[1])
    design = Path("sky130hd") / "sar_ctrl" / "base"

    route = route_violations(work / "logs" / design)
    listed = drc_report(work / "reports" / design)
    if listed != route["detailedroute__route__drc_errors"]:
        raise ReportError(f"{listed} violations listed against "
                          f"{route['detailedroute__route__drc_errors']} counted")
    slack, electrical = timing(work / "results" / design, work / "report.log")

    for key, count in route.items():
        print(f"{key}: {count}")
    for kind, count in electrical.items():
        print(f"{kind} limit violations: {count}")
    for (check, corner), value in sorted(slack.items()):
        print(f"{check} slack at {corner}: {value:.4f} ns")

    violations = sum(route.values()) + sum(electrical.values())
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(slack['setup', corner] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack['hold', corner] for corner in CORNERS):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ReportError, OSError, ValueError) as error:
        print(f"report.py: {error}", file=sys.stderr)
        sys.exit(1)
