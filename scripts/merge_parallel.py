"""Reduce a Magic-extracted netlist for whole-channel runs.

Devices with the same model, W and L on the same four nets (drain and source either way
round) become one device with m = count; the kit scales each device's mismatch with
sqrt(W L mult), so a group keeps its area-scaled draw. Devices with drain, gate and source
on one net (shorted dummies) are dropped. Junction areas and perimeters are averaged over
the group, so their totals stay. Capacitors pass unchanged.

Usage: merge_parallel.py EXTRACTED.spice > REDUCED.spice
"""
import sys
from collections import OrderedDict


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def spice_number(text):
    lower = text.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * SUFFIXES[suffix]
    return float(lower)


def parse_params(fields, line):
    params = OrderedDict()
    for field in fields:
        if "=" not in field:
            raise NetlistError("unparsed field %r in: %s" % (field, line))
        key, value = field.split("=", 1)
        try:
            params[key.lower()] = spice_number(value)
        except ValueError:
            raise NetlistError("non-numeric %s in: %s" % (key, line))
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError("device without %s: %s" % (key, line))
    return params


def reduce(lines):
    header, footer, capacitors = None, None, []
    groups = OrderedDict()
    dropped = 0
    for raw in lines:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            if header is not None:
                raise NetlistError("second .subckt: " + line)
            header = line
        elif word == ".ends":
            footer = line
        elif word.startswith("x"):
            fields = line.split()
            if len(fields) < 8:
                raise NetlistError("short device line: " + line)
            drain, gate, source, body, model = fields[1:6]
            params = parse_params(fields[6:], line)
            if drain == gate == source:
                dropped += 1
                continue
            ends = tuple(sorted((drain, source)))
            key = (ends, gate, body, model, params["w"], params["l"])
            groups.setdefault(key, []).append((drain, source, params))
        elif word.startswith("c"):
            capacitors.append(line)
        else:
            raise NetlistError("unexpected line: " + line)
    if header is None or footer is None:
        raise NetlistError("no complete .subckt")
    if not groups:
        raise NetlistError("no devices")

    out = [header]
    for index, (key, members) in enumerate(groups.items()):
        _, gate, body, model, width, length = key
        drain, source, _ = members[0]
        count = len(members)
        fields = ["XM%d" % index, drain, gate, source, body, model]
        for name, other in (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd")):
            if name in members[0][2]:
                # a member drawn the other way round has its drain on our source net
                total = sum(params.get(name if member_drain == drain else other, 0.0)
                            for member_drain, _, params in members)
                fields.append("%s=%.6g" % (name, total / count))
        fields += ["w=%.6g" % width, "l=%.6g" % length, "mult=%d" % count, "m=%d" % count]
        out.append(" ".join(fields))
    out += capacitors
    out.append(footer)
    return out, dropped


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: merge_parallel.py EXTRACTED.spice")
    try:
        with open(sys.argv[1]) as handle:
            out, dropped = reduce(handle.readlines())
    except (OSError, NetlistError) as error:
        sys.exit("merge_parallel: %s" % error)
    print("* reduced from %s by scripts/merge_parallel.py: parallel devices merged, %d shorted "
          "dummies dropped" % (sys.argv[1], dropped))
    print("\n".join(out))


if __name__ == "__main__":
    main()
