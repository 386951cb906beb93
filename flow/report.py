import re
import sys
from pathlib import Path

RESULTS = "results/sky130hd/controller/base"
REPORTS = "reports/sky130hd/controller/base"
LOGS = "logs/sky130hd/controller/base"
CORNERS = ("slow", "fast")
VDD18 = 1.8  # supply of the typical Liberty that the power estimate uses

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def route_violations(route_log, drc_report):
    """Markers left by the detailed router, checked against its own last count."""
    if "Complete detail routing" not in route_log:
        raise ReportError("route log: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("route log: no violation count")
    markers = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if drc_report.strip() and markers == 0:
        raise ReportError("DRC report: unreadable")
    if markers != int(counts[-1]):
        raise ReportError(f"DRC report holds {markers} markers, the router counted {counts[-1]}")
    return markers


def timing(sta_log):
    """Worst setup and hold slack and unrouted nets from one corner's session."""
    begin = sta_log.find("check_setup begin")
    end = sta_log.find("check_setup end")
    if begin < 0 or end < begin:
        raise ReportError("timing log: constraint check missing")
    problems = sta_log[begin + len("check_setup begin"):end].strip()
    if problems:
        raise ReportError(f"timing log: constraint check not clean: {problems.splitlines()[0]}")
    setup = float(one_match(rf"^worst slack max ({NUMBER})$", sta_log, "setup slack"))
    hold = float(one_match(rf"^worst slack min ({NUMBER})$", sta_log, "hold slack"))
    unrouted = int(one_match(r"^unrouted nets (\d+)$", sta_log, "unrouted nets"))
    return setup, hold, unrouted


def cells(sta_log):
    """Logic cells and their area in um2, taps and fillers left out."""
    count, area = one_match(rf"^logic cells (\d+) area ({NUMBER})$", sta_log, "logic cells")
    if int(count) == 0:
        raise ReportError("timing log: no logic cells")
    return int(count), float(area)


def total_power(power_log):
    """Total of report_power, in watts."""
    line = one_match(rf"^Total\s+((?:{NUMBER}\s+){{3}}{NUMBER})\s+100\.0%$", power_log, "power total")
    internal, switching, leakage, total = (float(value) for value in line.split())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError("power report: total does not add up")
    return total


def figures(work):
    work = Path(work)
    drc = route_violations(read(work / LOGS / "5_2_route.log"), read(work / REPORTS / "5_route_drc.rpt"))

    setups, holds, unrouted = {}, {}, 0
    for corner in CORNERS:
        setups[corner], holds[corner], nets = timing(read(work / "sta" / f"{corner}.log"))
        unrouted = max(unrouted, nets)

    typical = read(work / "sta" / "typical.log")
    count, area = cells(typical)
    current_ua = total_power(typical) / VDD18 * 1e6

    lines = [
        ("violations", str(drc + unrouted)),
        ("route_drc", str(drc)),
        ("unrouted_nets", str(unrouted)),
        ("setup_slack_ns", f"{min(setups.values()):.4f}"),
        ("hold_slack_ns", f"{min(holds.values()):.4f}"),
    ]
    for corner in CORNERS:
        lines.append((f"setup_slack_{corner}_ns", f"{setups[corner]:.4f}"))
        lines.append((f"hold_slack_{corner}_ns", f"{holds[corner]:.4f}"))
    lines.append(("cells", str(count)))
    lines.append(("cell_area_um2", f"{area:.1f}"))
    lines.append(("controller_current_ua", f"{current_ua:.3f}"))
    return lines


def main():
    if len(sys.argv) != 2:
        print("usage: report.py WORK", file=sys.stderr)
        return 2
    try:
        lines = figures(sys.argv[1])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
