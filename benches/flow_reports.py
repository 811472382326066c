"""Figures read from the stock flow's reports and from OpenSTA's logs."""
import os
import re


class ReportError(Exception):
    pass


def read(path):
    if not os.path.exists(path):
        raise ReportError(f"no report at {path}")
    return open(path).read()


def route_violations(text):
    """Entries in the detailed router's DRC report; an empty report means a clean route."""
    entries = re.findall(r"^\s*violation type:", text, re.M)
    others = [line for line in text.splitlines()
              if line.strip() and not re.match(r"\s*(violation type:|srcs:|bbox|layer|\w+ =)", line)]
    if others:
        raise ReportError(f"unread line in the route report: {others[0][:60]!r}")
    return len(entries)


def drc_count(text):
    """The flow's KLayout DRC count file holds one integer."""
    stripped = text.strip()
    if not re.fullmatch(r"\d+", stripped):
        raise ReportError(f"the DRC count reads {stripped[:40]!r}")
    return int(stripped)


def worst_slack(text, kind):
    """The slack that the STA script printed as 'worst_<kind> = x' (ns)."""
    values = re.findall(rf"^worst_{kind} = (\S+)$", text, re.M)
    if len(values) != 1:
        raise ReportError(f"expected one worst_{kind} line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ReportError(f"worst_{kind} reads {values[0]!r}") from None
    if value != value or abs(value) > 1e6:
        raise ReportError(f"worst_{kind} reads {values[0]!r}, so nothing was timed")
    return value


def worst_of(corners):
    """The lowest slack over {corner: slack}, with its corner."""
    if not corners:
        raise ReportError("no corner was timed")
    corner = min(corners, key=lambda name: corners[name])
    return corners[corner], corner
