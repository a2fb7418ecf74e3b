# ----------------------------------------------------------------------------
# test_flow.py  Figures of the controller's final layout
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from pura import flow
from pura.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def report():
    return (CASES / "ctl_sta.log").read_text()


@pytest.fixture
def logs(tmp_path):
    folder = tmp_path / "logs"
    folder.mkdir()
    (folder / "1_2_yosys.log").write_text("Elapsed time: 0:02.19[h:]min:sec. CPU time: user 1.94\n")
    (folder / "5_2_route.log").write_text("Elapsed time: 1:05.50[h:]min:sec. CPU time: user 60.1\n")
    return folder


@pytest.fixture
def markers(tmp_path):
    path = tmp_path / "drc.rpt"
    path.write_text("")
    return path


def test_known_figures(report, markers, logs):
    found = flow.figures(report, markers, logs)
    assert found["setup_slack_ns"] == 30491.34
    assert found["hold_slack_ns"] == 0.11
    assert found["hold_slow_ns"] == 0.31
    assert found["cell_area_um2"] == 1356
    assert found["drc_violations"] == 0
    assert found["ungated_pins"] == 0
    assert found["flow_s"] == pytest.approx(67.69)


def test_worst_corner_either_way(report, markers, logs):
    slower = report.replace("asynchronous                            0.31", "asynchronous                           -0.05")
    assert flow.figures(slower, markers, logs)["hold_slack_ns"] == -0.05
    faster = report.replace("clock                                30515.46", "clock                                30001.00")
    assert flow.figures(faster, markers, logs)["setup_slack_ns"] == 30001.00


def test_ungated_pins(report, markers, logs):
    buffered = report.replace("== load AUTO sky130_fd_sc_hd__nand2_1 EN", "== load AUTO sky130_fd_sc_hd__buf_1 ")
    assert flow.figures(buffered, markers, logs)["ungated_pins"] == 1
    shared = report.replace("== load CLK sky130_fd_sc_hd__nand2_1 EN", "== load CLK sky130_fd_sc_hd__nand2_1 EN\n== load CLK sky130_fd_sc_hd__inv_1 ")
    assert flow.figures(shared, markers, logs)["ungated_pins"] == 1
    other = report.replace("== load CLK sky130_fd_sc_hd__nand2_1 EN", "== load CLK sky130_fd_sc_hd__nand2_1 RANGE")
    assert flow.figures(other, markers, logs)["ungated_pins"] == 1


def test_route_markers(report, markers, logs):
    markers.write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n  srcs: net3\n")
    assert flow.figures(report, markers, logs)["drc_violations"] == 2
    markers.write_text("something else\n")
    with pytest.raises(MeasurementError, match="no violation that could be read"):
        flow.figures(report, markers, logs)


def test_missing_pieces(report, markers, logs):
    with pytest.raises(MeasurementError):
        flow.figures(report.replace("== slack fast min", "== other"), markers, logs)
    with pytest.raises(MeasurementError, match="did not finish"):
        flow.figures(report.replace("== drc done", ""), markers, logs)
    with pytest.raises(MeasurementError, match="design area"):
        flow.figures(report.replace("Design area", "Area"), markers, logs)
    (logs / "6_report.log").write_text("no time here\n")
    with pytest.raises(MeasurementError, match="elapsed time"):
        flow.figures(report, markers, logs)


def test_missing_database(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        flow.measure(run=tmp_path, logs=tmp_path)
