import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
from measure import (CHECK_SIGNS, MeasureError, edge_parameters, mismatch_pct,  # noqa: E402
                     pulse_charges, pulse_sequence, read_figures, read_logic, read_table,
                     trim_search, worst)

US = 1e-6
PC = 1e-12
EDGES = (5 * US, 105 * US, 107 * US, 207 * US)


# FIGURE LINES

def test_figures_are_read_by_name():
    text = "Doing analysis\ns_a0 = 4.01518E-06\nbase_0 = 0.921316\nother = 3\n"
    assert read_figures(text, ["s_a0", "base_0"]) == {"s_a0": 4.01518e-06, "base_0": 0.921316}


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        read_figures("s_a0 = 4e-6\n", ["s_a0", "base_0"])


def test_garbled_figure_fails():
    with pytest.raises(MeasureError):
        read_figures("base_0 = failed\n", ["base_0"])
    with pytest.raises(MeasureError):
        read_figures("base_0 = nan\n", ["base_0"])


def test_table_reads_wrdata_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 0 0 1\n1e-6 2 1e-6 3\n2e-6 4 2e-6 5\n")
    table = read_table(str(path), ["a", "b"])
    assert list(table["b"]) == [1, 3, 5]


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "none.txt"), ["current"])
    path = tmp_path / "table.txt"
    path.write_text("0 1\n1e-6 x\n2e-6 3\n")
    with pytest.raises(MeasureError):
        read_table(str(path), ["current"])
    path.write_text("0 1\n1e-6 2\n")
    with pytest.raises(MeasureError):
        read_table(str(path), ["current"])


# PULSE CHARGES

def square_pulse(cathodic, anodic, spikes):
    """Phases with 10 ns ramps centred on the edges, plus spikes of known charge (time, charge) 100 ns wide."""
    time = np.linspace(0, 230 * US, 230001)
    ramp = 5e-9
    corners, levels = [0.0], [0.0]
    for rise, fall, level in ((EDGES[0], EDGES[1], -cathodic), (EDGES[2], EDGES[3], anodic)):
        corners += [rise - ramp, rise + ramp, fall - ramp, fall + ramp]
        levels += [0.0, level, level, 0.0]
    current = np.interp(time, corners + [time[-1]], levels + [0.0])
    for at, charge in spikes:
        current += np.where((time >= at) & (time < at + 0.1 * US), charge / (0.1 * US), 0.0)
    return time, current


def test_phase_and_edge_charges_known_answer():
    time, current = square_pulse(120e-6, 121e-6, [(5.5 * US, 3 * PC), (105.2 * US, -1 * PC),
                                                 (107.5 * US, -2 * PC)])
    result = pulse_charges(time, current, *EDGES)
    assert result["i_cath"] == pytest.approx(-120e-6, rel=1e-6)
    assert result["i_anod"] == pytest.approx(121e-6, rel=1e-6)
    assert result["q_cath"] == pytest.approx(-12000 * PC + 2 * PC, abs=0.02 * PC)
    assert result["q_anod"] == pytest.approx(12100 * PC - 2 * PC, abs=0.02 * PC)
    assert result["q_cath_open"] == pytest.approx(3 * PC, abs=0.02 * PC)
    assert result["q_cath_close"] == pytest.approx(-1 * PC, abs=0.02 * PC)
    assert result["q_anod_open"] == pytest.approx(-2 * PC, abs=0.02 * PC)
    assert result["q_anod_close"] == pytest.approx(0, abs=0.02 * PC)


def test_swapped_phase_sign_fails():
    time, current = square_pulse(120e-6, 120e-6, [])
    with pytest.raises(MeasureError):
        pulse_charges(time, -current, *EDGES)


def test_edges_out_of_order_fail():
    time, current = square_pulse(120e-6, 120e-6, [])
    with pytest.raises(MeasureError):
        pulse_charges(time, current, EDGES[2], EDGES[3], EDGES[0], EDGES[1])


def test_mismatch_known_answer_and_sign():
    assert mismatch_pct(-100 * PC, 101 * PC) == pytest.approx(1.0)
    assert mismatch_pct(-100 * PC, 99 * PC) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        mismatch_pct(100 * PC, -101 * PC)


def test_worst_in_both_orders():
    assert worst({(1, 0): 0.1, (2, 0): -0.3}) == ((2, 0), -0.3)
    assert worst({(2, 0): -0.3, (1, 0): 0.1}) == ((2, 0), -0.3)
    with pytest.raises(MeasureError):
        worst({})


def test_edge_terms_from_two_codes():
    def charges(current, sign):
        return {f"i_{phase}": sign * current if phase == "cath" else current * 1.001
                for phase in ("cath", "anod")} | {
            "q_cath_open": 0.5 * PC + 20e-9 * (sign * current), "q_cath_close": -0.1 * PC,
            "q_anod_open": -0.2 * PC + 3e-9 * current * 1.001, "q_anod_close": 0.1 * PC}
    found = edge_parameters(charges(120e-6, -1), charges(24e-6, -1), 1)
    assert found["q_cath_open_1"] == pytest.approx(0.5 * PC, rel=1e-6)
    assert found["shift_cath_open_1"] == pytest.approx(20e-9, rel=1e-6)
    assert found["q_anod_open_1"] == pytest.approx(-0.2 * PC, rel=1e-6)
    assert found["shift_anod_open_1"] == pytest.approx(3e-9, rel=1e-6)
    assert found["shift_cath_close_1"] == pytest.approx(0, abs=1e-15)
    with pytest.raises(MeasureError):
        edge_parameters(charges(120e-6, -1), charges(119e-6, -1), 1)


# TRIM SEARCH

def test_search_finds_the_last_code_with_the_sink_stronger():
    assert trim_search(lambda trim: trim < 37.4) == 37
    assert trim_search(lambda trim: trim < 5.2) == 5
    assert trim_search(lambda trim: trim < 60.9) == 60


def test_search_refuses_a_reversed_comparator():
    with pytest.raises(MeasureError):
        trim_search(lambda trim: trim > 37.4)


def test_search_refuses_a_balance_outside_the_span():
    with pytest.raises(MeasureError):
        trim_search(lambda trim: True)
    with pytest.raises(MeasureError):
        trim_search(lambda trim: False)


def scripted(answers):
    """A comparator answering from a list of (trim asked, answer)."""
    calls = iter(answers)

    def answer(trim):
        asked, reply = next(calls)
        assert trim == asked
        return reply
    return answer


def test_failed_pair_steps_down_and_accepts():
    # search reads 1 at 32 and 0 above, so it ends at 32; both trials of the pair read 0,
    # so the pair steps down to 31 and 32 and accepts 31
    answers = [(32, 1), (48, 0), (40, 0), (36, 0), (34, 0), (33, 0),
               (32, 0), (33, 0), (31, 1), (32, 0)]
    answers += [(0 if sign else 63, sign) for sign in CHECK_SIGNS]
    assert trim_search(scripted(answers)) == 31


def test_wrong_end_code_answer_refuses():
    answers = [(32, 1), (48, 0), (40, 0), (36, 0), (34, 0), (33, 0), (32, 1), (33, 0),
               (0, 1), (63, 1)]
    with pytest.raises(MeasureError):
        trim_search(scripted(answers))


# PULSE SEQUENCE

def test_sequence_is_fixed_and_in_range():
    codes, ranges = pulse_sequence(10000, 1)
    again, _ = pulse_sequence(10000, 1)
    assert np.array_equal(codes, again)
    assert codes.min() == 1 and codes.max() == 15
    assert set(ranges) == {0, 1, 2}


# CONTROLLER ON THE MODEL'S TABLES

LOGIC_LOG = """FAIL at 1.000 us: range 0: trim 30 off the model's balance
bench complete
failures = 1
unknown_outputs = 0
calibrations = 27
refused = 0
off_balance = 1
trim_r0 = 31
trim_r1 = 32
trim_r2 = 30
window_us = 6.00
"""


def test_logic_log_is_read():
    figures = read_logic(LOGIC_LOG)
    assert figures["failures"] == 1 and figures["off_balance"] == 1
    assert (figures["trim_r0"], figures["trim_r1"], figures["trim_r2"]) == (31, 32, 30)


def test_logic_log_unfinished_or_short_fails():
    with pytest.raises(MeasureError):
        read_logic(LOGIC_LOG.replace("bench complete\n", ""))
    with pytest.raises(MeasureError):
        read_logic(LOGIC_LOG.replace("refused = 0\n", ""))
    with pytest.raises(MeasureError):
        read_logic(LOGIC_LOG.replace("calibrations = 27", "calibrations = x"))


def test_logic_log_fail_lines_must_match_the_count():
    with pytest.raises(MeasureError):
        read_logic(LOGIC_LOG.replace("failures = 1", "failures = 0"))
    with pytest.raises(MeasureError):
        read_logic("FAIL at 2.000 us: another\n" + LOGIC_LOG)
