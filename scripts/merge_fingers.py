"""Parallel fingers of an extracted netlist as one device"""

import re
import sys
from collections import Counter, OrderedDict
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    found = NUMBER.match(text.strip())
    if not found:
        raise MergeError(f"not a number: {text!r}")
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def parse_device(line):
    """Name, pins, model and parameters of a four-pin MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or not MOS.match(words[5]):
        return None
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"parameter without a value in: {line.strip()}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"MOS line without {key}: {line.strip()}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise MergeError(f"MOS line already has fingers or a multiplier: {line.strip()}")
    return words[0], words[1:5], words[5], params


def identity(model, gate, bulk, ends, length):
    """What names a device across views: its model, nets and length in nm."""
    return model, gate, bulk, tuple(sorted(ends)), round(value(length) * 1e9)


def schematic_names(lines):
    """{identity: (name, drain)} of the schematic's MOS devices that no other schematic device shares."""
    names, count = {}, Counter()
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or not MOS.match(words[5]):
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "l" not in params:
            raise MergeError(f"schematic MOS line without l: {line.strip()}")
        drain, gate, source, bulk = words[1:5]
        key = identity(words[5], gate, bulk, (drain, source), params["l"])
        count[key] += 1
        names[key] = (words[0], drain)
    return {key: named for key, named in names.items() if count[key] == 1}


def merge(lines, names=None):
    """Lines with every set of fingers that share model, gate, bulk, both channel ends and every parameter
    but width and junctions replaced by one device with ng fingers. Other lines are kept in place. A merged
    device takes the name and the drain of the one schematic device in names with its nets and length, so
    that probes of the schematic's devices reach it."""
    groups = OrderedDict()
    out = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        ends = tuple(sorted((drain, source)))
        rest = tuple((key, text) for key, text in params.items() if key not in SUMMED)
        key = (model, gate, bulk, ends, rest)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "w": 0.0, "area": dict.fromkeys(ends, 0.0),
                           "perimeter": dict.fromkeys(ends, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        group["w"] += value(params["w"])
        for pin, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][pin] += value(params.get(area, "0"))
            group["perimeter"][pin] += value(params.get(perimeter, "0"))

    names = names or {}
    identities = {key: identity(key[0], key[1], key[2], key[3], dict(key[4])["l"]) for key in groups}
    shared = Counter(identities.values())
    taken = {group["name"].upper() for group in groups.values()}
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, (first, second), rest = item
        group = groups[item]
        name, drain = names.get(identities[item], (None, None)) if shared[identities[item]] == 1 else (None, None)
        if not name or name.upper() in taken:
            name = group["name"]
        elif drain == second:
            first, second = second, first
        words = [name, first, gate, second, bulk, model, f"w={group['w']:.6g}"]
        words += [f"{key}={text}" for key, text in rest if key != "ng"]
        words += [f"ng={group['count']}",
                  f"ad={group['area'][first]:.6g}", f"as={group['area'][second]:.6g}",
                  f"pd={group['perimeter'][first]:.6g}", f"ps={group['perimeter'][second]:.6g}"]
        merged.append(" ".join(words))
    fingers = sum(group["count"] for group in groups.values())
    return merged, fingers, len(groups)


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice [SCHEMATIC.spice]")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    schematic = Path(sys.argv[3]) if len(sys.argv) == 4 else None
    for path in (source, schematic):
        if path and not path.is_file():
            raise SystemExit(f"error: {path} not found")
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"error: {source} holds no subcircuit")
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"error: {source} has continuation lines, which this script does not read")
    try:
        names = schematic_names(schematic.read_text().splitlines()) if schematic else {}
        merged, fingers, devices = merge(lines, names)
    except MergeError as error:
        raise SystemExit(f"error: {error}")
    if not fingers:
        raise SystemExit(f"error: {source} holds no MOS device")
    if schematic and not names:
        raise SystemExit(f"error: {schematic} holds no MOS device")
    named = sum(line.split()[0] in {name for name, _ in names.values()} for line in merged if line.strip())
    print(f"merge_fingers: {fingers} fingers in {source.name} merged into {devices} devices, "
          f"{named} of them named as in {schematic.name if schematic else 'no schematic'}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("* merged from Magic's extraction by scripts/merge_fingers.py\n"
                      + "\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
