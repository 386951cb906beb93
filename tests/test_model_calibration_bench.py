import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
from measure import read_logic, trim_search  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
STEP = 0.0025


def balance_table(shift):
    """Source minus sink of an ideal mirror at code 15 of each range, balance moved by shift steps."""
    table = []
    for span in range(3):
        full = 60e-6 * 2 ** span
        table.append([(0.92125 + STEP * (trim - shift[span]) - 1) * full for trim in range(64)])
    return table


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("bench") / "tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", os.path.join(ROOT, "tests", "rtl"), "-o", path,
                    os.path.join(ROOT, "rtl", "controller.sv"),
                    os.path.join(ROOT, "tests", "rtl", "tb_model_calibration.sv")], check=True)
    return path


def run(program, folder, table, trims, lines=None):
    path = folder / "table.txt"
    rows = [f"{span} {trim} {value:.9e}" for span, values in enumerate(table) for trim, value in enumerate(values)]
    path.write_text("\n".join(rows[:lines] if lines else rows) + "\n")
    done = subprocess.run(["vvp", "-n", program, f"+table={path}", "+seed=1"]
                          + [f"+trim{span}={trim}" for span, trim in enumerate(trims)],
                          capture_output=True, text=True, check=True)
    return read_logic(done.stdout)


def test_controller_lands_on_the_table_balance(program, tmp_path):
    table = balance_table((0.0, 10.3, -12.6))
    trims = [trim_search(lambda trim, values=values: values[trim] < 0) for values in table]
    assert trims == [31, 41, 18]
    figures = run(program, tmp_path, table, trims)
    assert figures["failures"] == 0 and figures["calibrations"] == 27
    assert [figures[f"trim_r{span}"] for span in range(3)] == trims


def test_a_wrong_expected_trim_fails(program, tmp_path):
    table = balance_table((0.0, 10.3, -12.6))
    figures = run(program, tmp_path, table, [31, 40, 18])
    assert figures["failures"] == 1 and figures["trim_r1"] == 41
    figures = run(program, tmp_path, table, [31, 42, 18])
    assert figures["failures"] == 1


def test_a_short_table_fails(program, tmp_path):
    table = balance_table((0.0, 0.0, 0.0))
    figures = run(program, tmp_path, table, [31, 31, 31], lines=150)
    assert figures["failures"] >= 1


def test_a_balance_on_a_step_passes_either_side(program, tmp_path):
    table = balance_table((-0.4996, -0.4996, -0.4996))
    trims = [trim_search(lambda trim, values=values: values[trim] < 0) for values in table]
    assert trims == [31, 31, 31]
    figures = run(program, tmp_path, table, trims)
    assert figures["failures"] == 0 and figures["window_us"] == 14
