"""Write the source mirror schematic and its symbol.

Usage: python3 scripts/core/gen_mirror.py [project root]
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Sch, write_symbol

ROOT = sys.argv[1] if len(sys.argv) > 1 else "."
X = ROOT + "/xschem/"

P = dict(
    unit_w=4.4, unit_l=4,
    casc_l=1, casc_w_per_unit=2.0, casc_w_min=0.5,
    v1_w=0.42, v1_l=5, v2_w=0.84, v2_l=1,
    sw_w=2, sw_l=0.5,
    out_w=60, out_l=0.5,
    off_w=2, off_l=0.5,
)

ports = [("VDDS", "iopin"), ("VSS", "iopin"), ("FEED", "iopin"), ("IBP", "iopin"),
         ("M_ON", "ipin"), ("M_ON_B", "ipin"), ("ANOD", "ipin"), ("ANOD_B", "ipin"),
         ("M_CAL", "ipin"), ("M_CAL_B", "ipin")]
ports += [(f"T{k}{suffix}", "ipin") for k in range(6) for suffix in ("", "_B")]
ports += [("HALF", "ipin"), ("HALF_B", "ipin"), ("ELEC", "iopin"), ("CALN", "iopin")]
kinds = {"ipin": "in", "opin": "out", "iopin": "inout"}
write_symbol(X + "source_mirror.sym", [(n, kinds[k]) for n, k in ports])

m = Sch(ROOT)
for name, kind in ports:
    m.port(kind, name)

unit = dict(w=P["unit_w"], l=P["unit_l"])


def casc_w(units):
    return max(P["casc_w_min"], round(P["casc_w_per_unit"] * units, 2))


m.section("DIODE")
m.mos("pfet_01v8", "MD[99:0]", "DIODE_D", "FEED", "VDDS", "VDDS", unit["w"], unit["l"],
      "100 units of 1 %, 1760 um2")
m.mos("pfet_g5v0d10v5", "MDC", "FEED", "IBP", "DIODE_D", "VDDS", casc_w(100), P["casc_l"],
      "240 uA in moderate inversion")

m.section("BASE OUTPUT")
m.mos("pfet_01v8", "MB[91:0]", "BASE_D", "FEED", "VDDS", "VDDS", unit["w"], unit["l"],
      "92 units, 1619 um2")
m.mos("pfet_g5v0d10v5", "MBC", "OUT", "IBP", "BASE_D", "VDDS", casc_w(92), P["casc_l"],
      "same density as MDC")

m.section("TRIM LEGS")
m.text("T2 to T5 are whole units. T1, T0 and HALF are stacks of 2, 4 and 8 units, "
       "because a narrow device does not scale with W in this process.")
legs = [("T5", 8, 1), ("T4", 4, 1), ("T3", 2, 1), ("T2", 1, 1), ("T1", 1, 2), ("T0", 1, 4), ("HALF", 1, 8)]
for leg, count, stack in legs:
    drain = f"{leg}_D"
    weight = count / stack
    if stack == 1:
        name = f"M{leg}" + (f"[{count - 1}:0]" if count > 1 else "")
        m.mos("pfet_01v8", name, drain, "FEED", "VDDS", "VDDS", unit["w"], unit["l"],
              f"{count} unit{'s' if count > 1 else ''}, {count} %")
    else:
        nodes = ["VDDS"] + [f"{leg}_S{i}" for i in range(1, stack)] + [drain]
        for i in range(stack):
            m.mos("pfet_01v8", f"M{leg}_{i}", nodes[i + 1], "FEED", nodes[i], "VDDS", unit["w"], unit["l"],
                  f"stack of {stack} units, {weight:g} %" if i == 0 else "stack unit")
    m.mos("pfet_g5v0d10v5", f"M{leg}C", "OUT", f"CG_{leg}", drain, "VDDS", casc_w(weight), P["casc_l"],
          "leg cascode, switched gate")
    m.mos("pfet_g5v0d10v5", f"M{leg}_ON", f"CG_{leg}", f"{leg}_B", "IBP", "VDDS", P["sw_w"], P["sw_l"],
          "passes VCP to a static gate")
    m.mos("pfet_g5v0d10v5", f"M{leg}_OFF", f"CG_{leg}", leg, "VDDS", "VDDS", P["sw_w"], P["sw_l"],
          "parks the leg cascode at VDDS")

m.section("CASCODE BIAS")
m.text("The IBP node is VCP. MV1 in triode stands for the mirror drop and MV2 is a cascode "
       "replica at the 240 uA density, so the mirror keeps about 0.45 V at full scale.")
m.mos("pfet_g5v0d10v5", "MV1", "VCP_MID", "IBP", "VDDS", "VDDS", P["v1_w"], P["v1_l"],
      "triode, sets the mirror drop near 0.45 V")
m.mos("pfet_g5v0d10v5", "MV2", "IBP", "IBP", "VCP_MID", "VDDS", P["v2_w"], P["v2_l"],
      "MDC density at 240 uA")

m.section("POWER-DOWN")
m.mos("pfet_g5v0d10v5", "MOFF_VCP", "IBP", "M_ON", "VDDS", "VDDS", P["off_w"], P["off_l"],
      "carries IBP while off")
m.mos("pfet_g5v0d10v5", "MOFF_GATE", "FEED", "M_ON", "VDDS", "VDDS", P["off_w"], P["off_l"],
      "parks the mirror gates at VDDS")

m.section("OUTPUT SWITCHES")
m.mos("pfet_g5v0d10v5", "MANOD", "ELEC", "ANOD_B", "OUT", "VDDS", P["out_w"], P["out_l"],
      "240 uA, under 20 mV drop")
m.mos("pfet_g5v0d10v5", "MCAL", "CALN", "M_CAL_B", "OUT", "VDDS", P["out_w"], P["out_l"],
      "matches MANOD")

m.section("WIRE LOADS")
for name, net, value, note in [
    ("CW_FEED", "FEED", "0.3p", "gate line over 220 units"),
    ("CW_OUT", "OUT", "0.2p", "cascode drain line"),
    ("CW_VCP", "IBP", "0.1p", "cascode gate line"),
    ("CW_ELEC", "ELEC", "50f", "pin wire"),
    ("CW_CALN", "CALN", "50f", "pin wire"),
]:
    m.wire_cap(name, net, value, note, ground="VSS")
for name, kind in ports[4:-2]:
    m.wire_cap(f"CW_{name}", name, "30f", "control wire from its level shifter")
m.write(X + "source_mirror.sch")
