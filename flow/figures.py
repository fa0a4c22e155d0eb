# ==============================================================================
# figures.py  Figures of the sequencer flow from its reports
# ==============================================================================

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SEL_PORTS = [f"sel[{bit}]" for bit in range(8)]

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


# ------------------------------------------------------------------------------
# Routing reports
# ------------------------------------------------------------------------------
def drc_violations(text):
    """Count the entries of the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line.startswith(("srcs:", "bbox")):
            raise ReportError(f"unparsed DRC report line: {line}")
    return count


def antenna_violations(log):
    """Net and pin violations of the last antenna check in a route log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", log)
    if not nets or not pins:
        raise ReportError("no antenna check in the route log")
    return int(nets[-1]) + int(pins[-1])


def route_violations(log):
    """Violations left by the last iteration of the detailed router."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not found:
        raise ReportError("no detailed route iteration in the route log")
    return int(found[-1])


# ------------------------------------------------------------------------------
# OpenSTA reports
# ------------------------------------------------------------------------------
def worst_slack(text, check):
    """Worst slack of report_worst_slack -max (setup) or -min (hold)."""
    found = re.findall(rf"^worst slack {check} {NUMBER}\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one 'worst slack {check}' line, found {len(found)}")
    return float(found[0])


def sel_delay(text):
    """Longest arrival at the sel ports, from report_checks -format end."""
    arrivals = {}
    pattern = rf"^(sel\[\d\]) \(output\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((?:MET|VIOLATED)\)"
    for port, _, actual, _ in re.findall(pattern, text, re.M):
        arrivals[port] = float(actual)
    missing = [port for port in SEL_PORTS if port not in arrivals]
    if missing:
        raise ReportError(f"no arrival for {', '.join(missing)}")
    return max(arrivals.values())


def total_power_uw(text):
    """Total of report_power, in uW."""
    found = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+", text, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one power total, found {len(found)}")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise ReportError("power total is not the sum of its parts")
    return total * 1e6


def activity_origins(text):
    """Pin counts of report_activity_annotation, by origin of the activity."""
    return {origin: int(count)
            for origin, count in re.findall(r"^([a-z_]+)\s+(\d+)\s*$", text, re.M)}


def simulated_power_uw(text):
    """Total of report_power, in uW, once every pin has a simulated activity."""
    origins = activity_origins(text)
    if origins.get("vcd", 0) == 0:
        raise ReportError("no pin activity from the simulation")
    if origins.get("unannotated", 0) != 0:
        raise ReportError(f"{origins['unannotated']} pins without an activity")
    return total_power_uw(text)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(reports, logs, sta):
    reports, logs, sta = Path(reports), Path(logs), Path(sta)
    route_log = read(logs / "5_2_route.log")
    drc = drc_violations(read(reports / "5_route_drc.rpt"))
    if route_violations(route_log) != drc:
        raise ReportError("route log and DRC report disagree")
    result = {"violations": drc + antenna_violations(route_log)}

    timing = {corner: read(sta / f"{corner}.rpt") for corner in CORNERS}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = worst_slack(timing[corner], "max")
        result[f"hold_slack_{corner}_ns"] = worst_slack(timing[corner], "min")
    result["setup_slack_ns"] = min(result[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    result["hold_slack_ns"] = min(result[f"hold_slack_{corner}_ns"] for corner in CORNERS)

    result["power_uw"] = simulated_power_uw(read(sta / "power.rpt"))
    result["power_propagated_uw"] = total_power_uw(read(sta / "typ.rpt"))
    result["clk_to_sel_ns"] = sel_delay(timing["slow"])
    return result


def main(argv):
    if len(argv) != 4:
        print("usage: figures.py REPORTS LOGS STA", file=sys.stderr)
        return 2
    try:
        values = figures(*argv[1:])
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
