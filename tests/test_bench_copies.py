"""Bench copies of the integrators"""

import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BENCHES = ["benches/noise.sp", "benches/stability.sp"]
BLOCKS = {"1": "ip/integrator1.spice", "2": "ip/integrator2.spice"}

# Match a copied instance such as XCSP1_1s, whose digit names the integrator
COPY = re.compile(r"^(X[A-Z0-9]+)_([12])[a-z]?$")


def instances(text):
    """Return each instance line as name, node count, model and parameters."""
    lines, found = [], {}
    # Join continuation lines
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        line = line.split(";")[0].strip()
        if not line or line[0] not in "xX":
            continue
        tokens = line.split()
        positional = [t for t in tokens[1:] if "=" not in t]
        parameters = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
        found[tokens[0]] = (len(positional) - 1, positional[-1].lower(), parameters)
    return found


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def differences(bench_text, blocks):
    """List every copied instance whose kind or size differs from its block."""
    found = []
    copies = 0
    for name, copy in instances(bench_text).items():
        match = COPY.match(name)
        if not match:
            continue
        copies += 1
        original = blocks[match.group(2)].get(match.group(1))
        if original is None:
            found.append(f"{name}: no {match.group(1)} in integrator{match.group(2)}")
        elif copy != original:
            found.append(f"{name}: {copy} differs from {original}")
    if copies == 0:
        found.append("no copied instances found")
    return found


@pytest.fixture(scope="module")
def blocks():
    return {digit: instances(read(path)) for digit, path in BLOCKS.items()}


@pytest.mark.parametrize("bench", BENCHES)
def test_copies_match_blocks(bench, blocks):
    print(f"comparing the copies in {bench} with the integrators")
    assert differences(read(bench), blocks) == []


def test_size_change_caught(blocks):
    # Shorten one copied FIA1 device
    text = read("benches/stability.sp")
    changed = re.sub(r"^(XFIANP_1 .*) l=8u", r"\1 l=0.13u", text, count=1, flags=re.M)
    assert changed != text
    assert any(line.startswith("XFIANP_1:") for line in differences(changed, blocks))


def test_kind_change_caught(blocks):
    # Swap one copied capacitor for a wire load
    text = read("benches/noise.sp")
    changed = re.sub(r"^XCCP_1i cm2p 0 cap_cmim w=12.9u l=12.9u", "XCCP_1i cm2p 0 cparasitic c=250f", text, count=1,
                     flags=re.M)
    assert changed != text
    assert any(line.startswith("XCCP_1i:") for line in differences(changed, blocks))


def test_unknown_copy_caught(blocks):
    # Add a copy with no original
    assert differences("XEXTRA_1 a b cparasitic c=1f\n", blocks) == ["XEXTRA_1: no XEXTRA in integrator1"]
