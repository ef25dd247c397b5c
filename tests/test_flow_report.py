from pathlib import Path

import pytest

from tools import flow_report

CASES = Path(__file__).parent / "cases"
TIMING = CASES / "flow_timing.rpt"
ROUTE = CASES / "flow_route.log"


def path(corner, slack, group="clk"):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return [
        "Startpoint: cmp (input port clocked by clk)",
        f"Path Group: {group}",
        f"Corner: {corner}",
        f"{slack:12.4f}   slack ({verdict})",
        "",
    ]


def report(tmp_path, setup, hold, check=(), end=True):
    lines = ["== check_setup", *check, "== setup slow"]
    lines += [line for corner, slack in setup for line in path(corner, slack)]
    lines.append("== hold fast")
    lines += [line for corner, slack in hold for line in path(corner, slack)]
    if end:
        lines.append("== end")
    file = tmp_path / "timing.rpt"
    file.write_text("\n".join(lines) + "\n")
    return file


def write(tmp_path, text, name="route.log"):
    file = tmp_path / name
    file.write_text(text)
    return file


# KNOWN ANSWERS
def test_case_report():
    figures = flow_report.timing(TIMING)
    assert figures["setup"] == pytest.approx(997.6864, abs=1e-4)
    assert figures["hold"] == pytest.approx(0.0928, abs=1e-4)


def test_case_route_log_takes_the_last_count():
    assert flow_report.route_violations(ROUTE) == 0


def test_violated_slack_keeps_its_sign(tmp_path):
    file = report(tmp_path, [("slow", -0.5844), ("slow", 2.0)], [("fast", 0.05), ("fast", -0.0123)])
    assert flow_report.timing(file) == pytest.approx({"setup": -0.5844, "hold": -0.0123})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_path_in_either_order(tmp_path, order):
    file = report(tmp_path, [("slow", 3.5), ("slow", 1.25)][::order], [("fast", 0.4), ("fast", 0.2)][::order])
    assert flow_report.timing(file) == pytest.approx({"setup": 1.25, "hold": 0.2})


@pytest.mark.parametrize("counts, expected", [((56, 16, 0), 0), ((0, 16, 7), 7)])
def test_last_route_count_in_either_order(tmp_path, counts, expected):
    text = "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)
    file = write(tmp_path, text + flow_report.COMPLETE + "\n")
    assert flow_report.route_violations(file) == expected


def test_main_prints_figures(capsys):
    assert flow_report.main(["--timing", str(TIMING), "--route", str(ROUTE)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 997.6864",
        "hold_slack_ns = 0.0928",
        "route_violations = 0",
    ]


# MISSING OR GARBLED INPUT
def test_path_at_the_wrong_corner_fails(tmp_path):
    file = report(tmp_path, [("slow", 1.0), ("fast", 2.0)], [("fast", 0.1)])
    with pytest.raises(ValueError, match="corner slow"):
        flow_report.timing(file)


def test_truncated_report_fails(tmp_path):
    file = report(tmp_path, [("slow", 1.0)], [("fast", 0.1)], end=False)
    with pytest.raises(ValueError, match="== end"):
        flow_report.timing(file)


def test_missing_section_fails(tmp_path):
    text = TIMING.read_text().replace("== hold fast", "== hold typ")
    with pytest.raises(ValueError, match="hold fast"):
        flow_report.timing(write(tmp_path, text, "timing.rpt"))


def test_garbled_slack_fails(tmp_path):
    text = TIMING.read_text().replace("0.0928   slack (MET)", "0.09x8   slack (MET)")
    with pytest.raises(ValueError, match="corner fast"):
        flow_report.timing(write(tmp_path, text, "timing.rpt"))


def test_no_paths_fails(tmp_path):
    file = write(tmp_path, "== check_setup\n== setup slow\nNo paths found.\n== hold fast\nNo paths found.\n== end\n")
    with pytest.raises(ValueError, match="no constrained path"):
        flow_report.timing(file)


def test_unconstrained_endpoint_fails(tmp_path):
    file = report(tmp_path, [("slow", 1.0)], [("fast", 0.1)], check=["Warning: There is 1 unconstrained endpoint."])
    with pytest.raises(ValueError, match="check_setup"):
        flow_report.timing(file)


def test_route_log_without_count_fails(tmp_path):
    with pytest.raises(ValueError, match="violation count"):
        flow_report.route_violations(write(tmp_path, "[INFO DRT-0194] Start detail routing.\n"))


def test_route_stopped_before_completion_fails(tmp_path):
    text = ROUTE.read_text().replace(flow_report.COMPLETE, "")
    with pytest.raises(ValueError, match="does not complete"):
        flow_report.route_violations(write(tmp_path, text))


def test_missing_files_fail_main(tmp_path, capsys):
    assert flow_report.main(["--timing", str(tmp_path / "none.rpt"), "--route", str(ROUTE)]) == 1
    assert flow_report.main(["--timing", str(TIMING), "--route", str(tmp_path / "none.log")]) == 1
    assert capsys.readouterr().out == ""
