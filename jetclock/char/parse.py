"""The session's `name = value` lines: every expected name once, as a finite
number; anything missing, repeated or garbled is an error."""

import math
import re

from ..tools import ToolError

NAME = re.compile(r"^[A-Za-z_][\w.]*")
LINE = re.compile(r"^(?P<name>[A-Za-z_][\w.]*) = (?P<value>\S+)$")


def parse(text: str, expected: list[str], prefixes: tuple[str, ...] = ("jc_",)) -> dict[str, float]:
    want = set(expected)
    if len(want) != len(expected):
        raise ToolError("the deck expects a name twice")
    got: dict[str, float] = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        lead = NAME.match(line)
        first = lead.group(0) if lead else ""
        if first not in want:
            if first.startswith(prefixes) and "=" in line:
                raise ToolError(f"line {n}: unexpected figure {first!r}: {raw!r}")
            continue
        m = LINE.match(line)
        if m is None:
            raise ToolError(f"line {n}: garbled: {raw!r}")
        try:
            value = float(m.group("value"))
        except ValueError:
            raise ToolError(f"line {n}: {first} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise ToolError(f"line {n}: {first} is not finite: {raw!r}")
        if first in got:
            raise ToolError(f"line {n}: {first} printed twice")
        got[first] = value
    missing = [k for k in expected if k not in got]
    if missing:
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise ToolError(f"missing from the session's output: {', '.join(missing[:3])}{more}")
    return got
