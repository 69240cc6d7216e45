#!/usr/bin/env python3
"""Merges the parallel transistors of a flat Magic extraction into multiplied devices.

usage: merge_parallel.py EXTRACTED MERGED

Devices with the same model, gate, bulk, width and length between the same two nets become one device with
m = mult = their count and their mean junction areas and perimeters, so the kit still draws the mismatch of
the whole group. Every capacitor and every other line is kept as it is.
"""
import sys
from pathlib import Path

JUNCTION = ("ad", "pd", "as", "ps")
SCALE = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def number(text):
    if text[-1].lower() in SCALE:
        return float(text[:-1]) * SCALE[text[-1].lower()]
    return float(text)


def statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(line):
    words = line.split()
    nets, model = words[1:5], words[5]
    values = dict(word.split("=", 1) for word in words[6:])
    return words[0], nets, model, values


def merge(text):
    groups, order, kept = {}, [], []
    for line in statements(text):
        if not line.startswith("X") or "fet_" not in line:
            kept.append((None, line))
            continue
        name, (drain, gate, source, bulk), model, values = parse(line)
        if set(values) - set(JUNCTION) - {"w", "l"}:
            raise ValueError(f"{name} carries parameters this merge does not know: {line}")
        flipped = source < drain
        ends = (source, drain) if flipped else (drain, source)
        key = (model, ends, gate, bulk, values["w"], values["l"])
        if key not in groups:
            groups[key] = (name, [])
            kept.append((key, None))
        junction = [number(values[field]) for field in JUNCTION]
        if flipped:
            junction = junction[2:] + junction[:2]
        groups[key][1].append(junction)

    out = []
    for key, line in kept:
        if key is None:
            out.append(line)
            continue
        model, (drain, source), gate, bulk, width, length = key
        name, members = groups[key]
        count = len(members)
        means = [sum(member[index] for member in members) / count for index in range(4)]
        junction = " ".join(f"{field}={value:.6g}" for field, value in zip(JUNCTION, means))
        multiplier = f" m={count} mult={count}" if count > 1 else ""
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} {junction} w={width} l={length}{multiplier}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    source, target = (Path(argument) for argument in sys.argv[1:])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merge(source.read_text()))


if __name__ == "__main__":
    main()
