"""A constraint's bisection on whole picoseconds, walked again in Python from
the steps that ngspice printed: the failing end, the passing end, then each
middle, rounded down to a whole ps as the session rounds it."""

import math
from dataclasses import dataclass

from ..tools import ToolError


@dataclass(frozen=True)
class Step:
    x_ps: float         # as printed
    ok: bool            # Python's own judgement of the printed figures


def steps(fail_ps: int, pass_ps: int) -> int:
    """Middles that take the bracket to 1 ps."""
    if pass_ps - fail_ps < 2:
        raise ToolError(f"bracket {fail_ps} to {pass_ps} ps is narrower than 2 ps")
    return math.ceil(math.log2(pass_ps - fail_ps))


def middle(fail_ps: int, pass_ps: int) -> int:
    return (fail_ps + pass_ps) // 2


def judge(name: str, fail_ps: int, pass_ps: int, found: list[Step],
          fail_end_may_pass: bool = False) -> int:
    """The stated figure (ps): the passing end of the final bracket.  When
    fail_end_may_pass and the failing end passed, that end is the figure
    (the middles are still walked, as the session walked them)."""
    n = steps(fail_ps, pass_ps)
    if len(found) != n + 2:
        raise ToolError(f"{name}: {len(found)} steps, not {n + 2}")
    a, b = found[0], found[1]
    for s, want in ((a, fail_ps), (b, pass_ps)):
        if s.x_ps != want:
            raise ToolError(f"{name}: a bracket end was simulated at {s.x_ps:g} ps, not {want} ps")
    if not b.ok:
        raise ToolError(f"{name}: fails at {pass_ps} ps, the bracket's passing end: widen the bracket")
    if a.ok and not fail_end_may_pass:
        raise ToolError(f"{name}: passes at {fail_ps} ps, the bracket's failing end: widen the bracket")
    lo, hi = fail_ps, pass_ps
    for k, s in enumerate(found[2:], 1):
        mid = middle(lo, hi)
        if s.x_ps != mid:
            raise ToolError(f"{name}: step {k} simulated {s.x_ps:g} ps, not the middle {mid} ps")
        if s.ok:
            hi = mid
        else:
            lo = mid
    if hi - lo > 1:
        raise ToolError(f"{name}: the bracket ends at {lo} to {hi} ps, wider than 1 ps")
    return fail_ps if a.ok else hi
