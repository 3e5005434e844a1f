# ==== flow figures: read from ORFS metrics and OpenSTA reports ====
"""Figures of the logic's flow, read from its files. Every reader raises FigureError when a file, a
section or a number is missing or can't be read: a figure is never a default."""
import json
import math
import re


class FigureError(Exception):
    pass


def _read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise FigureError(f"{path}: can't read ({e.strerror})") from None


def metric(path, key):
    """A number from an ORFS metrics json (a stage's log json or the final report's)."""
    text = _read(path)
    try:
        data = json.loads(text)
    except ValueError as e:
        raise FigureError(f"{path}: not json ({e})") from None
    if not isinstance(data, dict) or key not in data:
        raise FigureError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{path}: {key} is not a number: {value!r}")
    return value


def count(path, key):
    """A count (an integer, >= 0) from an ORFS metrics json."""
    value = metric(path, key)
    if value < 0 or value != int(value):
        raise FigureError(f"{path}: {key} is not a count: {value!r}")
    return int(value)


def route_violations(path):
    """Violations left after detailed routing: detailedroute__route__drc_errors of the route log's json."""
    return count(path, "detailedroute__route__drc_errors")


_ITER = re.compile(r"^detailedroute__route__drc_errors__iter:(.*)$")


def route_iterations(path):
    """Detailed-router iterations up to its last: the highest N of detailedroute__route__drc_errors__iter:N
    plus one (iterations the router skipped are inside the count)."""
    text = _read(path)
    try:
        data = json.loads(text)
    except ValueError as e:
        raise FigureError(f"{path}: not json ({e})") from None
    if not isinstance(data, dict):
        raise FigureError(f"{path}: not a metrics object")
    last = None
    for key in data:
        m = _ITER.match(key)
        if not m:
            continue
        if not m.group(1).isdigit():
            raise FigureError(f"{path}: garbled iteration key {key!r}")
        count(path, key)
        last = max(last if last is not None else -1, int(m.group(1)))
    if last is None:
        raise FigureError(f"{path}: no detailedroute__route__drc_errors__iter:N")
    return last + 1


# OpenSTA report_checks: a path ends with "   -0.1234   slack (VIOLATED)" or "0.5678   slack (MET)"
_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


def worst_slack(path):
    """The worst (smallest) slack in ns over every path of an OpenSTA report_checks report."""
    slacks = []
    for line in _read(path).splitlines():
        m = _SLACK.match(line)
        if not m:
            if re.search(r"\bslack\b", line) and re.search(r"\((MET|VIOLATED)\)", line):
                raise FigureError(f"{path}: garbled slack line: {line.strip()!r}")
            continue
        try:
            value = float(m.group(1))
        except ValueError:
            raise FigureError(f"{path}: garbled slack: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}: slack not finite: {line.strip()!r}")
        violated = m.group(2) == "VIOLATED"
        if violated and value == 0:
            # below the printed digits: one unit of the last digit, negative
            decimals = m.group(1).partition(".")[2]
            value = -10.0 ** -len(decimals)
        if violated != (value < 0):
            raise FigureError(f"{path}: slack sign and verdict disagree: {line.strip()!r}")
        slacks.append(value)
    if not slacks:
        raise FigureError(f"{path}: no path with a slack")
    return min(slacks)


def check_warnings(path):
    """Warnings of OpenSTA's check_setup (unclocked registers, unconstrained endpoints, ports without a
    delay, ...): the count of its 'Warning:' lines; an empty report is 0."""
    return sum(1 for line in _read(path).splitlines() if line.startswith("Warning:"))
