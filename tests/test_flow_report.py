import re
import subprocess
import sys
from pathlib import Path

import pytest

from post import flow
from post.measures import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CLEAN_LOG = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"


def case(name):
    return (CASES / name).read_text()


def swap_corners(text):
    return re.sub(r"\b(slow|fast)\b", lambda match: "fast" if match.group(1) == "slow" else "slow", text)


def sections(text):
    parts = re.split(r"(?m)^(?==+\nfinish corner )", text)
    return [part for part in parts if part.strip()]


def work_tree(root, drc="", antennas="", log=CLEAN_LOG, slack=None, sdc=None, finish=None):
    folders = flow.design_folders(root)
    for folder in folders.values():
        folder.mkdir(parents=True)
    (folders["reports"] / "5_route_drc.rpt").write_text(drc)
    (folders["reports"] / "drt_antennas.log").write_text(antennas)
    (folders["logs"] / "5_2_route.log").write_text(log)
    (folders["reports"] / "6_corner_slack.rpt").write_text(case("flow_corner_slack.rpt") if slack is None else slack)
    (folders["results"] / "6_final.sdc").write_text(case("flow_final.sdc") if sdc is None else sdc)
    (folders["reports"] / "6_finish.rpt").write_text(case("flow_finish.rpt") if finish is None else finish)
    return root


def worst(text):
    return flow.worst_by_corner(flow.corner_slacks(text))


def figures(root):
    result = subprocess.run([sys.executable, "-m", "post.flow", str(root)], cwd=ROOT,
                            capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in values.items()}


# KNOWN ANSWER
def test_known_answer(tmp_path):
    root = work_tree(tmp_path, drc=case("flow_route_drc.rpt"), antennas=case("flow_antennas.log"),
                     log=case("flow_route.log"))
    status, values = figures(root)
    assert status == 0
    assert values == {"violations": 3, "slack_slow_ns": pytest.approx(0.415), "slack_fast_ns": pytest.approx(0.2)}


def test_clean_route_has_no_violations(tmp_path):
    status, values = figures(work_tree(tmp_path))
    assert status == 0 and values["violations"] == 0


# WORST SLACK
def test_setup_worst_at_one_corner_and_hold_at_the_other():
    assert worst(case("flow_corner_slack.rpt")) == {"slow": pytest.approx(0.415), "fast": pytest.approx(0.2)}


def test_corners_swapped():
    assert worst(swap_corners(case("flow_corner_slack.rpt"))) == {"slow": pytest.approx(0.2), "fast": pytest.approx(0.415)}


def test_section_order_does_not_matter():
    text = "".join(reversed(sections(case("flow_corner_slack.rpt"))))
    assert worst(text) == {"slow": pytest.approx(0.415), "fast": pytest.approx(0.2)}


def test_violated_slack_is_negative():
    text = case("flow_corner_slack.rpt").replace("0.2000   slack (MET)", "-0.0310   slack (VIOLATED)")
    assert worst(text)["fast"] == pytest.approx(-0.031)


# FAILURES
@pytest.mark.parametrize("report", ["5_route_drc.rpt", "drt_antennas.log", "6_corner_slack.rpt", "6_finish.rpt"])
def test_missing_report_fails(tmp_path, report):
    root = work_tree(tmp_path)
    (flow.design_folders(root)["reports"] / report).unlink()
    status, values = figures(root)
    assert status != 0 and not values


def test_missing_route_log_fails(tmp_path):
    root = work_tree(tmp_path)
    (flow.design_folders(root)["logs"] / "5_2_route.log").unlink()
    assert figures(root)[0] != 0


def test_garbled_slack_line_fails(tmp_path):
    slack = case("flow_corner_slack.rpt").replace("0.7310   slack (MET)", "0.73l0   slack (MET)")
    status, values = figures(work_tree(tmp_path, slack=slack))
    assert status != 0 and not values


def test_garbled_violation_count_fails(tmp_path):
    log = case("flow_route.log").replace("Number of violations = 2.", "Number of violations = two.")
    root = work_tree(tmp_path, drc=case("flow_route_drc.rpt"), antennas=case("flow_antennas.log"), log=log)
    assert figures(root)[0] != 0


def test_report_and_log_disagree():
    with pytest.raises(MeasureError):
        flow.drc_violations("", case("flow_route.log"))
    with pytest.raises(MeasureError):
        flow.antenna_violations("", case("flow_route.log"))


def test_missing_corner_fails():
    text = "".join(part for part in sections(case("flow_corner_slack.rpt")) if "corner fast" not in part)
    with pytest.raises(MeasureError):
        flow.corner_slacks(text)


def test_missing_hold_section_fails():
    text = "".join(part for part in sections(case("flow_corner_slack.rpt")) if "slow report_checks -path_delay min" not in part)
    with pytest.raises(MeasureError):
        flow.corner_slacks(text)


def test_missing_derate_fails(tmp_path):
    sdc = case("flow_final.sdc").replace("set_timing_derate -late 1.0500\n", "")
    assert figures(work_tree(tmp_path, sdc=sdc))[0] != 0


def test_stock_report_must_agree_on_setup(tmp_path):
    finish = case("flow_finish.rpt").replace("worst slack max 0.41", "worst slack max 9.68")
    assert figures(work_tree(tmp_path, finish=finish))[0] != 0
