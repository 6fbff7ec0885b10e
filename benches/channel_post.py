"""Figures of the channel bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sikel.channel import Record, figures  # noqa: E402
from sikel.waveform import MeasurementError, read_columns  # noqa: E402

PULSE_TIMES = (3e-6, 4e-6, 5e-6, 6e-6)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        record = Record(*read_columns(folder / "channel.txt", columns=6))
        values = figures(record, vdd, PULSE_TIMES, final_span=1e-6)
    except MeasurementError as error:
        print(f"error: channel bench: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
