#!/usr/bin/env python3
# ============================================================================
# netrules.py  Netlist rules of the block subcircuits
# ============================================================================

import re
import sys
from pathlib import Path

SUPPLIES = {"0", "vss", "vdd"}
GATE_LENGTH = 20e-9
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$")

# Junction geometry per fin, from the ASAP7 design rule manual, sections 3.3
# to 3.5: 27 nm fin pitch, 54 nm gate pitch and a 20 nm gate, so 34 nm of
# diffusion between gates. An end diffusion keeps its whole area and three
# edges. A diffusion shared with the next gate gives each side half the area
# and one 34 nm edge.
FIN_PITCH      = 27e-9
DIFFUSION      = 34e-9
END_JUNCTION   = (FIN_PITCH * DIFFUSION, FIN_PITCH + 2 * DIFFUSION)
SHARED_JUNCTION = (FIN_PITCH * DIFFUSION / 2, DIFFUSION)
JUNCTION_TOLERANCE = 2e-3


def spice_number(text):
    """Value of a plain SPICE number such as 20n or 2e-8, else None."""
    match = NUMBER.match(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def length_breach(words):
    """Why a device line breaks the one-gate-length rule, or None."""
    lengths = [word.split("=", 1)[1] for word in words[5:] if word.lower().startswith("l=")]
    if not lengths:
        return "has no l="
    value = spice_number(lengths[0])
    if value is None or abs(value - GATE_LENGTH) > 1e-6 * GATE_LENGTH:
        return f"has l={lengths[0]}, not the kit's one gate length 20n"
    return None


def junction_breach(words):
    """Why a device line lacks junction areas that fit its fins, or None."""
    values = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
    fins = spice_number(values.get("nfin", ""))
    if fins is None or fins < 1:
        return "has no whole nfin"
    missing = [key for key in ("asej", "adej", "psej", "pdej") if key not in values]
    if missing:
        return f"has no {', '.join(missing)}"
    for side in "sd":
        area, perimeter = (spice_number(values[f"a{side}ej"]), spice_number(values[f"p{side}ej"]))
        if area is None or perimeter is None:
            return f"has a{side}ej or p{side}ej that is not a plain number"
        fits = [abs(area / (fins * unit_area) - 1) < JUNCTION_TOLERANCE
                and abs(perimeter / (fins * unit_perimeter) - 1) < JUNCTION_TOLERANCE
                for unit_area, unit_perimeter in (END_JUNCTION, SHARED_JUNCTION)]
        if not any(fits):
            return (f"has a{side}ej={values[f'a{side}ej']} p{side}ej={values[f'p{side}ej']}, "
                    f"neither an end nor a shared diffusion of {fins:g} fins")
    return None


def deck_breaches(text, name="deck"):
    """Junction breaches of every device line of a deck, inside subcircuits or
    not. The first line is the deck's title."""
    found = []
    for line in logical_lines(text.split("\n", 1)[1] if "\n" in text else ""):
        words = line.split()
        if words[0][0].lower() == "n" and len(words) > 5:
            reason = junction_breach(words)
            if reason:
                found.append(f"{name}: {words[0]} {reason}")
    return found


def logical_lines(text):
    """Lines with comments cut and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line for line in lines if line.strip() and not line.lstrip().startswith("*")]


def breaches(text, name="netlist"):
    found = []
    subcircuit = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            subcircuit = words[1]
            ports = {word for word in words[2:] if "=" not in word}
            nets, capped = set(), set()
            continue
        if keyword.startswith(".ends"):
            if subcircuit is None:
                found.append(f"{name}: .ends without .subckt")
                continue
            for net in sorted(nets - ports - SUPPLIES - capped):
                found.append(f"{name}: {subcircuit}: net {net} has no cwire capacitor")
            subcircuit = None
            continue
        if subcircuit is None or keyword.startswith("."):
            continue

        kind = keyword[0]
        value = " ".join(words[3:])
        if kind == "n":
            nets.update(words[1:5])
            for reason in (length_breach(words), junction_breach(words)):
                if reason:
                    found.append(f"{name}: {subcircuit}: {words[0]} {reason}")
        elif kind == "x":
            nets.update(word for word in words[1:-1] if "=" not in word)
            if any(word.lower().startswith("m=") for word in words):
                found.append(f"{name}: {subcircuit}: {words[0]} carries m=")
        elif kind == "c":
            nets.update(words[1:3])
            if "cwire" in value:
                capped.update(words[1:3])
            elif "cscale" not in value:
                found.append(f"{name}: {subcircuit}: {words[0]} does not scale with cscale")
        elif kind == "r":
            nets.update(words[1:3])
            if "rscale" not in value:
                found.append(f"{name}: {subcircuit}: {words[0]} does not scale with rscale")
        else:
            found.append(f"{name}: {subcircuit}: {words[0]} is neither a device, R, C nor a subcircuit")
    if subcircuit is not None:
        found.append(f"{name}: {subcircuit} has no .ends")
    return found


def main(paths):
    if not paths:
        raise SystemExit("usage: netrules.py FILE ...")
    found = []
    for path in paths:
        found += breaches(Path(path).read_text(), Path(path).name)
    for line in found:
        print(line)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
