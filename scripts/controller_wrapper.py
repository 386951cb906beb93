"""Write spice/controller.spice, the co-simulation wrapper of the controller.

Usage: python3 scripts/controller_wrapper.py spice/controller.spice
"""
import sys

ins = ["CLK", "POR_N", "EN", "CODE3", "CODE2", "CODE1", "CODE0", "RANGE1", "RANGE0", "PH_CATH", "PH_ANOD", "COMP"]
outs = ["CAL_DONE"] + ["TRIM%d" % i for i in range(5, -1, -1)] + ["SEL_%s%d" % (l, i) for l in "ABC" for i in range(3, -1, -1)] \
    + ["S_CATH", "S_CAL", "F_ON", "M_ON", "ANOD", "M_CAL", "HALF", "INT_RST", "BIAS_ON", "CAL_ON"]
assert len(ins) == 12 and len(outs) == 29
L = ["* Written by scripts/controller_wrapper.py. Edit the script, not this file.", ""]
def wrap(first, words, last=""):
    line = first
    for w in words:
        if len(line) + len(w) + 1 > 92:
            L.append(line); line = "+"
        line += " " + w
    L.append(line + last)
wrap(".subckt controller_io", ["VDD18", "VSS"] + ins + outs)
L += ["", "* INPUT BUFFERS"]
L += ["* The clock goes to its bridge without a buffer cell. Each of a run's 1,800 clock edges",
      "* through a transistor buffer costs about 30 time points of the whole channel."]
for n in ins:
    if n == "CLK":
        L.append("Rin_clk CLK clk_buf 10")
        L.append("CW_clk_in clk_buf VSS 5f")
    else:
        L.append("xin_%s %s VSS VSS VDD18 VDD18 %s_buf sky130_fd_sc_hd__buf_1" % (n.lower(), n, n.lower()))
L += ["", "* BRIDGES AND CONTROLLER",
      "* One threshold at mid-supply, so a slow edge never reaches Icarus as x (0-x-1 would be",
      "* two clock edges).",
      ".model controller_in adc_bridge in_low={vlogic/2} in_high={vlogic/2}",
      ".model controller_out dac_bridge out_low=0 out_high={vlogic} t_rise=1n t_fall=1n",
      '.model controller_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"]']
b = ["%s_buf" % n.lower() for n in ins]
d = ["%s_d" % n.lower() for n in ins]
q = ["%s_q" % n.lower() for n in outs]
a = ["%s_a" % n.lower() for n in outs]
def vector(first, names, last):
    names = list(names)
    names[0] = "[" + names[0]
    names[-1] = names[-1] + "]"
    wrap(first, names, last)
vector("ain", b, "")
vector("+", d, " controller_in")
vector("acore", d, "")
vector("+", q, " controller_rtl")
vector("aout", q, "")
vector("+", a, " controller_out")
L += ["", "* OUTPUT BUFFERS"]
for n in outs:
    L.append("xout_%s %s_a VSS VSS VDD18 VDD18 %s sky130_fd_sc_hd__buf_2" % (n.lower(), n.lower(), n))
L += ["", "* WIRE LOADS", "* about 100 um of route from the controller to each level shifter"]
for n in outs:
    L.append("CW_%s %s VSS 20f" % (n.lower(), n))
L.append(".ends controller_io")
open(sys.argv[1], "w").write("\n".join(L) + "\n")
