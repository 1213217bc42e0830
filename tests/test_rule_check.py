"""Latch-up and wide-metal rule check"""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "scripts", "rule_check.py")
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

from rule_cases import CASES, write_all  # noqa: E402

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]
LATCHUP = ["LU.b"]
SPACING = RULES[1:]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    write_all(str(folder))
    return folder


def run_check(*arguments):
    """Run the rule check and return its exit code and report."""
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=300)
    print(result.stdout)
    return result.returncode, result.stdout + result.stderr


def counts(report):
    """Read each rule's violation count from the summary lines."""
    return {match.group(1): int(match.group(2))
            for match in re.finditer(r"^(\S+): (\d+) violations", report, re.MULTILINE)}


@pytest.mark.parametrize("name", sorted(CASES))
def test_case(cases, name):
    _build, rules, code, expected, text = CASES[name]
    print(f"case {name}: rules {rules}, expecting exit {code}")
    returncode, report = run_check(str(cases / f"{name}.gds"), "--rules", rules)
    assert returncode == code
    assert text in report

    # Every measured rule has its summary, and only the named rules count violations
    if code != 2:
        measured = {"latchup": LATCHUP, "spacing": SPACING, "all": RULES}[rules]
        found = counts(report)
        assert sorted(found) == sorted(measured)
        for rule in measured:
            assert found[rule] == expected.get(rule, 0), rule
        violations = len(re.findall(r"^\S+ violation: ", report, re.MULTILINE))
        assert violations == sum(expected.values())


def test_missing_file(tmp_path):
    returncode, report = run_check(str(tmp_path / "absent.gds"))
    assert returncode == 2
    assert "cannot read" in report


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream\n" * 20)
    returncode, report = run_check(str(path))
    assert returncode == 2
    assert "Rule check passed" not in report


def test_named_cell(cases):
    returncode, report = run_check(str(cases / "two_top_cells.gds"), "--cell", "first", "--rules", "spacing")
    assert returncode == 0
    assert "Checking cell first" in report


def test_absent_cell(cases):
    returncode, report = run_check(str(cases / "clean_block.gds"), "--cell", "nothing")
    assert returncode == 2
    assert "no cell named nothing" in report


def test_truncated_file(cases, tmp_path):
    whole = (cases / "clean_block.gds").read_bytes()
    for name, data in (("cut.gds", whole[:len(whole) * 2 // 3]), ("no_end.gds", whole[:-4])):
        path = tmp_path / name
        path.write_bytes(data)
        returncode, report = run_check(str(path))
        assert returncode == 2, name
        assert "cannot read" in report
