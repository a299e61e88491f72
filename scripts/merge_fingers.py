"""Parallel fingers of an extracted netlist as one device"""

import re
import sys
from collections import OrderedDict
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


def merge(lines):
    """Lines with every set of fingers that share model, gate, bulk, both channel ends and every parameter
    but width and junctions replaced by one device with ng fingers. Other lines are kept in place."""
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

    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, (first, second), rest = item
        group = groups[item]
        words = [group["name"], first, gate, second, bulk, model, f"w={group['w']:.6g}"]
        words += [f"{key}={text}" for key, text in rest if key != "ng"]
        words += [f"ng={group['count']}",
                  f"ad={group['area'][first]:.6g}", f"as={group['area'][second]:.6g}",
                  f"pd={group['perimeter'][first]:.6g}", f"ps={group['perimeter'][second]:.6g}"]
        merged.append(" ".join(words))
    fingers = sum(group["count"] for group in groups.values())
    return merged, fingers, len(groups)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        raise SystemExit(f"error: {source} not found")
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"error: {source} holds no subcircuit")
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"error: {source} has continuation lines, which this script does not read")
    try:
        merged, fingers, devices = merge(lines)
    except MergeError as error:
        raise SystemExit(f"error: {source}: {error}")
    if not fingers:
        raise SystemExit(f"error: {source} holds no MOS device")
    print(f"merge_fingers: {fingers} fingers in {source.name} merged into {devices} devices")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("* merged from Magic's extraction by scripts/merge_fingers.py\n"
                      + "\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
