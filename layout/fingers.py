#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fingers.py  merge parallel MOS fingers of an extracted netlist
# ------------------------------------------------------------------------------
"""Magic extracts each finger of a kit MOS as a device of its own, which about
doubles the device count of the OTA and the CPU time of every bench that
simulates it. Fingers that share gate, bulk, width, length and both diffusion
nets become one instance with m copies, each with the mean junction area and
perimeter. The kit's model multiplies the device by m and scales its threshold
mismatch with the total area, as separate fingers would. Capacitors, resistors
and every other line pass through unchanged."""

import argparse
import pathlib
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def parse_device(line):
    words = line.split()
    if len(words) < 6 or words[5] not in MOS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unparsed parameter '{word}' in: {line}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in params]
    if missing:
        raise NetlistError(f"device without {', '.join(missing)}: {line}")
    if value(params.get("ng", "1")) != 1 or "m" in params:
        raise NetlistError(f"device already has fingers or copies: {line}")
    numbers = {key: value(params[key]) for key in SUMMED + ("w", "l")}
    if numbers["w"] <= 0 or numbers["l"] <= 0:
        raise NetlistError(f"device with a non-positive size: {line}")
    return {"name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
            "bulk": words[4], "model": words[5], "numbers": numbers,
            "copies": 1,
            "extra": {k: v for k, v in params.items() if k not in SUMMED + ("w", "l", "ng")}}


def merge(text):
    """The netlist with parallel fingers merged, and (devices in, instances out)."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the extracted netlist")
    merged, slots, out = {}, {}, []
    count = 0
    for line in lines:
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            out.append(line)
            continue
        count += 1
        key = (device["model"], device["gate"], device["bulk"], device["numbers"]["w"], device["numbers"]["l"],
               frozenset((device["drain"], device["source"])),
               tuple(sorted(device["extra"].items())))
        if key not in merged:
            merged[key] = device
            slots[key] = len(out)
            out.append(None)
            continue
        total = merged[key]
        numbers = dict(device["numbers"])
        if device["drain"] != total["drain"]:
            numbers["ad"], numbers["as"] = numbers["as"], numbers["ad"]
            numbers["pd"], numbers["ps"] = numbers["ps"], numbers["pd"]
        for name in SUMMED:
            total["numbers"][name] += numbers[name]
        total["copies"] += 1
    if count == 0:
        raise NetlistError("no MOS device in the extracted netlist")
    for key, slot in slots.items():
        out[slot] = render(merged[key])
    return "\n".join(out) + "\n", (count, len(slots))


def render(device):
    numbers, copies = device["numbers"], device["copies"]
    fields = [device["name"], device["drain"], device["gate"], device["source"], device["bulk"],
              device["model"], f"w={numbers['w']:.6g}", f"l={numbers['l']:.6g}",
              *(f"{name}={numbers[name] / copies:.6g}" for name in SUMMED), f"m={copies}",
              *(f"{k}={v}" for k, v in sorted(device["extra"].items()))]
    return " ".join(fields)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="netlist from signoff extract")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    path = pathlib.Path(args.netlist)
    if not path.is_file():
        sys.exit(f"fingers: no netlist at {path}")
    try:
        text, (before, after) = merge(path.read_text())
    except NetlistError as error:
        sys.exit(f"fingers: {path}: {error}")
    header = f"* fingers merged by layout/fingers.py from {path.name}: {before} MOS devices to {after}\n"
    pathlib.Path(args.out).write_text(header + text)
    print(f"fingers: {before} MOS devices merged to {after}")


if __name__ == "__main__":
    main()
