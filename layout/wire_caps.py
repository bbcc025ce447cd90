# ---------------------------------------------------------------------------
# wire_caps.py   Wire capacitance of the p and n nets of gm_cell
# ---------------------------------------------------------------------------
# Usage: wire_caps.py [EXTRACTED.spice]
import re
import sys

EXTRACTED = "build/extracted/gm_cell.spice"
PAIRS     = (("outp", "outn"), ("s2", "s1"), ("xp", "xn"), ("yp", "yn"))
GROUND    = ("vss", "0")
SUPPLY    = "vdd"
SUFFIX    = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
NUMBER    = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpn])?f?", re.IGNORECASE)


class CapError(ValueError):
    pass


def farads(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise CapError(f"{text!r} is not a capacitance")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def read(lines):
    """Capacitors of the first subcircuit as {(a, b): farads}, a and b sorted."""
    caps, inside, ended = {}, False, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise CapError(f"line {number}: subcircuit inside a subcircuit")
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise CapError(f"line {number}: .ends without .subckt")
            ended = True
            break
        elif inside and keyword[0] == "c":
            if len(words) < 4:
                raise CapError(f"line {number}: capacitor without two nets and a value")
            a, b = sorted(word.lower() for word in words[1:3])
            caps[(a, b)] = caps.get((a, b), 0.0) + farads(words[3])
    if not ended:
        raise CapError("no complete .subckt")
    if not caps:
        raise CapError("no capacitor in the subcircuit")
    return caps


def figures(caps, net):
    """(total, to ground, to vdd) of one net in farads."""
    total = ground = supply = 0.0
    for (a, b), value in caps.items():
        if net not in (a, b) or a == b:
            continue
        other = b if a == net else a
        total += value
        if other in GROUND:
            ground += value
        elif other == SUPPLY:
            supply += value
    return total, ground, supply


def table(caps, pairs=PAIRS):
    nets = {name for key in caps for name in key}
    rows = [f"{'net':<6}{'total fF':>10}{'vss fF':>10}{'vdd fF':>10}"]
    for pair in pairs:
        for net in pair:
            if net not in nets:
                raise CapError(f"net {net} has no capacitor")
            total, ground, supply = figures(caps, net)
            rows.append(f"{net:<6}{total * 1e15:>10.2f}{ground * 1e15:>10.2f}{supply * 1e15:>10.2f}")
        first, second = (figures(caps, net) for net in pair)
        spread = [100.0 * (p - n) / max(abs(n), 1e-30) for p, n in zip(first, second)]
        rows.append(f"{'diff %':<6}" + "".join(f"{value:>10.1f}" for value in spread))
    return "\n".join(rows)


def main(argv):
    path = argv[1] if len(argv) > 1 else EXTRACTED
    try:
        with open(path) as handle:
            caps = read(handle.read().splitlines())
        print(table(caps))
    except (OSError, CapError) as error:
        sys.exit(f"wire_caps.py: {path}: {error}")


if __name__ == "__main__":
    main(sys.argv)
