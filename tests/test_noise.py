import math

import pytest

from sikel.noise import block_of, read_summary, shares
from sikel.waveform import MeasurementError

SUMMARY = """\
inoise_total = 1.0e-12
onoise_total = 5.0000000000e-03
onoise_total_n.xdut.xchain.xpreamp.xm1.nsg13_lv_pmos = 4.0000000000e-03
onoise_total_n.xdut.xchain.xpreamp.xm1.nsg13_lv_pmos_idid = 3.9000000000e-03
onoise_total_n.xdut.xchain.xpreamp.xm1.nsg13_lv_pmos_flicker = 1.0000000000e-04
onoise_total_n.xdut.xchain.xprotection.xr1.nr1 = 3.0000000000e-03
onoise_total_n.xdut.xchain.xprotection.xr1.nr1_body thermal noise = 2.9000000000e-03
"""


def test_read_and_split(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(SUMMARY)
    total, devices = read_summary(path)
    assert total == 5e-3
    assert set(devices) == {"n.xdut.xchain.xpreamp.xm1.nsg13_lv_pmos", "n.xdut.xchain.xprotection.xr1.nr1"}
    split = shares(total, devices, ("protection", "preamp"))
    assert split["preamp"] == pytest.approx(64.0)
    assert split["protection"] == pytest.approx(36.0)
    assert math.isclose(sum(split.values()), 100.0)


def test_block_of():
    assert block_of("n.xdut.xchain.xshaper.xm3.nsg13_lv_nmos", ("preamp", "shaper")) == "shaper"
    assert block_of("n.xdut.xvthsource", ("preamp",)) == "bench"


def test_totals_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(SUMMARY.replace("onoise_total = 5.0", "onoise_total = 9.0"))
    with pytest.raises(MeasurementError):
        read_summary(path)


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-3\n", "onoise_total = abc\n", "onoise_total_x = -1\nonoise_total = 1\n"])
def test_garbled_summary_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_summary(path)
