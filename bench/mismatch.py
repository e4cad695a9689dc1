#!/usr/bin/env python3
"""Local mismatch for the pumdq cells: a netlist whose devices and resistors draw their own offsets."""
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import blockruns  # noqa: E402

SIGMA_VT_ONE_FIN = 20e-3       # V, one fin of one finger
SIGMA_RESISTOR = 0.01          # of the value, against a like resistor
SEEDS = range(1, 17)

# ngspice keeps the first `.option seed` it meets and warns about the others, so a deck must
# include the mismatched netlist ahead of a corner header that sets its own seed. Decks echo
# the seed in use and check_seed() compares it with the netlist's.
SEED_ECHO = 'echo "mismatch_seed $rndseed"'
SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.I)
SIZE = re.compile(r"\b(nfin|nf|m)\s*=\s*(\{[^}]*\}|\S+)", re.I)


class MismatchError(RuntimeError):
    pass


def joined_lines(text):
    """Lines with SPICE continuations ('+') folded into the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_comment(line):
    body, mark, comment = line.partition(" $ ")
    return body.rstrip(), (mark + comment) if mark else ""


def bare(value):
    """A size as a numparam term: '{8*legs}' -> '(8*legs)', '4' -> '(4)'."""
    value = value.strip()
    if value.startswith("{") and value.endswith("}"):
        value = value[1:-1]
    return f"({value})"


def device_line(line):
    body, comment = split_comment(line)
    if re.search(r"\bdelvtrand\s*=", body, re.I):
        raise MismatchError(f"a device already sets delvtrand: {line.strip()}")
    sizes = {name.lower(): bare(value) for name, value in SIZE.findall(body)}
    count = "*".join(sizes.get(name, "(1)") for name in ("nfin", "nf", "m"))
    draw = f"delvtrand={{agauss(0,1,1)*{SIGMA_VT_ONE_FIN:g}/sqrt({count})}}"
    return f"{body} {draw}{comment}"


def resistor_line(line):
    body, comment = split_comment(line)
    words = body.split()
    if len(words) != 4:
        raise MismatchError(f"a resistor line is not 'name node node value': {line.strip()}")
    value = words[3]
    if value.lower().startswith(("r=", "resistance=")):
        raise MismatchError(f"a resistor gives its value by name: {line.strip()}")
    draw = f"{{{bare(value)}*(1+{SIGMA_RESISTOR:g}*agauss(0,1,1))}}"
    return " ".join(words[:3] + [draw]) + comment


def with_mismatch(text):
    """Cell text with every device's delvtrand and every resistor's value drawn."""
    out = []
    devices = resistors = 0
    for line in joined_lines(text):
        start = line.lstrip()[:1].lower()
        if start == "n":
            out.append(device_line(line))
            devices += 1
        elif start == "r":
            out.append(resistor_line(line))
            resistors += 1
        elif SEED_LINE.match(line.strip()):
            raise MismatchError("the netlist already sets a seed")
        else:
            out.append(line)
    return out, devices, resistors


def netlist_with_mismatch(netlist_path, seed, out_path):
    """Write the cells of netlist_path (or cells/*.sp for the leaves when None) to out_path with
    a fresh draw for every device and resistor of every instance, seeded by seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise MismatchError(f"the seed must be a whole number from 1, not {seed!r}")
    if netlist_path is None:
        paths = [ROOT / "cells" / f"{leaf}.sp" for leaf in blockruns.LEAVES]
    else:
        paths = [pathlib.Path(netlist_path)]
    texts = []
    for path in paths:
        if not path.is_file():
            raise MismatchError(f"no such netlist {path}")
        texts.append(path.read_text())
    lines, devices, resistors = with_mismatch("\n".join(texts))
    if devices == 0:
        raise MismatchError(f"no devices in {', '.join(str(path) for path in paths)}")
    head = [f"* pumdq cells with local mismatch, seed {seed}: delvtrand sigma {SIGMA_VT_ONE_FIN * 1e3:g} mV "
            f"over sqrt(nfin nf m), resistors {SIGMA_RESISTOR:.0%} sigma",
            f"* {devices} devices and {resistors} resistors, one draw each for every instance",
            f".option seed={seed}"]
    out_path = pathlib.Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(head + lines) + "\n")
    return out_path


def netlist_seed(netlist_path):
    """The seed a mismatched netlist sets, or None for a netlist without mismatch."""
    if netlist_path is None:
        return None
    for line in pathlib.Path(netlist_path).read_text().splitlines()[:10]:
        match = SEED_LINE.match(line.strip())
        if match:
            return int(match.group(1))
    return None


def ordered_includes(includes, netlist_path):
    """includes with a mismatched netlist moved to the front, so that its seed comes first."""
    if netlist_seed(netlist_path) is None:
        return list(includes)
    netlist = pathlib.Path(netlist_path).resolve()
    rest = [path for path in includes if pathlib.Path(path).resolve() != netlist]
    return [netlist, *rest]


def check_seed(log_text, seed):
    """The run's log must echo exactly the netlist's seed once (SEED_ECHO in its control block)."""
    found = re.findall(r"^mismatch_seed\s+(\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise MismatchError(f"the run printed its seed {len(found)} times, not once")
    if found[0] != str(seed):
        raise MismatchError(f"the run used seed {found[0]}, not the netlist's {seed}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", help="cells to draw (default the leaves in cells/)")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        print(netlist_with_mismatch(args.netlist, args.seed, args.out))
    except (MismatchError, OSError) as error:
        sys.exit(f"mismatch: {error}")


if __name__ == "__main__":
    main()
