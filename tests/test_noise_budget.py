import importlib.util
from pathlib import Path

import pytest

from sikel.waveform import MeasurementError

SPEC = importlib.util.spec_from_file_location("noise_budget", Path(__file__).parent.parent / "doc/noise_budget.py")
noise_budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise_budget)


def test_devices_take_their_schematic_names():
    assert noise_budget.device_label("n.xdut.xchain.xpreamp.xmns1.nsg13_lv_nmos") == "preamp MNS1"
    assert noise_budget.device_label("n.xdut.xchain.xshaper.xr3b.nr1") == "shaper R3B"
    assert noise_budget.device_label("n.xdut.xchain.xpreamp.x592.nsg13_lv_pmos") == "preamp 592"
    assert noise_budget.device_label("rrun") == "bench rrun"


def test_band_labels():
    assert noise_budget.band_label((1e3, 1e5)) == "1 kHz to 100 kHz"
    assert noise_budget.band_label((1e7, 1e9)) == "10 MHz to 1 GHz"


def test_a_corner_without_records_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_budget, "ROOT", tmp_path)
    with pytest.raises(MeasurementError, match="no such file"):
        noise_budget.corner_budget("tt")


def test_a_record_without_a_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_budget, "ROOT", tmp_path)
    for bench in ("noise", "front_op"):
        noise_budget.folder(bench, "tt").mkdir(parents=True)
    (noise_budget.folder("noise", "tt") / "post.log").write_text("enc_e = 846.2\ntrim_code = 3\n")
    (noise_budget.folder("front_op", "tt") / "run.log").write_text("cin_pf = 1.56\n")
    with pytest.raises(MeasurementError, match="enc_delta_e"):
        noise_budget.corner_budget("tt")


def test_printed_figures_take_the_last_value_of_each_name(tmp_path):
    from sikel.spice import printed_figures
    log = tmp_path / "run.log"
    log.write_text("cin_pf = 1.2\nnote: cin_pf = 9\ncin_pf = 1.56e+00\nmns1_margin_mv = -3.5\n")
    assert printed_figures(log) == {"cin_pf": 1.56, "mns1_margin_mv": -3.5}
    with pytest.raises(MeasurementError, match="no such file"):
        printed_figures(tmp_path / "missing.log")
