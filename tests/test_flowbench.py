import shutil
from pathlib import Path

import pytest

from keesar.flowbench import (FlowReportError, read_drc_report, read_final_log, read_final_report,
                              read_route_log, read_run)

CASES = Path(__file__).parent / "cases" / "flow"


def flow_folder(tmp_path, drc="route_drc.rpt"):
    reports = tmp_path / "reports" / "sky130hd" / "keesar_sar" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "keesar_sar" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / "finish_worst_first.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "report.log", logs / "6_report.log")
    return tmp_path


def test_known_answer(tmp_path):
    figures = read_run(flow_folder(tmp_path))
    # two routing violations, one antenna net, one slew and two capacitance violations
    assert figures == {"violations": 6, "setup_slack_ns": 1.84, "hold_slack_ns": 0.17,
                       "area_um2": 2564.0, "cell_count": 262}


@pytest.mark.parametrize("case", ["finish_worst_first.rpt", "finish_worst_last.rpt"])
def test_worst_slack_in_either_order(case):
    final = read_final_report(CASES / case)
    assert (final["setup_slack_ns"], final["hold_slack_ns"]) == (1.84, 0.17)


def test_missing_section_fails():
    with pytest.raises(FlowReportError, match="path_delay min"):
        read_final_report(CASES / "finish_no_hold.rpt")


def test_garbled_slack_fails():
    with pytest.raises(FlowReportError, match="0.3O"):
        read_final_report(CASES / "finish_garbled.rpt")


def test_router_report_and_log():
    assert read_drc_report(CASES / "route_drc.rpt") == 2
    assert read_route_log(CASES / "route.log") == (2, 1)
    with pytest.raises(FlowReportError, match="line 3"):
        read_drc_report(CASES / "route_drc_garbled.rpt")


def test_router_report_against_its_log(tmp_path):
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    folder = tmp_path / "run"
    flow_folder(folder)
    shutil.copy(empty, folder / "reports" / "sky130hd" / "keesar_sar" / "base" / "5_route_drc.rpt")
    with pytest.raises(FlowReportError, match="lists 0 violations and its log 2"):
        read_run(folder)


def test_one_corner_fails(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text("".join(line for line in (CASES / "report.log").open() if "-corner fast" not in line))
    with pytest.raises(FlowReportError, match="corners"):
        read_final_log(log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing report"):
        read_run(tmp_path)
