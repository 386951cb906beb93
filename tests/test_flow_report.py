import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 324.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

MARKER = """violation type: Short
\tsrcs: net:_079_ net:_244_
\tbbox = (41.5600, 96.3200) - (41.7000, 96.4650) on Layer met1
"""


def sta_log(setup, hold, unrouted=0, problems=""):
    return f"""read_sdc controller.sdc
check_setup begin
{problems}check_setup end
worst slack max {setup}
worst slack min {hold}
Startpoint: code_q[2] (rising edge-triggered flip-flop clocked by ph_cath)
           0.28   slack (MET)
unrouted nets {unrouted}
"""


POWER_LOG = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           2.4794e-06 1.5606e-07 8.8289e-10 2.6363e-06  37.9%
----------------------------------------------------------------
Total                5.0323e-06 1.9236e-06 2.6868e-09 6.9586e-06 100.0%
                          72.3%      27.6%       0.0%
logic cells 618 area 5898.2
"""


def write_work(tmp_path, slow, fast, last=0, markers=0, power=POWER_LOG):
    logs = tmp_path / report.LOGS
    reports = tmp_path / report.REPORTS
    sta = tmp_path / "sta"
    for folder in (logs, reports, sta):
        folder.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(last=last))
    (reports / "5_route_drc.rpt").write_text(MARKER * markers)
    (sta / "slow.log").write_text(slow)
    (sta / "fast.log").write_text(fast)
    (sta / "typical.log").write_text(power)
    return tmp_path


def as_dict(lines):
    return {name: float(value) for name, value in lines}


def test_known_answer(tmp_path):
    work = write_work(tmp_path, sta_log(4.7117, 0.6007), sta_log(8.0971, 0.1472))
    values = as_dict(report.figures(work))
    assert values["violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(4.7117)
    assert values["hold_slack_ns"] == pytest.approx(0.1472)
    # 6.9586 uW from 1.8 V
    assert values["controller_current_ua"] == pytest.approx(3.866, abs=0.001)
    assert values["cells"] == 618
    assert values["cell_area_um2"] == pytest.approx(5898.2)


def test_worst_of_both_corners_in_either_order(tmp_path):
    first = as_dict(report.figures(write_work(tmp_path / "a", sta_log(-0.3, 0.9), sta_log(2.0, 0.05))))
    second = as_dict(report.figures(write_work(tmp_path / "b", sta_log(2.0, 0.05), sta_log(-0.3, 0.9))))
    for values in (first, second):
        assert values["setup_slack_ns"] == pytest.approx(-0.3)
        assert values["hold_slack_ns"] == pytest.approx(0.05)


def test_markers_and_unrouted_nets_add_up(tmp_path):
    work = write_work(tmp_path, sta_log(1, 1, unrouted=2), sta_log(1, 1, unrouted=0), last=3, markers=3)
    values = as_dict(report.figures(work))
    assert values["route_drc"] == 3
    assert values["unrouted_nets"] == 2
    assert values["violations"] == 5


def test_marker_count_must_match_the_router(tmp_path):
    work = write_work(tmp_path, sta_log(1, 1), sta_log(1, 1), last=4, markers=3)
    with pytest.raises(report.ReportError):
        report.figures(work)


@pytest.mark.parametrize("slow", [
    sta_log("INF", 0.5),
    sta_log(1.0, 0.5).replace("worst slack min 0.5\n", ""),
    sta_log(1.0, 0.5).replace("unrouted nets 0\n", ""),
    sta_log(1.0, 0.5, problems="Warning: There are 2 unconstrained endpoints.\n"),
    sta_log(1.0, 0.5).replace("check_setup end\n", ""),
    "",
])
def test_garbled_timing_log_fails(tmp_path, slow):
    work = write_work(tmp_path, slow, sta_log(1.0, 0.5))
    with pytest.raises(report.ReportError):
        report.figures(work)


@pytest.mark.parametrize("power", [
    "",
    POWER_LOG.replace("6.9586e-06", "9.9586e-06"),
    POWER_LOG.replace("Total ", "Totals"),
    POWER_LOG.replace("logic cells 618", "logic cells 0"),
    POWER_LOG.replace("logic cells 618 area 5898.2\n", ""),
])
def test_garbled_power_or_cell_report_fails(tmp_path, power):
    work = write_work(tmp_path, sta_log(1, 1), sta_log(1, 1), power=power)
    with pytest.raises(report.ReportError):
        report.figures(work)


def test_unfinished_route_fails(tmp_path):
    work = write_work(tmp_path, sta_log(1, 1), sta_log(1, 1))
    route_log = work / report.LOGS / "5_2_route.log"
    route_log.write_text(route_log.read_text().replace("Complete detail routing", "Stopped"))
    with pytest.raises(report.ReportError):
        report.figures(work)


def test_missing_file_exits_nonzero_and_prints_nothing(tmp_path):
    work = write_work(tmp_path, sta_log(1, 1), sta_log(1, 1))
    (work / "sta" / "fast.log").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), str(work)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_drc_report_fails(tmp_path):
    work = write_work(tmp_path, sta_log(1, 1), sta_log(1, 1))
    (work / report.REPORTS / "5_route_drc.rpt").write_text("Short at met1\n")
    with pytest.raises(report.ReportError):
        report.figures(work)
