"""Model bench: parameters from block runs, trim search, every code and range, 10,000 pulses."""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (AFTER, BEFORE, MeasureError, edge_parameters, integral,  # noqa: E402
                     mismatch_pct, pulse_charges, pulse_sequence, read_figures, read_logic,
                     read_table, trim_search, worst)

ROOT = os.getcwd()
RUN = os.environ.get("SIGNOFF_DIR", "")
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
OSDI = os.path.join(ROOT, "build", "model", "channel_model.osdi")

LEGS = "ABC"
UNIT = 4e-6
TRIM_LEGS = ["T0", "T1", "T2", "T3", "T4", "T5", "HALF"]
SWING = 1.2            # electrode swing of the 120 uA range into 10 kOhm and of the 240 uA range into 5 kOhm
PHASE = 100e-6
GAP = 2e-6
EDGE = 10e-9
OPEN = 5e-6            # first phase edge of a transistor pulse
PULSES = 10000
CHUNK = 1000
PERIOD = 1e-3          # pulse rate of the long sequence, 1 kHz
SEED = 1
EDGE_CODES = (15, 3)   # codes whose pulses give each range's edge charges

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# BLOCKS UNDER TEST
# Sink DAC, source mirror, bias and the precharge buffer, as in the trim and headroom benches.
# Each control is a source behind 1 kOhm, whose level or waveform comes from drives.
CONTROLS = (["SEL_" + leg + str(bit) for leg in LEGS for bit in range(4)]
            + ["BIAS_ON", "BIAS_ON_B", "CAL_ON", "CAL_ON_B", "S_CATH", "S_CATH_B", "S_CAL", "S_CAL_B",
               "F_ON", "F_ON_B", "M_ON", "M_ON_B", "ANOD", "ANOD_B", "M_CAL", "M_CAL_B"]
            + [name + suffix for name in TRIM_LEGS for suffix in ("", "_B")])

BLOCKS = """.include {header}
.include {netlist}
.include {root}/build/xschem/sink_dac.spice
.include {root}/build/xschem/source_mirror.spice

* SUPPLIES
VDD VDD 0 {{vdd}}
VDDS VDDS 0 {{vdd}}
VDD18 VDD18 0 {{vlogic}}
VREFS VREFS 0 {{vdd/2}}
RREF VREFS VREF 100

* BIAS
IBIAS VDD IBIAS 1u
RIBIAS VDD IBIAS 1g
XBIAS VDD 0 IBIAS BIAS_ON BIAS_ON_B CAL_ON CAL_ON_B IREF IBN_DAC IBP_MIR IB_INT IB_CMP bias
RINT IB_INT 0 1meg
RCMP IB_CMP 0 1meg

* CONTROLS
{controls}

* CHANNEL CORE
* VFEED reads the F branch.
XDAC VDD VDD18 0 IREF IBN_DAC SEL_A0 SEL_A1 SEL_A2 SEL_A3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SEL_C0 SEL_C1 SEL_C2 SEL_C3 S_CATH S_CATH_B S_CAL S_CAL_B F_ON F_ON_B ELEC CALN DUMP FEED_F VGN sink_dac
VFEED FEED_F FEED 0
XMIR VDDS 0 FEED IBP_MIR M_ON M_ON_B ANOD ANOD_B M_CAL M_CAL_B T0 T0_B T1 T1_B T2 T2_B T3 T3_B T4 T4_B T5 T5_B HALF HALF_B ELEC CALN DUMP BIAS_ON source_mirror
XDUMP VDDS 0 VREF IBP_MIR DUMP dump_buffer

* The same starting points as the trim bench, which keep each operating point off gmin stepping.
.nodeset v(xbias.pb)={{vdd-1.3}} v(xbias.pc)={{vdd-2.38}} v(xbias.nb)=0.99
.nodeset v(IREF)=1.45 v(VGN)=0.95
.nodeset v(FEED)={{vdd-1.2}} v(xdac.F_OUT)={{vdd-1.21}}
.option itl1=500 itl2=500
"""


def blocks(drives):
    lines = []
    for name in CONTROLS:
        lines.append(f"V{name} {name}_DRV 0 {drives[name]}")
        lines.append(f"R{name} {name}_DRV {name} 1k")
    return BLOCKS.format(header=HEADER, netlist=NETLIST, root=ROOT, controls="\n".join(lines))


def logic(name):
    return "{vlogic}" if name.startswith("SEL_") else "{vdd}"


def static_drives(on):
    """DC levels: every control in 'on' high, its _B partner low, every other control low."""
    drives = {}
    for name in CONTROLS:
        if name.endswith("_B"):
            high = name[:-2] not in on
        else:
            high = name in on
        drives[name] = f"dc {logic(name)}" if high else "dc 0"
    return drives


def run_ngspice(name, deck):
    path = os.path.join(RUN, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    done = subprocess.run(["ngspice", "-b", path], cwd=RUN, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(RUN, name + ".log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice {name} exited with {done.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "failed" in lowered and "stepping" not in lowered:
            raise MeasureError(f"ngspice {name}: {line.strip()}")
    return log


# DC PARAMETERS OF THE BLOCKS
# Sink through the cathodic switch into ELEC, source through its calibration switch into CALN,
# both held at VREF. One op per unit group, per trim leg and range, and per compliance end.

def set_level(name, high):
    level = ("vl" if name.startswith("SEL_") else "vd") if high else "0"
    partner = "vd" if not high else "0"
    text = f"alter v{name.lower()} dc = {level}\n"
    if not name.startswith("SEL_"):
        text += f"alter v{name.lower()}_b dc = {partner}\n"
    return text


def select_code(code, span):
    text = ""
    for leg_index, leg in enumerate(LEGS):
        for bit in range(4):
            text += set_level(f"SEL_{leg}{bit}", leg_index <= span and (code >> bit) & 1)
    return text


def op_into(prefix):
    return (f"op\nset last = $curplot\nsetplot $keep\n"
            f"let {prefix}_sink = -{{$last}}.velec#branch\n"
            f"let {prefix}_feed = -{{$last}}.vfeed#branch\n"
            f"let {prefix}_source = {{$last}}.vcaln#branch\n"
            f"destroy $last\n")


def dc_deck():
    drives = static_drives({"BIAS_ON", "S_CATH", "F_ON", "M_ON", "M_CAL"})
    control = ["set num_threads=1", "op", "let vd_now = v(vdd)", "let vl_now = v(vdd18)",
               'set vd_value = "$&vd_now"', 'set vl_value = "$&vl_now"',
               "setplot new", "set keep = $curplot", "let vd = $vd_value", "let vl = $vl_value"]
    names = []

    # unit groups, one bit of one leg at a time
    for leg_index, leg in enumerate(LEGS):
        for bit in range(4):
            text = "".join(set_level(f"SEL_{other}{b}", other == leg and b == bit) for other in LEGS for b in range(4))
            control.append(text + op_into("u"))
            control.append(f'echo "s_{leg.lower()}{bit} = $&u_sink"')
            control.append(f'echo "f_{leg.lower()}{bit} = $&u_feed"')
            names += [f"s_{leg.lower()}{bit}", f"f_{leg.lower()}{bit}"]

    # mirror ratio at codes 15 and 3 of each range: TRIM 0 with the half leg off, then each leg alone
    for span in range(3):
        for code, suffix in ((15, ""), (3, "_low")):
            control.append(select_code(code, span))
            control.append(op_into("b"))
            control.append("let base = b_source / b_feed")
            control.append(f'echo "base{suffix}_{span} = $&base"')
            control.append(f'echo "sink{code}_{span} = $&b_sink"')
            control.append(f'echo "feed{code}_{span} = $&b_feed"')
            names += [f"base{suffix}_{span}", f"sink{code}_{span}", f"feed{code}_{span}"]
            for leg in TRIM_LEGS:
                control.append(set_level(leg, True) + op_into("t") + set_level(leg, False))
                control.append("let weight = t_source / t_feed - base")
                control.append(f'echo "{leg.lower()}{suffix}_{span} = $&weight"')
                names.append(f"{leg.lower()}{suffix}_{span}")

    # compliance at code 15 of the 120 uA range: sink with ELEC down by the swing, then the
    # source through the anodic switch with ELEC up by the swing
    control.append(select_code(15, 1) + op_into("ref"))
    control.append(f"let elec_level = vd / 2 - {SWING}\nalter velec dc = elec_level\n" + op_into("low"))
    control.append(f"let early = ref_sink * {SWING} / (ref_sink - low_sink)")
    control.append('echo "early_sink = $&early"')
    control.append(set_level("S_CATH", False) + set_level("S_CAL", True)
                   + set_level("M_CAL", False) + set_level("ANOD", True))
    control.append("let elec_level = vd / 2\nalter velec dc = elec_level\n" + op_into("mid"))
    control.append(f"let elec_level = vd / 2 + {SWING}\nalter velec dc = elec_level\n" + op_into("high"))
    control.append(f"let early = -mid_sink * {SWING} / (high_sink - mid_sink)")
    control.append('echo "early_source = $&early"')
    names += ["early_sink", "early_source"]

    deck = ("Model parameters of the sink DAC and source mirror, DC\n" + blocks(drives)
            + "\n* Every op here falls back to gmin stepping, which KLU runs in two thirds of the time.\n"
            + ".option klu\n"
            + "\n* LOADS\nVELEC ELEC 0 {vdd/2}\nVCALN CALN 0 {vdd/2}\n\n.control\n"
            + "\n".join(control) + "\n.endc\n\n.end\n")
    return deck, names


# TRANSISTOR PULSES
# One cathodic-first pulse after idle: the legs, F and the mirror come on with the cathodic
# phase and go off with the anodic one, as the controller gates them.

def pulse_times():
    cath_rise = OPEN
    cath_fall = cath_rise + PHASE
    anod_rise = cath_fall + GAP
    anod_fall = anod_rise + PHASE
    return cath_rise, cath_fall, anod_rise, anod_fall


def window(level, start, stop):
    """pwl from 0 to level between the drive midpoints start and stop."""
    half = EDGE / 2
    return (f"pwl(0 0 {start - half:.9g} 0 {start + half:.9g} {level} "
            f"{stop - half:.9g} {level} {stop + half:.9g} 0)")


def inverse(level, start, stop):
    half = EDGE / 2
    return (f"pwl(0 {level} {start - half:.9g} {level} {start + half:.9g} 0 "
            f"{stop - half:.9g} 0 {stop + half:.9g} {level})")


def pulse_deck(code, span, trim, name):
    cath_rise, cath_fall, anod_rise, anod_fall = pulse_times()
    drives = static_drives({"BIAS_ON"} | {leg for bit, leg in enumerate(TRIM_LEGS[:6]) if (trim >> bit) & 1}
                           | {"HALF"})
    for leg_index, leg in enumerate(LEGS):
        for bit in range(4):
            if leg_index <= span and (code >> bit) & 1:
                drives[f"SEL_{leg}{bit}"] = window("{vlogic}", cath_rise, anod_fall)
    for switch, start, stop in (("F_ON", cath_rise, anod_fall), ("M_ON", cath_rise, anod_fall),
                                ("S_CATH", cath_rise, cath_fall), ("ANOD", anod_rise, anod_fall)):
        drives[switch] = window("{vdd}", start, stop)
        drives[switch + "_B"] = inverse("{vdd}", start, stop)
    electrode = "5k" if span == 2 else "10k"
    stop = anod_fall + 20e-6
    return ("Cathodic-first pulse of the sink DAC and source mirror\n" + blocks(drives)
            + f"\n* ELECTRODE\nVELEC ELEC ELEC_R 0\nRELEC ELEC_R VREF {electrode}\nCCALN CALN VREF 1p\n\n"
            + ".control\nset num_threads=1\nsave i(velec)\n"
            + f"tran 10n {stop:.9g} 0 50n\n"
            + f"wrdata {name}.txt i(velec)\n"
            + ".endc\n\n.end\n")


def transistor_pulse(code, span, trim):
    name = f"pulse_c{code}_r{span}"
    run_ngspice(name, pulse_deck(code, span, trim, name))
    table = read_table(os.path.join(RUN, name + ".txt"), ["current"])
    return pulse_charges(table["time"], table["current"], *pulse_times())


# MODEL RUNS

def model_card(parameters):
    names = sorted(parameters)
    lines = [f"+ {name}={parameters[name]:.12g}" for name in names]
    return ".model channel channel_model\n" + "\n".join(lines) + "\n"


MODEL_BENCH = """{title}
VREF REF 0 {vref}
NCH ELEC REF CODE SPAN TRIM HALF CATH ANOD channel
{card}
"""


def trim_table(parameters, vref):
    """Source minus sink of the model at code 15 of each range, both into VREF, half leg off."""
    deck = MODEL_BENCH.format(title="Model source against sink at code 15, every trim code",
                              vref=vref, card=model_card(parameters))
    deck += ("VCODE CODE 0 15\nVSPAN SPAN 0 0\nVTRIM TRIM 0 0\nVHALF HALF 0 0\n"
             "VCATH CATH 0 1\nVANOD ANOD 0 1\nVCAL ELEC REF 0\n\n.control\nset num_threads=1\n"
             f"pre_osdi {OSDI}\n")
    for span in range(3):
        deck += (f"alter vspan dc = {span}\ndc vtrim 0 63 1\n"
                 f"wrdata trim_r{span}.txt i(vcal)\n")
    deck += ".endc\n\n.end\n"
    run_ngspice("model_trim", deck)
    tables = []
    for span in range(3):
        table = np.loadtxt(os.path.join(RUN, f"trim_r{span}.txt"), ndmin=2)
        if table.shape != (64, 2) or not np.allclose(table[:, 0], np.arange(64)):
            raise MeasureError(f"trim table of range {span} is incomplete")
        tables.append(table[:, 1])
    return tables


def sweep_times(index):
    start = index * 250e-6 + 10e-6
    return start, start + PHASE, start + PHASE + GAP, start + 2 * PHASE + GAP


def model_sweep(parameters, vref, trims):
    """Every code and range as one pulse each, the electrode 10 kOhm, 5 kOhm on the 240 uA range."""
    pulses = [(code, span) for span in range(3) for code in range(16)]
    steps = {"CODE": [(0, 0)], "SPAN": [(0, 0)], "TRIM": [(0, trims[0])]}
    cath, anod = [], []
    for index, (code, span) in enumerate(pulses):
        cath_rise, cath_fall, anod_rise, anod_fall = sweep_times(index)
        at = cath_rise - 5e-6
        steps["CODE"] += [(at, code)]
        steps["SPAN"] += [(at, span)]
        steps["TRIM"] += [(at, trims[span])]
        cath += edge_points(cath_rise, cath_fall)
        anod += edge_points(anod_rise, anod_fall)
    stop = sweep_times(len(pulses))[0]
    deck = MODEL_BENCH.format(title="Model over every code and range", vref=vref, card=model_card(parameters))
    for name, points in steps.items():
        deck += f"V{name} {name} 0 {step_pwl(points)}\n"
    deck += "VHALF HALF 0 1\n"
    deck += f"VCATH CATH 0 pwl({' '.join(f'{t:.9g} {v}' for t, v in cath)})\n"
    deck += f"VANOD ANOD 0 pwl({' '.join(f'{t:.9g} {v}' for t, v in anod)})\n"
    deck += ELECTRODE
    deck += (f"\n.control\nset num_threads=1\npre_osdi {OSDI}\nsave i(vam)\n"
             f"tran 10n {stop:.9g} 0 2u\nwrdata model_sweep.txt i(vam)\n.endc\n\n.end\n")
    run_ngspice("model_sweep", deck)
    table = read_table(os.path.join(RUN, "model_sweep.txt"), ["current"])
    results = {}
    for index, (code, span) in enumerate(pulses):
        if code == 0:
            cath_rise, cath_fall, anod_rise, anod_fall = sweep_times(index)
            net = integral(table["time"], table["current"], cath_rise - BEFORE, anod_fall + AFTER)
            results[(code, span)] = {"q_net": net}
        else:
            results[(code, span)] = pulse_charges(table["time"], table["current"], *sweep_times(index))
    return results


def edge_points(rise, fall):
    half = EDGE / 2
    return [(rise - half, 0), (rise + half, 1), (fall - half, 1), (fall + half, 0)]


def step_pwl(points):
    """Steps of 100 ns at the given times, from the first point's value at time 0."""
    text = [f"0 {points[0][1]}"]
    last = points[0][1]
    for at, value in points[1:]:
        text.append(f"{at - 1e-7:.9g} {last} {at:.9g} {value}")
        last = value
    return "pwl(" + " ".join(text) + ")"


# The electrode is 10 kOhm, or 5 kOhm on the 240 uA range; FQ and CQ integrate its current
# (1 V per nC), and RQ only gives CQ a DC path.
ELECTRODE = """VAM ELEC ELECR 0
BEL ELECR REF I = V(ELECR, REF) / (V(SPAN) > 1.5 ? 5k : 10k)
FQ 0 Q VAM 1
CQ Q 0 1n
RQ Q 0 1e18
"""


def model_sequence(parameters, vref, trims, codes, ranges):
    """The pulse sequence, one pulse each PERIOD, integrated by CQ.

    It runs in parts of CHUNK pulses, each from idle, because ngspice searches a pwl source
    from its start at every time point and a single run of 10,000 steps takes minutes."""
    residual = 0.0
    trace = [(0, 0.0)]
    for first in range(0, len(codes), CHUNK):
        part = slice(first, first + CHUNK)
        residual += sequence_part(parameters, vref, trims, codes[part], ranges[part], first // CHUNK)
        trace.append((min(first + CHUNK, len(codes)), residual))
    return residual, trace


def sequence_part(parameters, vref, trims, codes, ranges, number):
    code_points = [(0, int(codes[0]))] + [((index - 0.5) * PERIOD, int(code)) for index, code in enumerate(codes)][1:]
    span_points = [(0, int(ranges[0]))] + [((index - 0.5) * PERIOD, int(span)) for index, span in enumerate(ranges)][1:]
    deck = MODEL_BENCH.format(title="Model over a fixed-seed pulse sequence", vref=vref,
                              card=model_card(parameters))
    deck += f"VCODE CODE 0 {step_pwl(code_points)}\n"
    deck += f"VSPAN SPAN 0 {step_pwl(span_points)}\n"
    deck += f"BTRIM TRIM 0 V = V(SPAN) < 0.5 ? {trims[0]} : (V(SPAN) < 1.5 ? {trims[1]} : {trims[2]})\n"
    deck += "VHALF HALF 0 1\n"
    width = PHASE - EDGE
    deck += f"VCATH CATH 0 pulse(0 1 {OPEN - EDGE / 2:.9g} {EDGE} {EDGE} {width:.9g} {PERIOD})\n"
    deck += f"VANOD ANOD 0 pulse(0 1 {OPEN + PHASE + GAP - EDGE / 2:.9g} {EDGE} {EDGE} {width:.9g} {PERIOD})\n"
    deck += ELECTRODE
    stop = len(codes) * PERIOD
    deck += (f"\n.control\nset num_threads=1\npre_osdi {OSDI}\nsave v(q)\n"
             f"tran 100n {stop:.9g} 0 {PERIOD / 4:.9g}\n"
             f"meas tran residual find v(q) at={stop - 0.1 * PERIOD:.9g}\n"
             'echo "residual_nc = $&residual"\n.endc\n\n.end\n')
    log = run_ngspice(f"model_sequence{number}", deck)
    return read_figures(log, ["residual_nc"])["residual_nc"] * 1e-9


# FIGURES

def main():
    if not (RUN and HEADER and NETLIST):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not os.path.isfile(OSDI):
        raise MeasureError(f"{OSDI} is missing: run make all")
    with open(os.path.join(RUN, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    vref = float(os.environ["SIGNOFF_VDD"]) / 2

    # block parameters
    deck, names = dc_deck()
    dc = read_figures(run_ngspice("blocks_dc", deck), names)
    parameters = {name: value for name, value in dc.items() if not name.startswith(("sink", "feed"))}
    for span in range(3):
        for unit, branch in (("s", "sink"), ("f", "feed")):
            for code in (15, 3):
                total = sum(dc[f"{unit}_{leg.lower()}{bit}"] for leg in LEGS[:span + 1] for bit in range(4)
                            if (code >> bit) & 1)
                whole = dc[f"{branch}{code}_{span}"]
                if abs(total / whole - 1) > 0.01:
                    raise MeasureError(f"unit groups of range {span} do not add up to code {code} "
                                       f"({total:.4g} A against {whole:.4g} A)")

    # trim found by the controller's search on the model, each range at its own code 15
    tables = trim_table(parameters, vref)
    trims = [trim_search(lambda trim, table=table: table[trim] < 0) for table in tables]

    # the controller itself on the same tables, with a seeded comparator offset and noise
    logic = logic_calibration(tables, trims)

    # edge charges from transistor pulses at two codes of each range
    transistor = {}
    for span in range(3):
        for code in EDGE_CODES:
            transistor[(code, span)] = transistor_pulse(code, span, trims[span])
        parameters.update(edge_parameters(transistor[(EDGE_CODES[0], span)], transistor[(EDGE_CODES[1], span)], span))
    for span in (0, 2):
        transistor[(1, span)] = transistor_pulse(1, span, trims[span])

    # model over every code and range, and the long sequence
    sweep = model_sweep(parameters, vref, trims)
    mismatch = {key: mismatch_pct(result["q_cath"], result["q_anod"])
                for key, result in sweep.items() if key[0] > 0}
    worst_key, worst_value = worst(mismatch)
    codes, ranges = pulse_sequence(PULSES, SEED)
    residual, trace = model_sequence(parameters, vref, trims, codes, ranges)
    expected = sum(mismatch_check(sweep, int(code), int(span)) for code, span in zip(codes, ranges))
    if abs(residual - expected) > 0.01 * abs(expected) + 1e-12:
        raise MeasureError(f"sequence residual {residual:.4g} C disagrees with its pulses' sum {expected:.4g} C")

    code_error = max(abs(abs(sweep[(code, span)][f"i_{phase}"]) / (UNIT * 2 ** span * code) - 1)
                     for code in range(1, 16) for span in range(3) for phase in ("cath", "anod"))

    model = sweep[(15, 1)]
    reference = transistor[(15, 1)]
    amplitude = max(abs(model[f"i_{phase}"] / reference[f"i_{phase}"] - 1) for phase in ("cath", "anod"))

    figures = {
        "amplitude_error_pct": 100 * amplitude,
        "code_error_pct": 100 * code_error,
        "worst_mismatch_pct": abs(worst_value),
        "worst_mismatch_code": worst_key[0],
        "worst_mismatch_range": worst_key[1],
        "residual_charge_nc": residual * 1e9,
        "residual_dc_na": residual / (PULSES * PERIOD) * 1e9,
        "code1_r0_model_pct": mismatch[(1, 0)],
        "code1_r0_transistor_pct": mismatch_pct(transistor[(1, 0)]["q_cath"], transistor[(1, 0)]["q_anod"]),
        "code1_r2_model_pct": mismatch[(1, 2)],
        "code1_r2_transistor_pct": mismatch_pct(transistor[(1, 2)]["q_cath"], transistor[(1, 2)]["q_anod"]),
        "code15_r1_model_pct": mismatch[(15, 1)],
        "code15_r1_transistor_pct": mismatch_pct(reference["q_cath"], reference["q_anod"]),
        "code0_net_pc": max(abs(sweep[(0, span)]["q_net"]) for span in range(3)) * 1e12,
    }
    for span in range(3):
        figures[f"trim_r{span}"] = trims[span]
    for name in ("failures", "unknown_outputs", "calibrations", "refused", "off_balance"):
        figures[f"logic_{name}"] = logic[name]
    for span in range(3):
        for phase in ("cath", "anod"):
            for edge in ("open", "close"):
                figures[f"q_{phase}_{edge}_r{span}_pc"] = parameters[f"q_{phase}_{edge}_{span}"] * 1e12
                figures[f"shift_{phase}_{edge}_r{span}_ns"] = parameters[f"shift_{phase}_{edge}_{span}"] * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    write_curves(sweep, mismatch, transistor, trace)


# CONTROLLER ON THE MODEL'S TRIM TABLES

def logic_calibration(tables, trims):
    path = os.path.join(RUN, "model_trim_table.txt")
    with open(path, "w") as handle:
        for span, table in enumerate(tables):
            for trim, current in enumerate(table):
                handle.write(f"{span} {trim} {current:.9e}\n")
    program = os.path.join(RUN, "tb_model_calibration.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", os.path.join(ROOT, "tests", "rtl"),
                            "-o", program,
                            os.path.join(ROOT, "rtl", "controller.sv"),
                            os.path.join(ROOT, "tests", "rtl", "tb_model_calibration.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"calibration bench does not build: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", program, f"+table={path}", f"+seed={SEED}"]
                            + [f"+trim{span}={trim}" for span, trim in enumerate(trims)],
                            capture_output=True, text=True)
    with open(os.path.join(RUN, "tb_model_calibration.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"calibration bench stopped with status {result.returncode}")
    return read_logic(result.stdout)


# CURVES FOR THE DATASHEET

def write_curves(sweep, mismatch, transistor, trace):
    with open(os.path.join(RUN, "model_codes.csv"), "w") as handle:
        handle.write("source,range,code,i_cath_ua,i_anod_ua,mismatch_pct\n")
        for (code, span), result in sorted(sweep.items(), key=lambda item: (item[0][1], item[0][0])):
            if code > 0:
                handle.write(f"model,{span},{code},{abs(result['i_cath']) * 1e6:.6g},"
                             f"{abs(result['i_anod']) * 1e6:.6g},{mismatch[(code, span)]:.6g}\n")
        for (code, span), result in sorted(transistor.items(), key=lambda item: (item[0][1], item[0][0])):
            handle.write(f"transistor,{span},{code},{abs(result['i_cath']) * 1e6:.6g},"
                         f"{abs(result['i_anod']) * 1e6:.6g},"
                         f"{mismatch_pct(result['q_cath'], result['q_anod']):.6g}\n")
    with open(os.path.join(RUN, "model_residual.csv"), "w") as handle:
        handle.write("pulses,residual_nc\n")
        for count, charge in trace:
            handle.write(f"{count},{charge * 1e9:.6g}\n")


def mismatch_check(sweep, code, span):
    result = sweep[(code, span)]
    return result["q_cath"] + result["q_anod"]


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError, ArithmeticError) as error:
        print(f"model bench failed: {error}")
        sys.exit(1)
