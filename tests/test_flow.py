# ----------------------------------------------------------------------------
# test_flow.py  --  flow figures on a cut-down run
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from ourcolsd import flow

CASE = Path(__file__).parent / "cases" / "flow"


def copy_case(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(CASE, work)
    return work


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_known_run(tmp_path, capsys):
    # worst setup at slow, worst hold at fast; 2 DRC errors and 1 antenna net;
    # the flow's own clkdlybuf output buffer is not one of the kept cells
    assert flow.main([str(copy_case(tmp_path))]) == 0
    assert printed(capsys) == {"route_violations": "3", "setup_slack_ns": "12.3456",
                               "hold_slack_ns": "0.2477", "delay_cells_kept": "3"}


@pytest.mark.parametrize("lines", [
    ["slow setup 3.5", "slow hold -0.25", "fast setup 7.0", "fast hold 0.5"],
    ["fast hold 0.5", "fast setup 7.0", "slow hold -0.25", "slow setup 3.5"],
])
def test_worst_slow(tmp_path, lines):
    path = tmp_path / "slack.rpt"
    path.write_text("\n".join(lines) + "\n")
    assert flow.worst_slacks(flow.read_slacks(path)) == (3.5, -0.25)


@pytest.mark.parametrize("lines", [
    ["slow setup 7.0", "slow hold 0.5", "fast setup -3.5", "fast hold 0.25"],
    ["fast setup -3.5", "fast hold 0.25", "slow setup 7.0", "slow hold 0.5"],
])
def test_worst_fast(tmp_path, lines):
    path = tmp_path / "slack.rpt"
    path.write_text("\n".join(lines) + "\n")
    assert flow.worst_slacks(flow.read_slacks(path)) == (-3.5, 0.25)


def test_resized_delay_cell_not_kept(tmp_path, capsys):
    work = copy_case(tmp_path)
    routed = flow.paths(work)["routed"]
    text = routed.read_text()
    routed.write_text(text.replace("clkdlybuf4s50_1 \\counter.enable_delay_2", "clkdlybuf4s25_1 \\counter.enable_delay_2"))
    assert flow.main([str(work)]) == 0
    assert printed(capsys)["delay_cells_kept"] == "2"


@pytest.mark.parametrize("report", ["slack", "route", "synth", "routed"])
def test_missing_report_fails(tmp_path, capsys, report):
    work = copy_case(tmp_path)
    flow.paths(work)[report].unlink()
    assert flow.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("report, text", [
    ("slack", "slow setup 12.3\nslow hold 0.4\nfast setup 20.5\n"),
    ("slack", "slow setup 12.3\nslow hold 0.4\nfast setup 20.5\nfast hold INF\n"),
    ("slack", "slow setup 12.3\nslow hold 0.4\nfast setup 20.5\nfast hold 1000000000000000019884624838656.0000\n"),
    ("slack", "slow setup 12.3\nslow hold 0.4\nfast setup 20.5\nfast hold 0.2\nfast hold 0.3\n"),
    ("slack", "nokit setup 12.3\nslow hold 0.4\nfast setup 20.5\nfast hold 0.2\n"),
    ("slack", ""),
    ("route", '{"detailedroute__route__drc_errors": 0}'),
    ("route", '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}'),
    ("route", '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": -1}'),
    ("route", '{"detailedroute__route__drc_errors": 0,'),
    ("synth", "module column_logic; endmodule\n"),
    ("routed", ""),
])
def test_garbled_report_fails(tmp_path, capsys, report, text):
    work = copy_case(tmp_path)
    flow.paths(work)[report].write_text(text)
    assert flow.main([str(work)]) == 1
    assert capsys.readouterr().out == ""
