"""Solver breakpoint include"""

import os
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import solver_steps


def test_committed_file_matches_generator():
    # Compare the committed include with a fresh rendering
    with open(solver_steps.OUTPUT) as handle:
        assert handle.read() == solver_steps.text()


def test_breakpoints_cover_both_edges_of_p1():
    times = solver_steps.breakpoints()

    # Check the period's ends
    assert times[0] == 0.0 and times[-1] == solver_steps.PERIOD_NS
    assert times == sorted(times)

    # Cover the fall of p1 at 1.7 to 3.8 ns after the fall of CLK, and its rise at 4.0 to 9.1 ns after the rise
    for edge, first, last in ((solver_steps.FALL_NS, 1.7, 3.8), (solver_steps.RISE_NS, 4.0, 9.1)):
        inside = [time for time in times if edge + first - 1.2 <= time <= edge + last + 1.2]
        assert inside[0] <= edge + first - 0.95 and inside[-1] >= edge + last + 0.95
        assert max(b - a for a, b in zip(inside, inside[1:])) <= solver_steps.SPACING_NS + 1e-3


def test_committed_corner_file_matches_generator():
    with open(solver_steps.CORNER_OUTPUT) as handle:
        assert handle.read() == solver_steps.corner_text()


def test_corner_edges_pick_by_supply():
    # Evaluate the generated expression as ngspice would, for each sign-off supply and a swapped table
    edges = {1.08: (5.7, 12.7), 1.2: (3.5, 7.8), 1.32: (2.5, 5.6)}
    for index in (0, 1):
        expression = _ternary(solver_steps.corner_edge(edges, index).strip("{}"))
        for vdd, expected in edges.items():
            assert eval(expression, {"vdd": vdd}) == expected[index]
    swapped = {1.08: (2.5, 5.6), 1.2: (3.5, 7.8), 1.32: (5.7, 12.7)}
    assert eval(_ternary(solver_steps.corner_edge(swapped, 0).strip("{}")), {"vdd": 1.08}) == 2.5


def _ternary(expression):
    """Rewrite 'a ? b : c ? d : e' as a Python conditional expression."""
    condition, rest = expression.split("?", 1)
    first, rest = rest.split(":", 1)
    if "?" in rest:
        return f"({first.strip()}) if ({condition.strip()}) else ({_ternary(rest)})"
    return f"({first.strip()}) if ({condition.strip()}) else ({rest.strip()})"
