import re
import subprocess

import numpy as np
import pytest

from sikel.spice import ROOT, COSIM, channel_netlist
from sikel.waveform import MeasurementError, read_columns

DECK = """* sequencer through d_cosim, run from a folder whose path has capital letters
.param vdd=1.2
{models}
vpd pd 0 pwl(0 {{vdd}} 100n {{vdd}} 101n 0)
vclk clk 0 pulse(0 {{vdd}} 10n 1n 1n 11.5n 25n)
abits [pd clk] [pd_bit clk_bit] sikel_bit
asequencer [pd_bit clk_bit] [ready_bit hit_en_bit run_bit bias_en_bit] sikel_wakeup
alevels [ready_bit hit_en_bit run_bit bias_en_bit] [ready hit_en run bias_en] sikel_level
.control
set wr_singlescale
tran 1n 2.2u
wrdata ready.txt v(ready)
.endc
.end
"""


def models(netlist):
    return "\n".join(line for line in netlist.split("\n") if line.startswith(".model"))


def test_netlist_names_the_image_in_lowercase(tmp_path):
    folder = tmp_path / "Run Folder With Capitals"
    folder.mkdir()
    channel_netlist(folder)
    text = (folder / "sikel_strip.spice").read_text()
    model = next(line for line in text.split("\n") if "d_cosim" in line)
    path = re.search(r'sim_args=\["([^"]+)"\]', model)[1]
    assert path == path.lower() and "/" not in path
    assert (folder / path).resolve() == (ROOT / COSIM).resolve()


def test_sequencer_runs_from_a_folder_with_capitals(tmp_path):
    if not (ROOT / COSIM).is_file():
        pytest.fail(f"{COSIM} is missing: run make rtl first")
    folder = tmp_path / "CI" / "Sikel-Strip"
    folder.mkdir(parents=True)
    channel_netlist(folder)
    (folder / "cosim.sp").write_text(DECK.format(models=models((folder / "sikel_strip.spice").read_text())))
    done = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "mismatched" not in log.lower() and "unable to open" not in log.lower(), log
    time, ready = read_columns(folder / "ready.txt")
    # READY rises 74 clocks after PD falls: 2 to synchronise, 24 to RUN, 48 to READY
    rise = time[np.argmax(ready > 0.6)]
    assert ready[-1] > 0.6 and rise == pytest.approx(100e-9 + 74 * 25e-9, abs=30e-9)


def dead_run(tmp_path, monkeypatch, image_text):
    """run_deck in a checkout whose sequencer image is missing (None) or holds image_text."""
    import sikel.spice as spice
    root = tmp_path / "Checkout"
    (root / "netlist").mkdir(parents=True)
    (root / "netlist/sikel_strip.spice").write_text((ROOT / "netlist/sikel_strip.spice").read_text())
    if image_text is not None:
        (root / COSIM).parent.mkdir(parents=True)
        (root / COSIM).write_text(image_text)
    monkeypatch.setattr(spice, "ROOT", root)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("* no models\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    folder = tmp_path / "Run"
    folder.mkdir()
    netlist = (ROOT / "netlist/sikel_strip.spice").read_text().replace(f"$ROOT/{COSIM}", "wakeup_cosim.vvp")
    deck = DECK.format(models=models(netlist)).split("\n", 2)[2].replace("wrdata ready.txt v(ready)\n", "")
    spice.run_deck(folder, "dead", [], {}, deck.replace(".end\n", ""))


def test_a_missing_image_fails_before_ngspice(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError, match="missing"):
        dead_run(tmp_path, monkeypatch, None)
    assert not (tmp_path / "Run" / "dead.log").exists()


def test_an_image_without_the_sequencer_fails_the_run(tmp_path, monkeypatch):
    # d_cosim reports mismatched counts and then can hang, so the run must stop at that line
    for attempt in range(3):
        with pytest.raises(MeasurementError, match="mismatched"):
            dead_run(tmp_path / f"attempt{attempt}", monkeypatch, "not an Icarus image\n")
