"""Schematic symbol of the modulator"""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SYMBOL = os.path.join(ROOT, "ip", "modulator.sym")
SUBCIRCUIT = os.path.join(ROOT, "ip", "modulator.spice")
CASE = os.path.join(ROOT, "tests", "cases", "modulator_macro.sch")


def symbol_pins(text):
    """Pin names of a symbol, in the order that xschem gives its pin list."""
    return re.findall(r"^B 5 .*\{name=(\S+) dir=", text, flags=re.M)


def subcircuit_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no subcircuit {name}")


def instance_nets(netlist, name):
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] == name:
            return words[1:-1], words[-1]
    raise AssertionError(f"no instance {name} in the netlist")


def read(path):
    with open(path) as handle:
        return handle.read()


def test_symbol_pins_follow_the_subcircuit():
    print("comparing the symbol's pins with the subcircuit's ports")
    assert symbol_pins(read(SYMBOL)) == subcircuit_ports(read(SUBCIRCUIT), "modulator")


def test_swapped_pins_are_caught():
    # Swap two pins of the symbol
    text = read(SYMBOL).replace("{name=INP dir=in}", "{name=SWAP dir=in}").replace("{name=INN dir=in}", "{name=INP dir=in}")
    text = text.replace("{name=SWAP dir=in}", "{name=INN dir=in}")
    assert symbol_pins(text) != subcircuit_ports(read(SUBCIRCUIT), "modulator")


def test_missing_subcircuit_fails():
    with pytest.raises(AssertionError):
        subcircuit_ports("* empty\n", "modulator")


def test_batch_netlist_places_the_macro(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")

    # Give xschem a home of its own, because it can exit without a netlist where HOME has no .xschem folder
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    output = tmp_path / "netlist"
    output.mkdir()
    environment = dict(os.environ, HOME=str(home))
    print("netlisting the macro's test schematic in batch mode")
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl",
                           f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{os.path.join(ROOT, 'ip')}",
                           "--netlist_path", str(output), CASE],
                          env=environment, capture_output=True, text=True, timeout=120)

    # Accept xschem's usual exit code of 10 in batch mode, but only with a netlist written
    assert done.returncode in (0, 10), done.stdout + done.stderr
    netlist = read(output / "modulator_macro.spice")
    nets, model = instance_nets(netlist, "xmodulator")
    assert model == "modulator"
    assert nets == subcircuit_ports(read(SUBCIRCUIT), "modulator")
    assert f".include {SUBCIRCUIT}" in netlist
