import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_parallel  # noqa: E402


def run(text):
    out, dropped = merge_parallel.reduce(text.strip().splitlines())
    return [line for line in out if line.startswith("XM")], dropped


def fields(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_parallel_units_merge_with_orientation():
    devices, dropped = run("""
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=4 l=20
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=6 pd=60 as=3 ps=30 w=4 l=20
C0 A VSS 1.5f
.ends cell
""")
    assert dropped == 0
    assert len(devices) == 1
    values = fields(devices[0])
    assert devices[0].split()[1:3] == ["A", "G"]
    assert float(values["ad"]) == pytest.approx(2.0)
    assert float(values["as"]) == pytest.approx(4.0)
    assert float(values["pd"]) == pytest.approx(20.0)
    assert values["m"] == "2" and values["mult"] == "2"


def test_shorted_dummy_dropped_and_sizes_kept_apart():
    devices, dropped = run("""
.subckt cell A G VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=443 pd=3.25k as=1 ps=1 w=4 l=20
X1 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=20
X2 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=20
.ends cell
""")
    assert dropped == 1
    assert len(devices) == 2
    assert {fields(line)["w"] for line in devices} == {"4", "8"}


def test_suffix_numbers():
    assert merge_parallel.spice_number("3.25k") == pytest.approx(3250.0)
    assert merge_parallel.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert merge_parallel.spice_number("2meg") == pytest.approx(2e6)


@pytest.mark.parametrize("text", [
    ".subckt cell A G\nX0 A G A A nfet w=1 l=1\n",
    ".subckt cell A G\nX0 A G B B nfet w=one l=1\n.ends\n",
    ".subckt cell A G\nX0 A G B B nfet l=1\n.ends\n",
    ".subckt cell A G\nR0 A G 1k\n.ends\n",
    "",
])
def test_garbled_input_fails(text):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.reduce(text.splitlines())


def test_missing_file_fails(tmp_path):
    script = Path(__file__).resolve().parents[1] / "scripts" / "merge_parallel.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
