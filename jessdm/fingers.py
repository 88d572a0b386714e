"""Merge the fingers of an extracted netlist into one kit device each."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except ValueError:
        raise NetlistError(f"{where}: cannot read the value {text!r}") from None


def parameters(text, where):
    found = {}
    for item in text.split():
        if "=" not in item:
            raise NetlistError(f"{where}: {item!r} is not a name=value parameter")
        name, value = item.split("=", 1)
        found[name.lower()] = value
    for name in SUMMED + ("l",):
        if name not in found:
            raise NetlistError(f"{where}: no {name}=")
    return found


def merge(lines, source="netlist"):
    # fingers in parallel share gate, bulk, model, length and both diffusion nets, in
    # either order; the merged device carries the summed width and junctions, so the
    # kit subcircuit takes them as given
    devices = {}
    kept = []
    for line_number, line in enumerate(lines, start=1):
        where = f"{source}:{line_number}"
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read")
        match = MOS.match(line.strip())
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source_net, bulk, model, rest = match.groups()
        values = parameters(rest, where)
        if int(values.get("ng", "1")) != 1:
            raise NetlistError(f"{where}: {name} already has ng={values['ng']}")
        swapped = drain > source_net
        if swapped:
            drain, source_net = source_net, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (model.lower(), drain, gate, source_net, bulk, values["l"])
        if key not in devices:
            devices[key] = {"name": name, "count": 0, "sums": dict.fromkeys(SUMMED, 0.0), "extra": {}}
            kept.append(key)
        device = devices[key]
        device["count"] += 1
        for parameter in SUMMED:
            device["sums"][parameter] += number(values[parameter], where)
        device["extra"].update({k: v for k, v in values.items() if k not in SUMMED + ("l", "ng")})

    merged = []
    for item in kept:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, drain, gate, source_net, bulk, length = item
        device = devices[item]
        sums = device["sums"]
        extra = " ".join(f"{k}={v}" for k, v in sorted(device["extra"].items()))
        merged.append(f"{device['name']} {drain} {gate} {source_net} {bulk} {model} "
                      f"w={sums['w'] * 1e6:.6g}u l={length} ng={device['count']} "
                      f"ad={sums['ad'] * 1e12:.6g}p as={sums['as'] * 1e12:.6g}p "
                      f"pd={sums['pd'] * 1e6:.6g}u ps={sums['ps'] * 1e6:.6g}u {extra}".rstrip())
    if not devices:
        raise NetlistError(f"{source}: no transistor found")
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jessdm.fingers", description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    try:
        lines = args.extracted.read_text().splitlines()
        merged = merge(lines, str(args.extracted))
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text("\n".join(merged) + "\n")
    before = sum(1 for line in lines if MOS.match(line.strip()))
    after = sum(1 for line in merged if MOS.match(line.strip()))
    print(f"{args.extracted}: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
