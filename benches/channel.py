"""Channel bench: wake-up from power-down with the sequencer, four 25,000-electron pulses and a quiet
stretch, all in one run, so that the baseline at READY and the final baseline belong to one chip."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sikel.channel import Record, figures  # noqa: E402
from sikel.spice import main, run_deck  # noqa: E402
from sikel.waveform import read_columns  # noqa: E402

PULSE_TIMES = (3e-6, 3.5e-6, 4e-6, 4.5e-6)
# the final baseline: 2.9 us after the last pulse, where its residual is under 0.02 mV
FINAL_WINDOW = (7.4e-6, 8e-6)
TRIM_CODE = 2
# PAD starting above VDD at a clamp, with 10 nA of strip leakage through the sleep and the pulses
CLAMPED = {"padstart": "{vdd+0.5}", "leakage": "10n"}

WAKE = """\
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(ready) v(hit) v(outp) v(outn) i(vdd)
tran 0.2n 8u
wrdata channel.txt v(pd) v(ready) v(hit) v(outp)-v(outn) i(vdd)
.endc
"""


def measure(folder, clamped):
    params = {"trimcode": TRIM_CODE} | (CLAMPED if clamped else {})
    run_deck(folder, "wake", ["channel.inc"], params, WAKE)
    record = Record(*read_columns(folder / "channel.txt", columns=6))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return figures(record, vdd, PULSE_TIMES, FINAL_WINDOW), []


if __name__ == "__main__":
    main("channel", measure, sys.argv[1:] == ["clamped"])
