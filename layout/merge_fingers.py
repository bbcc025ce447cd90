# ---------------------------------------------------------------------------
# merge_fingers.py   Extracted netlist with the fingers of each device merged
# ---------------------------------------------------------------------------
# Magic extracts every finger of a multi-finger MOS as a device of its own,
# so gm_cell comes out with 74 devices where the schematic has 25. Loading
# the MOS models is most of a macro transient's time (design notes 4.1), so
# the netlist that the macro configuration simulates has the fingers that
# share gate, bulk, the pair of source/drain nets, W and L merged back into
# one device with ng fingers, the total width and the summed junction areas
# and perimeters. Dummies with all four terminals on one net are left out.
# Every wire capacitor and every other line is kept as Magic wrote it.
#
# The kit's hv MOS takes w as the total width and ng as the finger count,
# and uses the given as/ad/ps/pd as they are. Its threshold and mobility
# mismatch scale with one over the root of the whole area, so a merged
# device draws them as its fingers did together. Its width and length
# errors are absolute, 3 nm per device instead. A merged device of n
# fingers therefore draws a length error sqrt(n) times and a relative
# width error 1/sqrt(n) times that of its fingers drawn one by one
# (make merge-stats compares the two netlists' spread of G).
#
# Usage: merge_fingers.py EXTRACTED.spice MERGED.spice
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MergeError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def parse_device(line):
    """(name, d, g, s, b, model, params) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1].upper() == "X" or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        key, sep, field = word.partition("=")
        if not sep:
            raise MergeError(f"{words[0]}: {word!r} is not key=value")
        if key.lower() in params:
            raise MergeError(f"{words[0]}: {key} given twice")
        params[key.lower()] = field
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise MergeError(f"{words[0]}: no {key}")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def merge(lines):
    """The lines with each set of parallel fingers as one device."""
    out, groups = [], {}
    for line in lines:
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        name, d, g, s, b, model, params = device
        if d == g == s == b:
            continue
        if int(params.get("m", "1")) != 1:
            raise MergeError(f"{name}: m = {params['m']} is not merged")
        key = (model, g, b, frozenset((d, s)), value(params["w"]), value(params["l"]))
        group = groups.get(key)
        if group is None:
            group = groups[key] = {"name": name, "d": d, "s": s, "fingers": 0, "w": 0.0,
                                   "l": params["l"], **{k: 0.0 for k in JUNCTION}}
            out.append(key)
        # A finger drawn the other way round gives its drain side to the source.
        flip = d != group["d"]
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if flip else {k: k for k in JUNCTION}
        for k in JUNCTION:
            group[k] += value(params[swap[k]])
        group["fingers"] += int(params.get("ng", "1"))
        group["w"] += value(params["w"])
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        model, g, b = item[0], item[1], item[2]
        text.append(f"{group['name']} {group['d']} {g} {group['s']} {b} {model} "
                    + " ".join(f"{k}={group[k]:.6g}" for k in JUNCTION)
                    + f" w={group['w']:.6g} l={group['l']} ng={group['fingers']} pre_layout=0")
    return text


def count(lines):
    return sum(1 for line in lines if parse_device(line) is not None)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        if count(lines) == 0:
            raise MergeError(f"{argv[1]}: no MOS device")
        merged = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("* Generated by layout/merge_fingers.py from " + argv[1] + "\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers.py: {argv[1]}: {count(lines)} devices, {count(merged)} after merging")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
