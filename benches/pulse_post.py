"""Figures of the pulse bench: the best trim code by tail magnitude, and its gain, peaking and compression."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sikel.waveform import MeasurementError, best_code, gain_mv_per_ke, pulse, read_columns  # noqa: E402

PULSE_START = 100e-9
CODES = range(8)


def measure(folder):
    pulses = {}
    for code in CODES:
        for electrons in (25000, 10000):
            time, value = read_columns(folder / f"pulse_{code}_{electrons}.txt")
            pulses[code, electrons] = pulse(time, value, PULSE_START)
    code = best_code({code: pulses[code, 25000].tail_signed_pct for code in CODES})
    large, small = pulses[code, 25000], pulses[code, 10000]
    gain, small_gain = gain_mv_per_ke(large.peak, 25000), gain_mv_per_ke(small.peak, 10000)
    figures = {
        "gain_mv_per_ke": gain,
        "peaking_ns": large.peaking_time * 1e9,
        "tail_pct": large.tail_pct,
        "trim_code": code,
        "tail_signed_pct": large.tail_signed_pct,
        "compression_pct": 100.0 * (1 - gain / small_gain),
        "baseline_mv": large.baseline * 1e3,
    }
    for other in CODES:
        figures[f"tail_signed_pct_code{other}"] = pulses[other, 25000].tail_signed_pct
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder)
    except MeasurementError as error:
        print(f"error: pulse bench: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
