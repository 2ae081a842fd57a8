"""Figures that a bench prints as "name = number" lines, read back from its log."""
import re

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class RunLogError(ValueError):
    pass


def figures(text, source="log"):
    """{name: value} of every "name = number" line; a number that can't be read raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunLogError(f"{source}: unreadable figure line {line.strip()!r}") from None
    return found
