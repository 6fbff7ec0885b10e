"""Pulse bench: the trim search at 25,000 electrons, then the best code's gain from 2,500 to 50,000 electrons."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sikel.spice import main, run_deck  # noqa: E402
from sikel.waveform import best_code, gain_deviations, gain_mv_per_ke, pulse, read_columns  # noqa: E402

PULSE_START = 100e-9
ELECTRONS = 25000
SMALL = 2500
LINEARITY = (SMALL, 5000, 10000, 50000)
CODES = range(8)

SWEEP = """\
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
foreach code {codes}
  foreach electrons {charges}
    alterparam trimcode = $code
    alterparam nelectrons = $electrons
    reset
    tran 0.1n 350n
    wrdata pulse_{{$code}}_{{$electrons}}.txt v(outp)-v(outn)
  end
end
.endc
"""


def sweep(folder, name, codes, charges):
    control = SWEEP.format(codes=" ".join(map(str, codes)), charges=" ".join(map(str, charges)))
    run_deck(folder, name, ["core.inc"], {}, control)
    return {(code, electrons): pulse(*read_columns(folder / f"pulse_{code}_{electrons}.txt"), PULSE_START)
            for code in codes for electrons in charges}


def measure(folder):
    pulses = sweep(folder, "search", CODES, [ELECTRONS])
    tails = {code: pulses[code, ELECTRONS].tail_signed_pct for code in CODES}
    code = best_code(tails)
    best = pulses[code, ELECTRONS]
    gain = gain_mv_per_ke(best.peak, ELECTRONS)
    figures = {
        "gain_mv_per_ke": gain,
        "peaking_ns": best.peaking_time * 1e9,
        "tail_pct": best.tail_pct,
        "trim_code": code,
        "tail_signed_pct": best.tail_signed_pct,
        "baseline_mv": best.baseline * 1e3,
    }
    others = sweep(folder, "linearity", [code], LINEARITY)
    peaks = {electrons: others[code, electrons].peak for electrons in LINEARITY} | {ELECTRONS: best.peak}
    # the small pulse's own peaking time, so that a load that follows the signal can't flatter the row
    figures["peaking_small_ns"] = others[code, SMALL].peaking_time * 1e9
    deviations = gain_deviations(peaks, ELECTRONS)
    figures |= {f"gain_deviation_pct_{electrons}": value for electrons, value in deviations.items()}
    figures["linearity_pct"] = max(abs(value) for value in deviations.values())
    figures |= {f"tail_signed_pct_code{other}": tails[other] for other in CODES}
    return figures, []


if __name__ == "__main__":
    main("pulse", measure)
