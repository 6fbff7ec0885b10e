"""Channel bench: wake-up from power-down with the sequencer and four 25,000-electron pulses, then the
operating point of the awake core, against which the baseline at READY is held."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sikel.channel import Record, figures, read_operating_point  # noqa: E402
from sikel.spice import main, run_deck  # noqa: E402
from sikel.waveform import MeasurementError, read_columns  # noqa: E402

PULSE_TIMES = (3e-6, 4e-6, 5e-6, 6e-6)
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

AWAKE = """\
.control
op
print v(outp)-v(outn) > awake.txt
.endc
"""


# the awake point of the clamped case carries the same leakage, whose DC shift is part of the final baseline
AWAKE_LEAKAGE = "ileak pad 0 {leakage}\n"


def measure(folder, clamped):
    params = {"trimcode": TRIM_CODE} | (CLAMPED if clamped else {})
    run_deck(folder, "wake", ["channel.inc"], params, WAKE)
    awake_params, awake_control = {"trimcode": TRIM_CODE}, AWAKE
    if clamped:
        awake_params["leakage"] = CLAMPED["leakage"]
        awake_control = AWAKE_LEAKAGE + AWAKE
    log = run_deck(folder, "awake", ["core.inc"], awake_params, awake_control)
    if "transient op" in log.lower():
        raise MeasurementError("the awake operating point did not converge and fell back to a transient")
    record = Record(*read_columns(folder / "channel.txt", columns=6))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    values = figures(record, vdd, PULSE_TIMES, read_operating_point(folder / "awake.txt"))
    return values, []


if __name__ == "__main__":
    main("channel", measure, sys.argv[1:] == ["clamped"])
