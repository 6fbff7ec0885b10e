"""Datasheet bench: pulses, output noise, ENC against strip capacitance and the wake-up, written as text."""

import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sikel.noise import read_summary  # noqa: E402
from sikel.spice import ROOT, main, run_deck  # noqa: E402
from sikel.waveform import MeasurementError, best_code, crossing, gain_mv_per_ke, pulse, read_columns  # noqa: E402

PULSE_START = 100e-9
ELECTRONS = 25000
CHARGES = (2500, 5000, 10000, 25000, 50000)
SMALL = 2500
CODES = range(8)
STRIP_PF = (0, 2, 5, 10, 15, 20)
LOAD_FF = (100, 250, 500)
# The model takes Tin as linear in the strip capacitance, and at tt that line falls below zero short of 0 pF,
# so its curve starts at 1 pF.
MODEL_STRIP_PF = np.arange(1, 20.5, 1.0)
NOISE = "v(outp,outn) istrip dec 20 1k 1g 1"
WAKE_RECORD = 3.6e-6
RELEASE = 1e-6

NOISE_CONTROL = f"""\
.control
set wr_singlescale
set wr_vecnames
alterparam trimcode = {{code}}
reset
noise {NOISE}
print all > noise_summary.txt
* noise leaves the integrated plot current; the spectrum is the first plot of this deck
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
"""

WAKE_CONTROL = f"""\
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(ready) v(outp) v(outn)
tran 0.2n {WAKE_RECORD * 1e9:g}n
wrdata wake.txt v(pd) v(ready) v(outp)-v(outn)
.endc
"""


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def write(path, header, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.6e", header=header)


def sweep_control(code, name, steps):
    """A 2,500-electron pulse and .noise at each step. alter follows reset, which would undo it."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "save v(outp) v(outn)",
             f"alterparam trimcode = {code}", f"alterparam nelectrons = {SMALL}"]
    for label, alters in steps:
        lines += ["reset", *alters, "tran 0.1n 350n", f"wrdata {name}_pulse_{label}.txt v(outp)-v(outn)",
                  f"noise {NOISE}", f"print all > {name}_noise_{label}.txt"]
    return "\n".join(lines) + "\n.endc\n"


def small_sweep(folder, code, name, steps):
    """ENC and the 2,500-electron peaking time at each step of a sweep, by each step's own gain."""
    run_deck(folder, name, ["core.inc"], {}, sweep_control(code, name, steps))
    enc, peaking = [], []
    for label, _ in steps:
        small = pulse(*read_columns(folder / f"{name}_pulse_{label}.txt"), PULSE_START)
        total, _ = read_summary(folder / f"{name}_noise_{label}.txt")
        enc.append(total / (small.peak / SMALL))
        peaking.append(small.peaking_time * 1e9)
    return enc, peaking


def pulses(folder, sweep):
    """Best trim code by the 25,000-electron tail, then every charge at that code."""
    found = sweep(folder, "search", CODES, [ELECTRONS])
    code = best_code({other: found[other, ELECTRONS].tail_signed_pct for other in CODES})
    found |= sweep(folder, "charges", [code], [n for n in CHARGES if n != ELECTRONS])
    shaped = {}
    for electrons in CHARGES:
        time, output = read_columns(folder / f"pulse_{code}_{electrons}.txt")
        shaped[electrons] = found[code, electrons]
        write(folder / f"ds_pulse_{electrons}e.txt", "time_from_charge_s output_v",
              time - PULSE_START, output - shaped[electrons].baseline)
    return code, shaped


def noise(folder, code, small):
    run_deck(folder, "noise", ["core.inc"], {}, NOISE_CONTROL.format(code=code))
    total, _ = read_summary(folder / "noise_summary.txt")
    frequency, density = read_columns(folder / "noise_spectrum.txt")
    write(folder / "ds_noise_spectrum.txt", "frequency_hz density_v_per_rthz", frequency, density)
    return total, total / (small.peak / SMALL)


def strip_enc(folder, code):
    steps = [(f"{strip_pf}pf", [f"alter cstrip = {strip_pf}p"]) for strip_pf in STRIP_PF]
    enc, peaking = small_sweep(folder, code, "strip", steps)
    write(folder / "ds_enc_cstrip.txt", "strip_pf enc_e", STRIP_PF, enc)
    write(folder / "ds_peaking_cstrip.txt", "strip_pf peaking_ns", STRIP_PF, peaking)
    return dict(zip(STRIP_PF, enc)), dict(zip(STRIP_PF, peaking))


def load_enc(folder, code):
    """The postamp's output pole is mostly the load on OUTP and OUTN, so ENC and peaking follow it."""
    steps = [(f"{load_ff}ff", [f"alter coutp = {load_ff}f", f"alter coutn = {load_ff}f"]) for load_ff in LOAD_FF]
    enc, peaking = small_sweep(folder, code, "load", steps)
    return dict(zip(LOAD_FF, enc)), dict(zip(LOAD_FF, peaking))


def model_enc(folder):
    """ENC of the fitted model from 1 to 20 pF; the model picks its own trim code by its own tail."""
    code, channel, _, _ = load_bench("model").build(folder)
    enc = [channel.enc(strip_pf * 1e-12) for strip_pf in MODEL_STRIP_PF]
    write(folder / "ds_model_enc_cstrip.txt", "strip_pf enc_e", MODEL_STRIP_PF, enc)
    return code, dict(zip(MODEL_STRIP_PF, enc))


def wake(folder, code):
    run_deck(folder, "wake", ["channel.inc"], {"trimcode": code}, WAKE_CONTROL)
    time, pd, ready, output = read_columns(folder / "wake.txt", columns=4)
    for name, values in (("pd", pd), ("ready", ready), ("output", output)):
        write(folder / f"ds_wake_{name}.txt", f"time_s {name}_v", time, values)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    released = crossing(time, pd, vdd / 2, RELEASE - 50e-9, rising=False)
    if released is None:
        raise MeasurementError("PD never falls")
    ready_at = crossing(time, ready, vdd / 2, released)
    if ready_at is None:
        raise MeasurementError("READY never rises after the release")
    return ready_at - released


def measure(folder):
    code, shaped = pulses(folder, load_bench("pulse").sweep)
    large = shaped[ELECTRONS]
    total, enc = noise(folder, code, shaped[SMALL])
    figures = {
        "trim_code": code,
        "gain_mv_per_ke": gain_mv_per_ke(large.peak, ELECTRONS),
        "peaking_ns": large.peaking_time * 1e9,
        "tail_pct": large.tail_pct,
        "baseline_mv": large.baseline * 1e3,
        "gain_small_mv_per_ke": gain_mv_per_ke(shaped[SMALL].peak, SMALL),
        "noise_rms_mv": total * 1e3,
        "enc_e": enc,
    }
    figures |= {f"peak_mv_{electrons}": shaped[electrons].peak * 1e3 for electrons in CHARGES}
    enc, peaking = load_enc(folder, code)
    figures |= {f"enc_e_load_{load_ff}ff": value for load_ff, value in enc.items()}
    figures |= {f"peaking_small_ns_load_{load_ff}ff": value for load_ff, value in peaking.items()}

    if os.environ.get("SIGNOFF_CORNER") == "tt":
        figures["ready_us"] = wake(folder, code) * 1e6
        enc, peaking = strip_enc(folder, code)
        figures |= {f"enc_e_{strip_pf}pf": value for strip_pf, value in enc.items()}
        figures |= {f"peaking_small_ns_{strip_pf}pf": value for strip_pf, value in peaking.items()}
        model_code, curve = model_enc(folder)
        figures["model_trim_code"] = model_code
        figures |= {f"model_enc_e_{strip_pf:g}pf": curve[strip_pf] for strip_pf in (1, 5, 10, 20)}

    (folder / "ds_figures.txt").write_text("".join(f"{name} {value:.6g}\n" for name, value in figures.items()))
    return figures, []


if __name__ == "__main__":
    main("datasheet_waves", measure)
