# Summary lines of signoff sim
import re


def summary_figures(text, bench, corner=None):
    # Figures of the first line "BENCH CORNER [PARAMS]: a=1, b=2" in text, as strings, or None
    where = re.escape(corner) if corner else r"\S+"
    match = re.search(rf"^\s*{re.escape(bench)} {where}[^:\n]*: (.*)$", text, re.M)
    if not match:
        return None
    figures = {}
    for item in match.group(1).split(","):
        name, equals, value = item.strip().partition("=")
        if equals:
            figures[name.strip()] = value.strip()
    return figures
