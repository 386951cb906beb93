import glob
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
LISTS = sorted(glob.glob(os.path.join(ROOT, "xschem", "lists", "*.list")))


@pytest.mark.parametrize("path", LISTS, ids=[os.path.basename(p) for p in LISTS])
def test_committed_schematic_matches_its_list(tmp_path, path):
    name = os.path.splitext(os.path.basename(path))[0]
    relative = os.path.relpath(path, ROOT)
    subprocess.run([sys.executable, "scripts/xschem_from_list.py", relative,
                    str(tmp_path / f"{name}.sch"), str(tmp_path / f"{name}.sym")], cwd=ROOT, check=True)
    for suffix in ("sch", "sym"):
        with open(os.path.join(ROOT, "xschem", f"{name}.{suffix}")) as committed:
            assert (tmp_path / f"{name}.{suffix}").read_text() == committed.read(), f"{name}.{suffix}"


def test_committed_controller_wrapper_is_current(tmp_path):
    target = tmp_path / "controller.spice"
    subprocess.run([sys.executable, "scripts/controller_wrapper.py", str(target)], cwd=ROOT, check=True)
    with open(os.path.join(ROOT, "spice", "controller.spice")) as committed:
        assert target.read_text() == committed.read()
