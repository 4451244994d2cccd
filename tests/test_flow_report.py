"""Tests of the routed-block report."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def write_case(folder, name, text=None):
    path = folder / name
    path.write_text(case(name) if text is None else text)
    return str(path)


def run_report(folder, capsys, **texts):
    names = {"slow": "check_slow.log", "fast": "check_fast.log", "layout": "check_layout.log",
             "drc": "route_drc_0.rpt", "metrics": "route_metrics_0.json"}
    paths = {key: write_case(folder, name, texts.get(key)) for key, name in names.items()}
    status = report.main([f"--{key}={path}" for key, path in paths.items()])
    return status, capsys.readouterr()


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_slack_of_each_corner():
    print("reading the slow and fast session logs")
    assert report.parse_timing(case("check_slow.log")) == (996.5069, 0.5921)
    assert report.parse_timing(case("check_fast.log")) == (998.1871, 0.1068)


def test_clean_block_gives_fast_hold_and_no_violations(tmp_path, capsys):
    status, output = run_report(tmp_path, capsys)
    assert status == 0
    assert figures(output.out) == {"worst_slack_ns": 0.1068, "violations": 0}
    assert "worst: fast hold" in output.out


@pytest.mark.parametrize("slow_hold, fast_hold, corner", [("-0.0500", "0.1068", "slow"), ("0.5921", "-0.0200", "fast")])
def test_worst_hold_taken_from_either_corner(tmp_path, capsys, slow_hold, fast_hold, corner):
    slow = case("check_slow.log").replace("worst slack min 0.5921", f"worst slack min {slow_hold}")
    fast = case("check_fast.log").replace("worst slack min 0.1068", f"worst slack min {fast_hold}")
    status, output = run_report(tmp_path, capsys, slow=slow, fast=fast)
    assert status == 0
    assert figures(output.out)["worst_slack_ns"] == pytest.approx(min(float(slow_hold), float(fast_hold)))
    assert f"worst: {corner} hold" in output.out


@pytest.mark.parametrize("slow_setup, fast_setup", [("-3.5000", "-1.2500"), ("-1.2500", "-3.5000")])
def test_worst_setup_taken_from_either_corner(tmp_path, capsys, slow_setup, fast_setup):
    slow = case("check_slow.log").replace("worst slack max 996.5069", f"worst slack max {slow_setup}")
    fast = case("check_fast.log").replace("worst slack max 998.1871", f"worst slack max {fast_setup}")
    status, output = run_report(tmp_path, capsys, slow=slow, fast=fast)
    assert status == 0
    assert figures(output.out)["worst_slack_ns"] == -3.5
    assert "setup" in output.out.splitlines()[-3]


def test_drc_antenna_and_unrouted_add_up(tmp_path, capsys):
    layout = (case("check_layout.log")
              .replace("Found 0 net violations", "Found 3 net violations")
              .replace("unrouted nets 0 of 77", "unrouted nets 2 of 77"))
    status, output = run_report(tmp_path, capsys, layout=layout, drc=case("route_drc_8.rpt"),
                                metrics=case("route_metrics_8.json"))
    assert status == 0
    assert figures(output.out)["violations"] == 8 + 3 + 2
    assert "drc: 8 detailed routing violations" in output.out


def test_drc_report_and_metrics_must_agree():
    print("checking that the DRC report and the route metrics are compared")
    assert report.count_drc(case("route_drc_8.rpt"), {"detailedroute__route__drc_errors": 8}) == 8
    with pytest.raises(report.ReportError):
        report.count_drc(case("route_drc_8.rpt"), {"detailedroute__route__drc_errors": 0})
    with pytest.raises(report.ReportError):
        report.count_drc("", {"detailedroute__route__drc_errors": 8})
    with pytest.raises(report.ReportError):
        report.count_drc(case("route_drc_8.rpt"), {})


@pytest.mark.parametrize("key, text", [
    ("slow", ""),
    ("fast", case("check_fast.log").replace("worst slack min 0.1068", "worst slack min INF")),
    ("slow", case("check_slow.log").replace("worst slack max 996.5069", "worst slack max 99x.5")),
    ("fast", case("check_fast.log").replace("worst slack max 998.1871\n", "")),
    ("slow", case("check_slow.log").replace("check_setup end", "")),
    ("slow", case("check_slow.log").replace("check_setup end", "Warning: There are 1 unconstrained endpoints.\ncheck_setup end")),
    ("fast", case("check_fast.log").replace("check_setup begin", "[WARNING STA-0366] port 'cmpx' not found.\ncheck_setup begin")),
    ("layout", case("check_layout.log").replace("[INFO ANT-0002] Found 0 net violations.\n", "")),
    ("layout", case("check_layout.log").replace("unrouted nets 0 of 77", "unrouted nets 0 of 0")),
    ("layout", case("check_layout.log").replace("unrouted nets 0 of 77", "unrouted nets none")),
    ("drc", "violation summary: garbled\n"),
    ("metrics", "{\"detailedroute__route__drc_errors\": "),
    ("metrics", "[0]"),
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, key, text):
    status, output = run_report(tmp_path, capsys, **{key: text})
    assert status != 0
    assert " = " not in output.out
    assert "flow report:" in output.err


def test_missing_file_fails(tmp_path, capsys):
    status = report.main(["--slow", str(tmp_path / "none.log"), "--fast", str(tmp_path / "none.log"),
                          "--layout", str(tmp_path / "none.log"), "--drc", str(tmp_path / "none.rpt"),
                          "--metrics", str(tmp_path / "none.json")])
    output = capsys.readouterr()
    assert status != 0
    assert "can't read" in output.err
