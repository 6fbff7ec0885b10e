import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sikel.waveform import MeasurementError

SPEC = importlib.util.spec_from_file_location("noise_post", Path(__file__).parent.parent / "benches/noise_post.py")
noise_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise_post)

TIME = np.arange(0, 350e-9, 0.1e-9)


def write_pulse(path, peak, tail):
    shifted = np.clip(TIME - 100e-9, 0, None) / 7.5e-9
    value = peak * (shifted / 4) ** 4 * np.exp(4 - shifted) + np.where(TIME > 200e-9, tail * peak, 0.0)
    path.write_text(" time v\n" + "".join(f" {t:.6e} {v:.6e}\n" for t, v in zip(TIME, value)))


def write_noise(path, total):
    path.write_text(f"onoise_total = {total:.6e}\n"
                    f"onoise_total_n.xdut.xchain.xpreamp.xmp1.nsg13_lv_pmos = {total * 0.8:.6e}\n"
                    f"onoise_total_n.xdut.xchain.xprotection.xr1.nr1 = {total * 0.6:.6e}\n")


def folder_with(tmp_path, tails, totals):
    for code in range(8):
        write_pulse(tmp_path / f"pulse_{code}_25000.txt", 0.2, tails[code])
        write_pulse(tmp_path / f"pulse_{code}_2500.txt", 0.018, tails[code])
        write_pulse(tmp_path / f"delta_{code}_2500.txt", 0.024, tails[code])
        write_noise(tmp_path / f"noise_{code}.txt", totals[code])
    return tmp_path


def test_each_code_reads_its_own_noise(tmp_path):
    tails = [0.08, 0.05, 0.02, -0.001, -0.02, -0.04, -0.06, -0.08]
    totals = [5e-3 + 1e-4 * code for code in range(8)]
    figures, _ = noise_post.measure(folder_with(tmp_path, tails, totals))
    assert figures["trim_code"] == 3
    # 2,500 electrons give 18 mV, so 7.2 uV per electron at every code
    for code in range(8):
        assert figures[f"enc_e_code{code}"] == pytest.approx(totals[code] / 7.2e-6, rel=1e-3)
    assert figures["enc_e"] == pytest.approx(totals[3] / 7.2e-6, rel=1e-3)
    # the delta of 1 ns gives 24 mV at the chosen code
    assert figures["enc_delta_e"] == pytest.approx(totals[3] / 9.6e-6, rel=1e-3)
    assert len({round(figures[f"enc_e_code{code}"]) for code in range(8)}) == 8


def test_best_code_by_tail_magnitude_in_both_orders(tmp_path):
    tails = [-0.08, -0.06, -0.04, -0.02, 0.001, 0.02, 0.05, 0.08]
    figures, _ = noise_post.measure(folder_with(tmp_path, tails, [5e-3] * 8))
    assert figures["trim_code"] == 4


def test_missing_noise_file_fails(tmp_path):
    folder = folder_with(tmp_path, [0.0] * 8, [5e-3] * 8)
    (folder / "noise_5.txt").unlink()
    with pytest.raises(MeasurementError):
        noise_post.measure(folder)
