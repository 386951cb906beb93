import os
import re
import subprocess

import pytest

DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "mirror_step.sp")

# A stand-in core with an exact ratio of 0.92125 + 0.0025 x TRIM: a leg counts as on when its
# cascode gate is more than 0.8 V below VDDS.
STAND_IN = """
.param vdd=5
.subckt mirror_core VDDS VSS FEED VCP CG_T5 CG_T4 CG_T3 CG_T2 CG_T1 CG_T0 CG_HALF OUT BIAS_ON
RFEED VDDS FEED 10k
BOUT VDDS OUT I = {scale} * 120u * (0.92125 + 0.0025 * ({t5} * ((v(vdds) - v(cg_t5)) > 0.8 ? 1 : 0)
+ + 16 * ((v(vdds) - v(cg_t4)) > 0.8 ? 1 : 0) + 8 * ((v(vdds) - v(cg_t3)) > 0.8 ? 1 : 0)
+ + 4 * ((v(vdds) - v(cg_t2)) > 0.8 ? 1 : 0) + 2 * ((v(vdds) - v(cg_t1)) > 0.8 ? 1 : 0)
+ + {sign} * ((v(vdds) - v(cg_t0)) > 0.8 ? 1 : 0)))
.ends
"""


def run(tmp_path, t5=32, sign=1, scale=1):
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    core = STAND_IN.format(t5=t5, sign=sign, scale=scale)
    deck = "\n".join([lines[0], core] + lines[1:]) + "\n"
    path = tmp_path / "mirror_step.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)", result.stdout, re.M):
        figures.setdefault(name, []).append(value)
    return figures


def test_exact_steps(tmp_path):
    figures = run(tmp_path)
    assert [float(v) for v in figures["step_pct"]] == pytest.approx([0.25, 0.25], abs=1e-6)
    assert float(figures["ratio_low_pct"][0]) == pytest.approx(-7.875, abs=1e-6)
    assert float(figures["ratio_high_pct"][0]) == pytest.approx(7.875, abs=1e-6)


@pytest.mark.parametrize("t5, least, greatest", [(33, 0.25, 0.5), (31, 0.0, 0.25)])
def test_major_carry_picked(tmp_path, t5, least, greatest):
    figures = run(tmp_path, t5=t5)
    assert float(figures["step_min_pct"][0]) == pytest.approx(least, abs=1e-6)
    assert float(figures["step_max_pct"][0]) == pytest.approx(greatest, abs=1e-6)


def test_swapped_leg_gives_negative_step(tmp_path):
    figures = run(tmp_path, sign=-1)
    assert float(figures["step_min_pct"][0]) == pytest.approx(-0.25, abs=1e-6)


def test_dead_output_fails(tmp_path):
    figures = run(tmp_path, scale=0)
    assert figures["step_pct"] == ["failed"]
    assert "step_max_pct" not in figures
