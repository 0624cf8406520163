# ------------------------------------------------------------------
# flowreport.py   slack, routing and area figures of the logic flow
# ------------------------------------------------------------------

import json
import os
import re
import sys

from petalyn.data import DataError, print_figures, read_text, run_main

SLACK_REPORT  = "slacks.rpt"
ROUTE_METRICS = "5_2_route.json"
GROUTE_LOG    = "5_1_grt.log"
FINAL_METRICS = "6_report.json"

CHECKS  = ("setup", "hold")
CORNERS = ("slow", "fast")

DRC_KEY      = "detailedroute__route__drc_errors"
ANTENNA_KEY  = "detailedroute__antenna__violating__nets"
AREA_KEY     = "finish__design__instance__area"
COUNT_KEY    = "finish__design__instance__count"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------ readers

def read_slacks(path):
    """Worst slack by (check, corner) from the lines that slacks.tcl writes."""
    slacks = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s+(\w+)\s+({NUMBER})\s*", line)
        if not match:
            if line.strip():
                raise DataError(f"{path}: unreadable line '{line.strip()}'")
            continue
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        if (check, corner) in slacks:
            raise DataError(f"{path}: {check} at {corner} is given twice")
        slacks[check, corner] = value
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise DataError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def read_metrics(path, keys):
    """Numeric values of keys from one of the flow's metrics files."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise DataError(f"{path}: not a table of metrics")
    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DataError(f"{path}: no number under {key}")
        values[key] = float(value)
    return values


def read_overflow(path):
    """Total overflow from the global router's final congestion report."""
    text = read_text(path)
    start = text.rfind("Final congestion report")
    if start < 0:
        raise DataError(f"{path}: no final congestion report")
    for line in text[start:].splitlines():
        match = re.match(rf"\s*Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}%\s+"
                         rf"({NUMBER})\s*/\s*({NUMBER})\s*/\s*({NUMBER})\s*$", line)
        if match:
            return float(match.group(3))
    raise DataError(f"{path}: the congestion report has no Total line")


# ------------------------------------------------------------------ figures

def flow_figures(log_dir, report_dir):
    slacks = read_slacks(os.path.join(report_dir, SLACK_REPORT))
    route = read_metrics(os.path.join(log_dir, ROUTE_METRICS), (DRC_KEY, ANTENNA_KEY))
    final = read_metrics(os.path.join(log_dir, FINAL_METRICS), (AREA_KEY, COUNT_KEY))
    overflow = read_overflow(os.path.join(log_dir, GROUTE_LOG))

    figures = {f"{check}_slack_{corner}_ns": slacks[check, corner]
               for check in CHECKS for corner in CORNERS}
    figures["drc_count"]          = route[DRC_KEY]
    figures["antenna_violations"] = route[ANTENNA_KEY]
    figures["route_violations"]   = overflow
    figures["cell_area_um2"]      = final[AREA_KEY]
    figures["cell_count"]         = final[COUNT_KEY]
    return figures


def main():
    if len(sys.argv) != 3:
        raise DataError("usage: python3 -m petalyn.flowreport LOG_DIR REPORT_DIR")
    print_figures(flow_figures(sys.argv[1], sys.argv[2]))


if __name__ == "__main__":
    run_main(main)
