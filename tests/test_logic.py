import pytest

from sikel.logic import bench_counts, drc_violations, reset_counts, timing_figures
from sikel.waveform import MeasurementError

BENCH = """\
coverage: PD asserted 30/30/30/30 times in synchroniser/run count/ready count/ready
sequencer bench: checks = 11328 failures = 31
wakeup_tb.sv:194: $finish called at 277168735 (1ps)
"""

RESET = "sequencer reset: samples = 150568 unknown_outputs = 7\n"


def test_bench_counts():
    assert bench_counts(BENCH) == {"checks": 11328, "failures": 31}


def test_reset_counts():
    assert reset_counts(RESET) == {"samples": 150568, "unknown_outputs": 7}


@pytest.mark.parametrize("text", [
    "",
    "sequencer bench: checks = 11328\n",
    "sequencer bench: failures = 0 checks = 11328\n",
    "sequencer bench: checks = 11328 failures = x\n",
    "sequencer bench: checks = -3 failures = 0\n",
    "sequencer bench: checks = 10 failures = 11\n",
    BENCH + BENCH,
])
def test_bench_summary_missing_or_garbled(text):
    with pytest.raises(MeasurementError):
        bench_counts(text)


@pytest.mark.parametrize("text", [
    "",
    BENCH,
    "sequencer reset: samples = 0 unknown_outputs = 0\n",
    "sequencer reset: samples = 10 unknown_outputs = 0 extra\n",
])
def test_reset_summary_missing_or_garbled(text):
    with pytest.raises(MeasurementError):
        reset_counts(text)


CORNERS = ("slow", "fast")


def timing_lines(slow_setup, fast_setup, slow_hold, fast_hold, late=1.05, early=0.95):
    lines = []
    for corner, setup, hold in (("slow", slow_setup, slow_hold), ("fast", fast_setup, fast_hold)):
        lines.append(f"timing {corner} max slack {setup} arrival {0.4 * late:.6f} plain 0.400000"
                     " from pd to count[2]/RESET_B")
        lines.append(f"timing {corner} min slack {hold} arrival {0.8 * early:.6f} plain 0.800000"
                     " from run/Q to run")
    return "worst slack max 4.1006\n" + "\n".join(lines) + "\n"


def test_timing_known_answer():
    figures = timing_figures(timing_lines(4.1, 4.6, 0.55, 0.08), CORNERS)
    assert figures == {"setup_slack_ns": 4.1, "hold_slack_ns": 0.08, "derate_pct": 5.0}


def test_timing_worst_in_either_corner():
    first = timing_figures(timing_lines(4.1, 4.6, 0.55, 0.08), CORNERS)
    second = timing_figures(timing_lines(4.6, 4.1, 0.08, 0.55), CORNERS)
    assert first["setup_slack_ns"] == second["setup_slack_ns"] == 4.1
    assert first["hold_slack_ns"] == second["hold_slack_ns"] == 0.08
    negative = timing_figures(timing_lines(-0.2, 4.6, 0.3, -0.01), CORNERS)
    assert negative["setup_slack_ns"] == -0.2 and negative["hold_slack_ns"] == -0.01


def derate(late, early):
    return timing_figures(timing_lines(1, 1, 1, 1, late=late, early=early), CORNERS)["derate_pct"]


def test_timing_derate_measured():
    assert derate(1.10, 0.90) == 10.0
    assert derate(1.05, 0.975) == 2.5
    assert derate(1.0, 1.0) == 0.0
    # an early derate above 1 is no derate at all
    assert derate(1.05, 1.05) == -5.0


def test_timing_missing_corner_or_kind():
    text = timing_lines(4.1, 4.6, 0.55, 0.08)
    with pytest.raises(MeasurementError):
        timing_figures("\n".join(line for line in text.split("\n") if "fast min" not in line), CORNERS)
    with pytest.raises(MeasurementError):
        timing_figures("\n".join(line for line in text.split("\n") if "fast" not in line), CORNERS)
    with pytest.raises(MeasurementError):
        timing_figures("", CORNERS)


@pytest.mark.parametrize("bad", [
    "timing slow max slack 4.1 arrival 0.42\n",
    "timing slow max slack abc arrival 0.42 plain 0.4 from pd to run\n",
    "timing slow max slack nan arrival 0.42 plain 0.4 from pd to run\n",
    "timing slow max slack 4.1 arrival 0.42 plain 0 from pd to run\n",
    "timing typical max slack 4.1 arrival 0.42 plain 0.4 from pd to run\n",
    "timing slow max slack 4.1 arrival 0.42 plain 0.4 from pd to run\n",
])
def test_timing_garbled(bad):
    with pytest.raises(MeasurementError):
        timing_figures(timing_lines(4.1, 4.6, 0.55, 0.08) + bad, CORNERS)


DRC = """\
violation type: Short
\tsrcs: net:VDD net:count\\[3\\]
\tbbox = (70.8800, 56.5550) - (71.0800, 56.8450) on Layer Metal2
violation type: Metal2.MinStp
\tsrcs: net:run
\tbbox = (40.1000, 20.0000) - (40.3000, 20.2000) on Layer Metal2
"""


def test_drc_count(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(DRC)
    assert drc_violations(report) == 2
    report.write_text("")
    assert drc_violations(report) == 0


def test_drc_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        drc_violations(tmp_path / "5_route_drc.rpt")
    report = tmp_path / "garbled.rpt"
    report.write_text(DRC + "Number of violations = 2\n")
    with pytest.raises(MeasurementError):
        drc_violations(report)
    report.write_text("\tsrcs: net:run\n")
    with pytest.raises(MeasurementError):
        drc_violations(report)
