import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_committed_controller_wrapper_is_current(tmp_path):
    target = tmp_path / "controller.spice"
    subprocess.run([sys.executable, "scripts/controller_wrapper.py", str(target)], cwd=ROOT, check=True)
    with open(os.path.join(ROOT, "spice", "controller.spice")) as committed:
        assert target.read_text() == committed.read()


CORE = {
    "gen_sink.py": ["xschem/sink_dac.sch", "xschem/sink_dac.sym", "xschem/dac_unit.sch", "xschem/dac_unit.sym",
                    "xschem/dac_select.sch", "xschem/dac_select.sym"],
    "gen_mirror.py": ["xschem/source_mirror.sch", "xschem/source_mirror.sym"],
    "gen_benches.py": ["benches/trim.sp", "benches/dnl.sp", "benches/headroom.sp", "benches/reference.sp"],
}


@pytest.mark.parametrize("script", sorted(CORE))
def test_committed_core_files_match_their_generator(tmp_path, script):
    (tmp_path / "xschem").mkdir()
    (tmp_path / "benches").mkdir()
    subprocess.run([sys.executable, os.path.join("scripts", "core", script), str(tmp_path)], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    for name in CORE[script]:
        with open(os.path.join(ROOT, name)) as committed:
            assert (tmp_path / name).read_text() == committed.read(), name
