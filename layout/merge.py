"""Merge the parallel fingers of an extracted leaf into one instance with m.

Magic writes every finger as its own MOSFET, so a drawn stage simulates with some 170
devices instead of three. Fingers with the same model, width, length and nets (source
and drain either way round) become one finger instance with m and mult set to their
count and the junction areas shared out evenly. The kit bins and shifts a device by
its own width, and takes its mismatch as 1/sqrt(w * mult), so the instance simulates
as the separate fingers do, where a w=320 nf=64 device would fall into another bin.
Every other line, the parasitic capacitors among them, passes through unchanged.

    merge.py EXTRACTED.spice MERGED.spice
"""

import collections
import pathlib
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_mos(line):
    match = MOS.match(line)
    if not match:
        return None
    name, drain, gate, source, bulk, model, rest = match.groups()
    parameters = dict(PARAMETER.findall(rest))
    leftover = PARAMETER.sub("", rest).strip()
    if leftover or "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"unreadable device line: {line}")
    try:
        values = {key: number(value) for key, value in parameters.items()}
    except ValueError as error:
        raise NetlistError(f"unreadable device line: {line}") from error
    values.setdefault("nf", 1.0)
    for key in AREAS:
        values.setdefault(key, 0.0)
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "values": values}


def group_key(device):
    values = device["values"]
    ends = tuple(sorted((device["drain"], device["source"])))
    return (device["model"], device["gate"], device["bulk"], ends,
            round(values["l"], 4), round(values["w"], 4), values["nf"])


def merge_group(devices):
    first = devices[0]
    count = len(devices)
    total = dict.fromkeys(AREAS, 0.0)
    for device in devices:
        values = device["values"]
        if "m" in values or "mult" in values:
            raise NetlistError(f"{device['name']} already carries a multiplier")
        same_way = device["drain"] == first["drain"]
        total["ad"] += values["ad"] if same_way else values["as"]
        total["as"] += values["as"] if same_way else values["ad"]
        total["pd"] += values["pd"] if same_way else values["ps"]
        total["ps"] += values["ps"] if same_way else values["pd"]
    shared = ("w", "l", "nf") + AREAS
    extra = {key: value for key, value in first["values"].items() if key not in shared}
    if any(device["values"].get(key) != value for device in devices for key, value in extra.items()):
        raise NetlistError(f"fingers of {first['name']} differ in {sorted(extra)}")
    fields = [f"{key}={total[key] / count:.6g}" for key in ("ad", "pd", "as", "ps")]
    fields += [f"w={first['values']['w']:.6g}", f"l={first['values']['l']:.6g}", f"nf={int(first['values']['nf'])}"]
    fields += [f"{key}={value:.6g}" for key, value in sorted(extra.items())]
    fields += [f"m={count}", f"mult={count}"]
    nets = " ".join((first["drain"], first["gate"], first["source"], first["bulk"]))
    return f"{first['name']} {nets} {first['model']} {' '.join(fields)}"


def merge(text):
    lines = join_continuations(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the extracted netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("the extracted netlist has no .ends")

    groups = collections.OrderedDict()
    slots = []
    for line in lines:
        device = parse_mos(line) if line.startswith("X") else None
        if device is None:
            if line.startswith("X") and re.search(r"\bsky130_fd_pr__[np]fet", line):
                raise NetlistError(f"unreadable device line: {line}")
            slots.append(line)
            continue
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            slots.append(key)
        groups[key].append(device)

    merged = []
    for slot in slots:
        merged.append(merge_group(groups[slot]) if isinstance(slot, tuple) else slot)
    return "\n".join(merged) + "\n", sum(len(group) for group in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1].strip())
    source, target = argv[1], argv[2]
    with open(source) as handle:
        text, fingers, devices = merge(handle.read())
    text = f"* Generated by layout/merge.py from {source}: {fingers} fingers as {devices} devices\n" + text
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(target).write_text(text)
    print(f"{target}: {fingers} fingers as {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
