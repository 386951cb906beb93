"""Write the block bench decks trim, dnl, headroom and reference.

Usage: python3 scripts/core/gen_benches.py [project root]
"""
import sys

ROOT = sys.argv[1] if len(sys.argv) > 1 else "."

DAC_PINS = ("VDD VDD18 0 IREF IBN_DAC SEL_A0 SEL_A1 SEL_A2 SEL_A3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 "
            "SEL_C0 SEL_C1 SEL_C2 SEL_C3 S_CATH S_CATH_B S_CAL S_CAL_B F_ON F_ON_B ELEC CALN FEED VGN")
MIRROR_PINS = ("VDDS 0 FEED IBP_MIR M_ON M_ON_B ANOD ANOD_B M_CAL M_CAL_B T0 T0_B T1 T1_B T2 T2_B "
               "T3 T3_B T4 T4_B T5 T5_B HALF HALF_B ELEC CALN")


def control(pin, level, on):
    source = f"dc {{{level}}} pwl(0 0 10n {{{level}}})" if on else "dc 0"
    return f"V{pin} {pin}_DRV 0 {source}\nR{pin} {pin}_DRV {pin} 1k\n"


def pair(pin, on):
    return control(pin, "vdd", on) + control(pin + "_B", "vdd", not on)


def chassis(title, state):
    """state: dict of pin -> 0/1 for the 5 V pairs, sel bits as 'SEL_A0' etc."""
    out = [title, ""]
    out.append("* SUPPLIES")
    out.append("VDD VDD 0 {vdd}")
    out.append("VDDS VDDS 0 {vdd}")
    out.append("VDD18 VDD18 0 {vlogic}")
    out.append("VREF VREF 0 {vdd/2}")
    out.append("")
    out.append("* BIAS")
    out.append("IBIAS VDD IBIAS 1u")
    out.append("RIBIAS VDD IBIAS 1g")
    out.append("XBIAS VDD 0 IBIAS BIAS_ON BIAS_ON_B CAL_ON CAL_ON_B IREF IBN_DAC IBP_MIR IB_INT IB_CMP bias")
    out.append("RINT IB_INT 0 1meg")
    out.append("RCMP IB_CMP 0 1meg")
    out.append("")
    out.append("* CONTROLS")
    text = ""
    text += pair("BIAS_ON", 1) + pair("CAL_ON", 0)
    for leg in "ABC":
        for bit in range(4):
            text += control(f"SEL_{leg}{bit}", "vlogic", state.get(f"SEL_{leg}{bit}", 0))
    for pin in ["S_CATH", "S_CAL", "F_ON", "M_ON", "ANOD", "M_CAL", "T0", "T1", "T2", "T3", "T4", "T5", "HALF"]:
        text += pair(pin, state.get(pin, 0))
    out.append(text.rstrip())
    out.append("")
    out.append("* CHANNEL CORE")
    out.append(f"XDAC {DAC_PINS} sink_dac")
    out.append(f"XMIR {MIRROR_PINS} source_mirror")
    out.append("")
    out.append("* Starting points for the bias tree, the gate-line loop and the feed path. Each cascoded")
    out.append("* diode fed from a current source (IBIAS in the bias, FEED in the mirror) otherwise sends")
    out.append("* every operating point to gmin stepping, at about 10 s each. A renamed bias net only")
    out.append("* draws a warning and slows the run down.")
    out.append(".nodeset v(xbias.pb)={vdd-1.3} v(xbias.pc)={vdd-2.38} v(xbias.nb)=0.99")
    out.append(".nodeset v(IREF)=1.45 v(VGN)=0.95")
    out.append(".nodeset v(FEED)={vdd-1.2} v(xmir.DIODE_D)={vdd-0.45} v(xdac.F_OUT)={vdd-1.21}")
    out.append("")
    out.append("* Newton needs more than the default 100 iterations here, and each fallback to gmin")
    out.append("* stepping costs about 2 s an operating point.")
    out.append(".option itl1=500 itl2=500")
    return "\n".join(out) + "\n"


def code_state(code, range_legs="AB", trim=32, half=0, **pins):
    state = {}
    for bit in range(4):
        for leg in range_legs:
            state[f"SEL_{leg}{bit}"] = (code >> bit) & 1
    for bit in range(6):
        state[f"T{bit}"] = (trim >> bit) & 1
    state["HALF"] = half
    state.update(pins)
    return state


def write(name, text):
    title, rest = text.split("\n", 1)
    with open(f"{ROOT}/benches/{name}.sp", "w") as f:
        f.write(title + "\n* Written by scripts/core/gen_benches.py. Edit the script, not this file.\n" + rest)


# TRIM
trim = chassis("Source mirror trim span and steps against the sink DAC, code 15 of the 120 uA range",
               code_state(15, S_CAL=1, F_ON=1, M_ON=1, ANOD=1))
trim += """
* LOADS
* The sink sees CALN and the mirror sees ELEC, each held at VREF.
VSINK CALN 0 {vdd/2}
VSOURCE ELEC 0 {vdd/2}

.control
set num_threads=1
op
let vdd_now = v(vdd)
let vlogic_now = v(vdd18)
set vdd_value = "$&vdd_now"
set vlogic_value = "$&vlogic_now"
setplot new
set keep = $curplot
let vd = $vdd_value
let vl = $vlogic_value
let ratio = vector(64)
let sink = vector(64)
let k = 0

* TRIM SWEEP AT CODE 15
foreach b5 0 1
 foreach b4 0 1
  foreach b3 0 1
   foreach b2 0 1
    foreach b1 0 1
     foreach b0 0 1
""" + "\n".join(
    f"      let high = $b{bit}*vd\n      let low = vd - high\n      alter vt{bit} dc = high\n      alter vt{bit}_b dc = low"
    for bit in range(6)) + """
      op
      set last = $curplot
      setplot $keep
      let sink[k] = -{$last}.vsink#branch
      let ratio[k] = {$last}.vsource#branch / sink[k]
      destroy $last
      let k = k + 1
     end
    end
   end
  end
 end
end

* CODES 8 AND 4 AT TRIM 32
let high = vd
let low = 0
alter vt5 dc = high
alter vt5_b dc = low
""" + "\n".join(f"alter vt{bit} dc = low\nalter vt{bit}_b dc = high" for bit in range(5)) + """
let code_ratio = vector(2)
let code_sink = vector(2)
let n = 0
foreach code 8 4
""" + "\n".join(
    f"  let level = floor($code / {2 ** bit}) - 2 * floor($code / {2 ** (bit + 1)})\n"
    f"  let level = level * vl\n"
    f"  alter vsel_a{bit} dc = level\n  alter vsel_b{bit} dc = level" for bit in range(4)) + """
  op
  set last = $curplot
  setplot $keep
  let code_sink[n] = -{$last}.vsink#branch
  let code_ratio[n] = {$last}.vsource#branch / code_sink[n]
  destroy $last
  let n = n + 1
end

* FIGURES
let step = 100 * (ratio[1,63] - ratio[0,62])
let ok = 1
if minimum(sink) < 100e-6
  let ok = 0
end
if maximum(sink) > 140e-6
  let ok = 0
end
if code_sink[0] < 50e-6
  let ok = 0
end
if code_sink[1] < 25e-6
  let ok = 0
end
if minimum(ratio) < 0.8
  let ok = 0
end
if maximum(code_ratio) > 1.2
  let ok = 0
end
if ok > 0
  let untrimmed_code15 = 100 * (ratio[32] - 1)
  let untrimmed_code8 = 100 * (code_ratio[0] - 1)
  let untrimmed_code4 = 100 * (code_ratio[1] - 1)
  let trim_low = 100 * (ratio[0] - 1)
  let trim_high = 100 * (ratio[63] - 1)
  let step_max = maximum(step)
  let step_min = minimum(step)
  echo "untrimmed_code15_pct = $&untrimmed_code15"
  echo "untrimmed_code8_pct = $&untrimmed_code8"
  echo "untrimmed_code4_pct = $&untrimmed_code4"
  echo "trim_low_pct = $&trim_low"
  echo "trim_high_pct = $&trim_high"
  echo "trim_step_max_pct = $&step_max"
  echo "trim_step_min_pct = $&step_min"
else
  echo "untrimmed_code15_pct = failed"
  echo "untrimmed_code8_pct = failed"
  echo "untrimmed_code4_pct = failed"
  echo "trim_low_pct = failed"
  echo "trim_high_pct = failed"
  echo "trim_step_max_pct = failed"
  echo "trim_step_min_pct = failed"
end
.endc

.end
"""
write("trim", trim)


def sel_lines(indent, legs, source_expr="$code"):
    lines = []
    for bit in range(4):
        lines.append(f"{indent}let level = vl * (floor({source_expr} / {2 ** bit}) - 2 * floor({source_expr} / {2 ** (bit + 1)}))")
        for leg in legs:
            lines.append(f"{indent}alter vsel_{leg.lower()}{bit} dc = level")
    return "\n".join(lines)


def pair_alter(indent, pin, on):
    high, low = ("vd", "0") if on else ("0", "vd")
    return f"{indent}alter v{pin.lower()} dc = {high}\n{indent}alter v{pin.lower()}_b dc = {low}"


PREAMBLE = """.control
set num_threads=1
op
let vdd_now = v(vdd)
let vlogic_now = v(vdd18)
set vdd_value = "$&vdd_now"
set vlogic_value = "$&vlogic_now"
setplot new
set keep = $curplot
let vd = $vdd_value
let vl = $vlogic_value
"""

# DNL
dnl = chassis("Sink and source currents over the 16 codes of the 120 uA range",
              code_state(15, trim=32, half=1, S_CATH=1, F_ON=1, M_ON=1))
dnl += """
* LOADS
VELEC ELEC 0 {vdd/2}
VCALN CALN 0 {vdd/2}

""" + PREAMBLE + """let code = vector(16)
setscale code
let isink = vector(16)
let isource = vector(16)

* SINK PHASE
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
""" + sel_lines("  ", "AB") + """
  op
  set last = $curplot
  setplot $keep
  let isink[$code] = -{$last}.velec#branch
  destroy $last
end

* SOURCE PHASE
""" + pair_alter("", "S_CATH", 0) + "\n" + pair_alter("", "ANOD", 1) + """
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
""" + sel_lines("  ", "AB") + """
  op
  set last = $curplot
  setplot $keep
  let isource[$code] = {$last}.velec#branch
  destroy $last
end

* CHECKS AND FILE
* Code 15 must carry about 120 uA and every code must sit near its nominal value.
let nominal = code * 8e-6
let sink_error = abs(isink - nominal)
let source_error = abs(isource - nominal)
let ok = 1
if maximum(sink_error) > 12e-6
  let ok = 0
end
if maximum(source_error) > 12e-6
  let ok = 0
end
if ok > 0
  wrdata dnl.txt isink isource
  echo "dnl_check = 1"
else
  echo "dnl_check = failed"
end
.endc

.end
"""
write("dnl", dnl)

# HEADROOM
headroom = chassis("Amplitude against electrode voltage, code 15 of the 120 uA range, and the 240 uA range into 5 kOhm",
                   code_state(15, trim=32, half=1, S_CATH=1, F_ON=1, M_ON=1))
headroom += """
* LOADS
* RLOAD is a short while ELEC is forced, and 5 kOhm to VREF for the 240 uA range.
RLOAD ELEC ELEC_FORCE 1m
VELEC ELEC_FORCE 0 dc {vdd/2}
VCALN CALN 0 {vdd/2}

""" + PREAMBLE + """let low = 0.9
let high = vd - 0.9
let step = (high - low) / 16
set low_value = "$&low"
set high_value = "$&high"
set step_value = "$&step"
let change = vector(2)
let drop = vector(2)
let ok = 1

* SINK PHASE, 120 UA
dc velec $low_value $high_value $step_value
set last = $curplot
setplot $keep
let current = -{$last}.velec#branch
let change[0] = 100 * (maximum(current) - minimum(current)) / mean(current)
if length(current) < 17
  let ok = 0
end
if minimum(current) < 100e-6
  let ok = 0
end
destroy $last

* SOURCE PHASE, 120 UA
""" + pair_alter("", "S_CATH", 0) + "\n" + pair_alter("", "ANOD", 1) + """
dc velec $low_value $high_value $step_value
set last = $curplot
setplot $keep
let current = {$last}.velec#branch
let change[1] = 100 * (maximum(current) - minimum(current)) / mean(current)
if length(current) < 17
  let ok = 0
end
if minimum(current) < 100e-6
  let ok = 0
end
destroy $last

* 240 UA RANGE
""" + "\n".join(f"alter vsel_c{bit} dc = vl" for bit in range(4)) + """
let phase = 0
foreach switch s_cath anod
  if phase = 0
""" + pair_alter("    ", "ANOD", 0) + "\n" + pair_alter("    ", "S_CATH", 1) + """
  else
""" + pair_alter("    ", "S_CATH", 0) + "\n" + pair_alter("    ", "ANOD", 1) + """
  end
  alter rload 1m
  op
  set last = $curplot
  setplot $keep
  let at_vref = abs({$last}.velec#branch)
  destroy $last
  alter rload 5k
  op
  set last = $curplot
  setplot $keep
  let into_load = abs({$last}.velec#branch)
  destroy $last
  let drop[phase] = 100 * (1 - into_load / at_vref)
  if at_vref < 200e-6
    let ok = 0
  end
  let phase = phase + 1
end

* FIGURES
if ok > 0
  let amplitude_change = maximum(change)
  let drop_240 = maximum(drop)
  echo "amplitude_change_pct = $&amplitude_change"
  echo "drop_240_pct = $&drop_240"
else
  echo "amplitude_change_pct = failed"
  echo "drop_240_pct = failed"
end
.endc

.end
"""
write("headroom", headroom)

# REFERENCE
reference = chassis("Loop gain of the DAC gate-line amplifier, code 15 of the 120 uA range, S and F conducting",
                    code_state(15, trim=32, half=1, S_CATH=1, F_ON=1, M_ON=1, M_CAL=1))
reference += """
* LOADS
RELEC ELEC VREF 10k
VCALN CALN 0 {vdd/2}

* PROBE
* The loop is closed inside sink_dac: VGN drives the reference unit, whose drain (IREF)
* feeds the OTA that drives VGN. The OTA input is a gate on IREF, so the loop gain is
* T = -A*B with A = v(VGN)/v(IREF) from a current into IREF and B = v(IREF)/v(VGN) from a
* current into VGN.
IPROBE_REF 0 IREF dc 0 ac 0
IPROBE_GATE 0 VGN dc 0 ac 0

.control
set num_threads=1
alter @iprobe_ref[acmag] = 1n
ac dec 20 0.01 100meg
let forward = v(vgn) / v(iref)
set forward_plot = $curplot
alter @iprobe_ref[acmag] = 0
alter @iprobe_gate[acmag] = 1n
ac dec 20 0.01 100meg
let loop = -{$forward_plot}.forward * v(iref) / v(vgn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let unity_gain_hz = -1
let loop_phase_deg = 0
meas ac unity_gain_hz when loop_db=0
meas ac loop_phase_deg find loop_phase when loop_db=0
let gain_dc = loop_db[0]
let margin = 180 + loop_phase_deg
let ok = 1
if unity_gain_hz < 0
  let ok = 0
end
if gain_dc < 0
  let ok = 0
end
if ok > 0
  echo "phase_margin_deg = $&margin"
  echo "loop_gain_db = $&gain_dc"
else
  echo "phase_margin_deg = failed"
  echo "loop_gain_db = failed"
end
.endc

.end
"""
write("reference", reference)
