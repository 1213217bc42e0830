"""Bench copy of the modulator's top level"""

from test_bench_copies import read

WIRED = "benches/modulator_wired.spice"
SOURCE = "ip/modulator.spice"


def instances(text):
    """Each instance line of the first subcircuit as name, nets, model and parameters."""
    found = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0][0] not in "xX":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = tuple(sorted(word.lower() for word in words[1:] if "=" in word))
        found[words[0]] = (tuple(positional[:-1]), positional[-1].lower(), parameters)
    return found


def differences(copy_text, source_text):
    """List every instance of the top that the copy drops, adds or changes, leaving out the copy's wiring loads."""
    copy = {name: value for name, value in instances(copy_text).items() if value[1] != "cparasitic"}
    source = instances(source_text)
    found = [f"{name}: missing from the copy" for name in sorted(set(source) - set(copy))]
    found += [f"{name}: not in the top" for name in sorted(set(copy) - set(source))]
    found += [f"{name}: {copy[name]} differs from {source[name]}" for name in sorted(set(copy) & set(source))
              if copy[name] != source[name]]
    if not source:
        found.append("no instances in the top")
    return found


def test_copy_holds_the_top_and_only_wiring():
    print(f"comparing {WIRED} with {SOURCE}")
    assert differences(read(WIRED), read(SOURCE)) == []


def test_top_holds_no_estimated_load():
    assert all(value[1] != "cparasitic" for value in instances(read(SOURCE)).values())


def test_changed_instance_is_caught():
    # Swap the comparator's inputs in the copy
    text = read(WIRED).replace("XCOMPARATOR y2p y2n", "XCOMPARATOR y2n y2p")
    assert text != read(WIRED)
    assert differences(text, read(SOURCE)) != []


def test_dropped_instance_is_caught():
    text = "\n".join(line for line in read(WIRED).splitlines() if not line.startswith("XBITP"))
    assert any("XBITP" in line for line in differences(text, read(SOURCE)))


def test_empty_top_fails():
    assert differences(read(WIRED), "* empty\n") != []
