# ----------------------------------------------------------------------------
# test_flow.py  --  flow figures on cut-down runs of both designs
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
    # column logic: worst setup at slow, worst hold at fast; 2 DRC errors and
    # 1 antenna net; the flow's own clkdlybuf output buffer is not one of the
    # kept cells. Sequencer: worst setup and hold at slow; 1 DRC error and 3
    # antenna nets. Setup from the column logic, hold from the sequencer.
    assert flow.main([str(copy_case(tmp_path))]) == 0
    assert printed(capsys) == {"route_violations": "7", "setup_slack_ns": "12.3456",
                               "hold_slack_ns": "0.125", "delay_cells_kept": "3",
                               "route_violations_column_logic": "3",
                               "setup_slack_column_logic_ns": "12.3456",
                               "hold_slack_column_logic_ns": "0.2477",
                               "route_violations_sequencer": "4",
                               "setup_slack_sequencer_ns": "30.5",
                               "hold_slack_sequencer_ns": "0.125"}


@pytest.mark.parametrize("lines, setup, hold", [
    # sequencer worse in setup, column logic (12.3456, 0.2477) in hold
    (["slow setup 6.0", "slow hold 0.5", "fast setup 9.0", "fast hold 0.75"], "6", "0.2477"),
    # column logic worse in setup, sequencer in hold, below zero
    (["slow setup 30.0", "slow hold 0.5", "fast setup 40.0", "fast hold -0.125"], "12.3456", "-0.125"),
])
def test_worst_over_designs(tmp_path, capsys, lines, setup, hold):
    work = copy_case(tmp_path)
    flow.paths(work)["sequencer"]["slack"].write_text("\n".join(lines) + "\n")
    assert flow.main([str(work)]) == 0
    found = printed(capsys)
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == (setup, hold)


@pytest.mark.parametrize("column_logic, sequencer", [
    ((0, 3.5, 0.25), (2, 7.0, -0.5)),
    ((2, 7.0, -0.5), (0, 3.5, 0.25)),
])
def test_worst_designs_both_orders(column_logic, sequencer):
    found = {"column_logic": column_logic, "sequencer": sequencer}
    assert flow.worst_designs(found) == (2, 3.5, -0.5)
    assert flow.worst_designs(dict(reversed(found.items()))) == (2, 3.5, -0.5)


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
    routed = flow.paths(work)["column_logic"]["routed"]
    text = routed.read_text()
    routed.write_text(text.replace("clkdlybuf4s50_1 \\counter.enable_delay_2", "clkdlybuf4s25_1 \\counter.enable_delay_2"))
    assert flow.main([str(work)]) == 0
    assert printed(capsys)["delay_cells_kept"] == "2"


@pytest.mark.parametrize("design, report", [
    ("column_logic", "slack"), ("column_logic", "route"), ("column_logic", "synth"),
    ("column_logic", "routed"), ("sequencer", "slack"), ("sequencer", "route"),
])
def test_missing_report_fails(tmp_path, capsys, design, report):
    work = copy_case(tmp_path)
    flow.paths(work)[design][report].unlink()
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
    flow.paths(work)["column_logic"][report].write_text(text)
    assert flow.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("design", flow.DESIGNS)
def test_missing_design_fails(tmp_path, capsys, design):
    work = copy_case(tmp_path)
    shutil.rmtree(work / design)
    assert flow.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("report, text", [
    ("slack", "slow setup 30.5\nslow hold 0.1\nfast setup 41.7\n"),
    ("slack", "slow setup 30.5\nslow hold 0.1\nfast setup 41.7\nfast hold INF\n"),
    ("route", '{"detailedroute__route__drc_errors": 0}'),
    ("route", "[]"),
])
def test_garbled_sequencer_report_fails(tmp_path, capsys, report, text):
    work = copy_case(tmp_path)
    flow.paths(work)["sequencer"][report].write_text(text)
    assert flow.main([str(work)]) == 1
    assert capsys.readouterr().out == ""
