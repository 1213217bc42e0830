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

    # Cover the fall of p1 at 2.5 to 4.6 ns after the fall of CLK, and its rise at 5.6 to 10.8 ns after the rise
    for edge, first, last in ((solver_steps.FALL_NS, 2.5, 4.6), (solver_steps.RISE_NS, 5.6, 10.8)):
        inside = [time for time in times if edge + first - 1.2 <= time <= edge + last + 1.2]
        assert inside[0] <= edge + first - 0.95 and inside[-1] >= edge + last + 0.95
        assert max(b - a for a, b in zip(inside, inside[1:])) <= solver_steps.SPACING_NS + 1e-3
