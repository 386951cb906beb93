"""Write the sink DAC schematics (sink_dac, dac_unit, dac_select) and their symbols.

Usage: python3 scripts/core/gen_sink.py [project root]
"""
import sys
import os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Sch, write_symbol

ROOT = sys.argv[1] if len(sys.argv) > 1 else "."
X = ROOT + "/xschem/"

# sizes
UNIT_W, UNIT_L = 4, 20
CASC_W, CASC_L = 10, 1
P = dict(
    vcn_w=2.5, vcn_l=1, vcn_tri_w=0.42, vcn_tri_l=7,
    pbias_w=4, pbias_l=4, pmid_w=4, pmid_l=4,
    tail_mult=4,
    pair_w=4, pair_l=4, load_w=4, load_l=4,
    rz_w=0.35, rz_l=600, cx_w=60, cx_l=60,
    lim_w=60, lim_l=0.5,
    sw_w=40, sw_l=0.5, swf_w=60, swf_l=0.5,
    decouple_w=60, decouple_l=60,
)

# UNIT CELL
write_symbol(X + "dac_unit.sym", [("OUT", "inout"), ("CG", "in"), ("GN", "in"), ("VSS", "inout")])
u = Sch(ROOT)
for name, kind in [("OUT", "iopin"), ("CG", "ipin"), ("GN", "ipin"), ("VSS", "iopin")]:
    u.port(kind, name)
u.section("UNIT CELL")
u.mos("nfet_01v8", "MU", "MID", "GN", "VSS", "VSS", UNIT_W, UNIT_L,
      "4 uA at Vov 0.4 V, sigma(I) 0.17 %")
u.mos("nfet_g5v0d10v5", "MC", "OUT", "CG", "MID", "VSS", CASC_W, CASC_L,
      "weak inversion at 4 uA, saturated from 0.15 V")
u.write(X + "dac_unit.sch")

# LEG SELECT
write_symbol(X + "dac_select.sym", [("SEL", "in"), ("VCN", "in"), ("CG", "out"), ("VDD18", "inout"), ("VSS", "inout")])
s = Sch(ROOT)
for name, kind in [("SEL", "ipin"), ("VCN", "ipin"), ("CG", "opin"), ("VDD18", "iopin"), ("VSS", "iopin")]:
    s.port(kind, name)
s.section("SELECT INVERTER")
s.mos("pfet_01v8", "MPI", "SEL_B", "SEL", "VDD18", "VDD18", 1, 0.15, "minimum inverter, static load")
s.mos("nfet_01v8", "MNI", "SEL_B", "SEL", "VSS", "VSS", 0.5, 0.15, "minimum inverter, static load")
s.section("CASCODE GATE SWITCH")
s.mos("nfet_01v8", "MNT", "VCN", "SEL", "CG", "VSS", 1, 0.15, "charges at most 32 cascode gates")
s.mos("pfet_01v8", "MPT", "VCN", "SEL_B", "CG", "VDD18", 2, 0.15, "passes VCN near 1.5 V")
s.mos("nfet_01v8", "MND", "CG", "SEL_B", "VSS", "VSS", 1, 0.15, "holds the leg cascodes off")
s.write(X + "dac_select.sch")

# SINK DAC
ports = [("VDD", "iopin"), ("VDD18", "iopin"), ("VSS", "iopin"), ("IREF", "iopin"), ("IBN", "iopin")]
ports += [(f"SEL_{leg}{bit}", "ipin") for leg in "ABC" for bit in range(4)]
ports += [(n, "ipin") for n in ["S_CATH", "S_CATH_B", "S_CAL", "S_CAL_B", "F_ON", "F_ON_B"]]
ports += [("ELEC", "iopin"), ("CALN", "iopin"), ("FEED", "iopin"), ("VGN", "opin")]
kinds = {"ipin": "in", "opin": "out", "iopin": "inout"}
write_symbol(X + "sink_dac.sym", [(n, kinds[k]) for n, k in ports])

d = Sch(ROOT)
for name, kind in ports:
    d.port(kind, name)

d.section("UNIT CELLS, S AND F BRANCHES")
for branch in "SF":
    for leg in "ABC":
        for bit in range(4):
            count = 2 ** bit * (2 if leg == "C" else 1)
            name = f"X{branch}{leg}{bit}" + (f"[{count - 1}:0]" if count > 1 else "")
            d.sub("xschem/dac_unit.sym", name,
                  {"OUT": f"{branch}_CASC", "CG": f"CG_{leg}{bit}", "GN": "VGN", "VSS": "VSS"},
                  f"{count} unit{'s' if count > 1 else ''}, bit {bit} leg {leg}")

d.section("LEG SELECT")
for leg in "ABC":
    for bit in range(4):
        d.sub("xschem/dac_select.sym", f"XSEL_{leg}{bit}",
              {"SEL": f"SEL_{leg}{bit}", "VCN": "IBN", "CG": f"CG_{leg}{bit}", "VDD18": "VDD18", "VSS": "VSS"},
              "minimum switches, static gate")

d.section("REFERENCE CELL")
d.sub("xschem/dac_unit.sym", "XREF", {"OUT": "IREF", "CG": "IBN", "GN": "VGN", "VSS": "VSS"},
      "unit copy on the gate line")

d.section("CASCODE AND LIMITER BIAS")
d.text("The IBN node is VCN. MVCN runs at the unit cascode density and MVCN_LOW in triode "
       "stands for the unit drain voltage, so the units keep about 0.45 V at every corner.")
d.mos("nfet_g5v0d10v5", "MVCN", "IBN", "IBN", "VCN_LOW", "VSS", P["vcn_w"], P["vcn_l"],
      "cascode density at 1 uA")
d.mos("nfet_g5v0d10v5", "MVCN_LOW", "VCN_LOW", "IBN", "VSS", "VSS", P["vcn_tri_w"], P["vcn_tri_l"],
      "triode, sets unit drain near 0.45 V")
d.mos("nfet_g5v0d10v5", "MCOPY", "VMID", "IBN", "COPY_LOW", "VSS", P["vcn_w"], P["vcn_l"],
      "copies IBN, 1 uA")
d.mos("nfet_g5v0d10v5", "MCOPY_LOW", "COPY_LOW", "IBN", "VSS", "VSS", P["vcn_tri_w"], P["vcn_tri_l"],
      "matches MVCN_LOW")
d.mos("pfet_g5v0d10v5", "MPBIAS", "VBP", "VBP", "VDD", "VDD", P["pbias_w"], P["pbias_l"],
      "1 uA diode, amplifier current reference")
d.mos("pfet_g5v0d10v5", "MPMID", "VMID", "VMID", "VBP", "VBP", P["pmid_w"], P["pmid_l"],
      "1 uA diode, VMID about VDD - 2 V")
d.mim("CVCN", "IBN", "VSS", P["decouple_w"], P["decouple_l"],
      "holds VCN while legs switch")

d.section("GATE-LINE AMPLIFIER")
d.text("The reference unit shares VGN with the array, and an OTA holds its cascode drain "
       "(IREF) at VCN by driving VGN. Its offset moves only that drain, so the copy stays exact. "
       "The gate line is the dominant pole and RZ with CX puts a zero at IREF, so the loop "
       "crosses over on one pole whatever the gate-line capacitance.")
d.mos("pfet_g5v0d10v5", "MTAIL", "TAIL", "VBP", "VDD", "VDD", P["pbias_w"] * P["tail_mult"], P["pbias_l"],
      f"{P['tail_mult']} uA tail, slews the gate line")
d.mos("pfet_g5v0d10v5", "MINA", "NA", "IREF", "TAIL", "VDD", P["pair_w"], P["pair_l"],
      "moderate gm1 sets the crossover")
d.mos("pfet_g5v0d10v5", "MINB", "VGN", "IBN", "TAIL", "VDD", P["pair_w"], P["pair_l"],
      "matches MINA")
d.mos("nfet_g5v0d10v5", "MLOADD", "NA", "NA", "VSS", "VSS", P["load_w"], P["load_l"],
      "mirror load, long for output resistance")
d.mos("nfet_g5v0d10v5", "MLOAD", "VGN", "NA", "VSS", "VSS", P["load_w"], P["load_l"],
      "matches MLOADD")
d.res("RZ", "IREF", "ZERO", "VSS", P["rz_w"], P["rz_l"], "zero near a third of crossover")
d.mim("CX", "ZERO", "VSS", P["cx_w"], P["cx_l"], "holds the zero below crossover")
d.text("MCLAMP1 and MCLAMP2 keep VGN under about 1.5 V while the bias is down, because the "
       "thin-oxide unit gates would otherwise float up with the output leakage.")
d.mos("nfet_g5v0d10v5", "MCLAMP1", "VGN", "VGN", "CLAMP_MID", "VSS", 1, 4, "under 1 nA at 0.95 V")
d.mos("nfet_g5v0d10v5", "MCLAMP2", "CLAMP_MID", "CLAMP_MID", "VSS", "VSS", 1, 4, "matches MCLAMP1")

d.section("LIMITERS AND SWITCHES")
d.text("S_CATH_B, S_CAL_B and F_ON are not used because each switch is a single device.")
d.text("Limiters hold the unit cascode drains below about VMID - 1.2 V, because the 5 V "
       "cascodes draw impact-ionisation current into the substrate above about 2.5 V.")
d.mos("nfet_g5v0d10v5", "MLIMS", "S_OUT", "VMID", "S_CASC", "VSS", P["lim_w"], P["lim_l"],
      "240 uA, 20 mV drop with ELEC at 0.9 V")
d.mos("nfet_g5v0d10v5", "MLIMF", "F_OUT", "VMID", "F_CASC", "VSS", P["lim_w"], P["lim_l"],
      "matches MLIMS")
d.mos("nfet_g5v0d10v5", "MCATH", "ELEC", "S_CATH", "S_OUT", "VSS", P["sw_w"], P["sw_l"],
      "240 uA, under 20 mV drop")
d.mos("nfet_g5v0d10v5", "MCAL", "CALN", "S_CAL", "S_OUT", "VSS", P["sw_w"], P["sw_l"],
      "matches MCATH")
d.mos("pfet_g5v0d10v5", "MFEED", "F_OUT", "F_ON_B", "FEED", "VDD", P["swf_w"], P["swf_l"],
      "PMOS, FEED sits near VDD - 1.3 V")

d.section("WIRE LOADS")
for name, net, value, note in [
    ("CW_VGN", "VGN", "0.5p", "gate line over 121 cells"),
    ("CW_VCN", "IBN", "0.3p", "cascode bias line"),
    ("CW_IREF", "IREF", "30f", "pin wire"),
    ("CW_SCASC", "S_CASC", "0.3p", "S drain line over the array"),
    ("CW_FCASC", "F_CASC", "0.3p", "F drain line over the array"),
    ("CW_SOUT", "S_OUT", "50f", "switch node"),
    ("CW_FOUT", "F_OUT", "50f", "switch node"),
    ("CW_ELEC", "ELEC", "50f", "pin wire"),
    ("CW_CALN", "CALN", "50f", "pin wire"),
    ("CW_FEED", "FEED", "50f", "pin wire to the mirror"),
    ("CW_VMID", "VMID", "30f", "limiter gates"),
]:
    d.wire_cap(name, net, value, note)
for leg in "ABC":
    for bit in range(4):
        d.wire_cap(f"CW_SEL_{leg}{bit}", f"SEL_{leg}{bit}", "20f", "select wire from the logic")
for name in ["S_CATH", "S_CATH_B", "S_CAL", "S_CAL_B", "F_ON", "F_ON_B"]:
    d.wire_cap(f"CW_{name}", name, "30f", "switch gate wire")
for leg in "ABC":
    for bit in range(4):
        d.wire_cap(f"CW_CG_{leg}{bit}", f"CG_{leg}{bit}", "0.1p", "leg cascode gate line")
d.write(X + "sink_dac.sch")
