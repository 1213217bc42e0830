# Wiring between the blocks
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from draw import read_subckts, unit_value  # noqa: E402

SCHEMATIC = ROOT / "ip" / "modulator.spice"
EXTRACTED = ROOT / "build" / "extracted"
SUPPLIES = ("VDD", "VSS")
OUTPUTS = ("y1p", "y1n", "y2p", "y2n")


def capacitances(path):
    """Capacitors of an extracted netlist, summed by pair of nets, in fF."""
    if not path.exists():
        raise SystemExit(f"error: there is no file {path}; run signoff extract first")
    pairs = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C") or len(words) < 4:
            continue
        key = tuple(sorted(words[1:3]))
        pairs[key] = pairs.get(key, 0.0) + unit_value(words[3]) * 1e15
    if not pairs:
        raise SystemExit(f"error: {path} holds no capacitors")
    return pairs


def leaf_wiring(instances):
    """Every leaf's own extracted capacitance, named as in the flat extraction of the top."""
    total = {}
    for instance, (model, nets) in instances.items():
        prefix = instance.lower() + "_"
        for (first, second), value in capacitances(EXTRACTED / f"{model}.spice").items():
            key = tuple(sorted(nets.get(name, prefix + name) for name in (first, second)))
            total[key] = total.get(key, 0.0) + value
    return total


def top_instances():
    subckts = read_subckts(SCHEMATIC)
    instances = {}
    for words in subckts["modulator"][2]:
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1]
        if model in subckts:
            instances[words[0]] = (model, dict(zip(subckts[model][0], positional[:-1])))
    return instances


def top_nets():
    """Every net that the top's own schematic names."""
    ports, _, lines = read_subckts(SCHEMATIC)["modulator"]
    nets = set(ports)
    for words in lines:
        nets.update(word for word in words[1:-1] if "=" not in word)
    return nets


def between_blocks(flat, leaves, threshold, nets, output_threshold):
    """Capacitance that the flat extraction adds between the top's own nets, largest first, with a lower threshold
    for the integrator outputs."""
    rows = []
    for key, value in flat.items():
        if not all(name in nets for name in key) or set(key) == set(SUPPLIES):
            continue
        added = value - leaves.get(key, 0.0)
        if added >= (output_threshold if set(key) & set(OUTPUTS) else threshold):
            rows.append((added, key))
    return sorted(rows, reverse=True)


def main():
    parser = argparse.ArgumentParser(description="List the wiring capacitance between the blocks of the drawn top.")
    parser.add_argument("--threshold", type=float, default=1.0, help="smallest capacitance listed, in fF")
    parser.add_argument("--output-threshold", type=float, default=0.2,
                        help="smallest capacitance listed on an integrator output, in fF")
    parser.add_argument("--spice", action="store_true", help="print each pair as a cparasitic instance")
    arguments = parser.parse_args()
    print(f"* reading {EXTRACTED / 'modulator.spice'} and the leaves' extractions", flush=True)
    rows = between_blocks(capacitances(EXTRACTED / "modulator.spice"), leaf_wiring(top_instances()), arguments.threshold,
                          top_nets(), arguments.output_threshold)
    for added, (first, second) in rows:
        if arguments.spice:
            name = f"XW{first}{second}".upper().replace("_", "")
            print(f"{name} {first} {second} cparasitic c={added:.1f}f")
        else:
            print(f"{first:>16s} {second:<16s} {added:8.2f} fF")
    print(f"* {len(rows)} pairs at or above {arguments.threshold:g} fF, {arguments.output_threshold:g} fF on an integrator output",
          flush=True)


if __name__ == "__main__":
    main()
