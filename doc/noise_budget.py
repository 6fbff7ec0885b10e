"""Writes doc/noise_budget.md from the noise and front_op benches of signoff/sikel_strip.toml.

`make noise-budget` runs this script. It runs both benches with `signoff sim` at tt, slow_cold and
fast_hot into build/noise_budget, on the drawn core, and reads their records at the trim code that the
noise bench chose: each device's .noise spectrum at the output, integrated over a band and divided by
the 2,500-electron pulse's gain, gives that device's ENC.
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sikel.model import STRIP_C, band_rms  # noqa: E402
from sikel.noise import device_spectra, read_raw  # noqa: E402
from sikel.spice import CELLS, printed_figures, signoff_sim, source_label  # noqa: E402
from sikel.waveform import MeasurementError, pulse, read_columns  # noqa: E402

OUT = "build/noise_budget"
CORNERS = ("tt", "slow_cold", "fast_hot")
SMALL = 2500
PULSE_START = 100e-9
BAND = (1e3, 1e9)
BANDS = ((1e3, 1e5), (1e5, 1e6), (1e6, 1e7), (1e7, 1e8), (1e8, 1e9))
# devices under this share of the noise power at every corner are summed in one row
LISTED_SHARE = 0.01
# the input devices: the pair, and MNS1, AC-coupled to IN, which reuses the pair's current
PAIR = ("preamp MP1", "preamp MP2")
INPUT_DEVICES = (*PAIR, "preamp MNS1")
DENSITY_AT = (1e6, 1e7, 3e7)


def folder(bench, corner):
    return ROOT / OUT / "spec" / bench / corner


def device_label(path):
    """'preamp MNS1' for n.xdut.xchain.xpreamp.xmns1.nsg13_lv_nmos: the block and the schematic's name."""
    words = path.lower().split(".")
    for number, word in enumerate(words[:-1]):
        if word[1:] in CELLS and word.startswith("x"):
            device = words[number + 1]
            return f"{word[1:]} {(device[1:] if device.startswith('x') else device).upper()}"
    return f"bench {path}"


def band_label(band):
    def hertz(value):
        for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
            if value >= scale:
                return f"{value / scale:g} {unit}"
        return f"{value:g} Hz"
    return f"{hertz(band[0])} to {hertz(band[1])}"


def corner_budget(corner):
    """The figures of one corner, from the records of its noise and front_op runs."""
    noise_dir, op_dir = folder("noise", corner), folder("front_op", corner)
    figures = printed_figures(noise_dir / "post.log")
    op = printed_figures(op_dir / "run.log")
    for name in ("enc_e", "enc_delta_e", "trim_code", "gain_small_mv_per_ke"):
        if name not in figures:
            raise MeasurementError(f"{noise_dir / 'post.log'}: no {name}")
    for name in ("cin_in_pf", "cin_sense_pf", "cin_pf", "mns1_margin_mv", "mns2_margin_mv"):
        if name not in op:
            raise MeasurementError(f"{op_dir / 'run.log'}: no {name}")
    code = int(figures["trim_code"])
    volts_per_electron = figures["gain_small_mv_per_ke"] * 1e-6
    small = pulse(*read_columns(noise_dir / f"pulse_{code}_{SMALL}.txt"), PULSE_START)
    spectrum = noise_dir / f"spectrum_{code}.raw"
    plot, vectors = read_raw(spectrum)
    frequency, total, densities = device_spectra(spectrum, plot, vectors)
    if "inoise_spectrum" not in vectors:
        raise MeasurementError(f"{spectrum}: no inoise_spectrum")
    # the transfer from the strip's current to the output, |H| = onoise / inoise
    transfer = total / vectors["inoise_spectrum"]

    devices = {}
    for path, density in densities.items():
        label = device_label(path)
        devices[label] = devices.get(label, 0.0) + band_rms(frequency, density, BAND) ** 2
    enc_devices = {label: math.sqrt(power) / volts_per_electron for label, power in devices.items()}
    enc_spectrum = band_rms(frequency, total, BAND) / volts_per_electron
    blocks = dict.fromkeys([*CELLS, "bench"], 0.0)
    for label, enc in enc_devices.items():
        blocks[label.split()[0]] += enc ** 2

    capacitance = (STRIP_C + op["cin_pf"] * 1e-12)
    input_density = {}
    for name, members in (("pair", PAIR), ("input devices", INPUT_DEVICES)):
        power = sum(densities[path] ** 2 for path in densities if device_label(path) in members)
        # the devices' noise as a current at the strip, then as a voltage across the capacitance at IN
        series = np.sqrt(power) / transfer / (2 * math.pi * frequency * capacitance)
        input_density[name] = [1e9 * float(np.exp(np.interp(math.log(f), np.log(frequency), np.log(series))))
                               for f in DENSITY_AT]
    return {
        "code": code, "enc": figures["enc_e"], "enc_delta": figures["enc_delta_e"], "enc_spectrum": enc_spectrum,
        "gain_small": figures["gain_small_mv_per_ke"], "peaking_small": (small.peak_time - small.start_time) * 1e9,
        "bands": [band_rms(frequency, total, band) / volts_per_electron for band in BANDS],
        "devices": enc_devices, "blocks": {block: math.sqrt(power) for block, power in blocks.items()},
        "cin_in": op["cin_in_pf"], "cin_sense": op["cin_sense_pf"], "cin": op["cin_pf"],
        "margins": (op["mns1_margin_mv"], op["mns2_margin_mv"]), "density": input_density,
    }


def share(part, whole):
    return 100.0 * (part / whole) ** 2


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def write(budgets, source):
    corners = list(budgets)
    columns = ["", *corners]
    enc_rows = [
        ["trim code chosen by the tail", *(f"{budgets[c]['code']}" for c in corners)],
        ["gain of the 2,500-electron strip pulse (mV per 1000 e)", *(f"{budgets[c]['gain_small']:.2f}" for c in corners)],
        ["its peaking time from the start of the current (ns)", *(f"{budgets[c]['peaking_small']:.1f}" for c in corners)],
        ["ENC by the strip pulse's gain, the enc row (e rms)", *(f"{budgets[c]['enc']:.0f}" for c in corners)],
        ["ENC by the gain of a 2,500-electron delta of 1 ns (e rms)", *(f"{budgets[c]['enc_delta']:.0f}" for c in corners)],
        ["ENC from the integrated output spectrum, strip pulse's gain (e rms)",
         *(f"{budgets[c]['enc_spectrum']:.0f}" for c in corners)],
    ]
    band_rows = [[band_label(band), *(f"{budgets[c]['bands'][n]:.0f} ({share(budgets[c]['bands'][n], budgets[c]['enc_spectrum']):.1f} %)"
                                      for c in corners)] for n, band in enumerate(BANDS)]
    block_rows = [[block, *(f"{budgets[c]['blocks'][block]:.0f} ({share(budgets[c]['blocks'][block], budgets[c]['enc_spectrum']):.1f} %)"
                            for c in corners)] for block in [*CELLS, "bench"]]
    labels = sorted({label for c in corners for label in budgets[c]["devices"]},
                    key=lambda label: -budgets["tt"]["devices"].get(label, 0.0))
    listed = [label for label in labels
              if any(share(budgets[c]["devices"].get(label, 0.0), budgets[c]["enc_spectrum"]) >= 100 * LISTED_SHARE
                     for c in corners)]
    rest = [label for label in labels if label not in listed]
    device_rows = [[label, *(f"{budgets[c]['devices'].get(label, 0.0):.0f} "
                             f"({share(budgets[c]['devices'].get(label, 0.0), budgets[c]['enc_spectrum']):.1f} %)"
                             for c in corners)] for label in listed]
    device_rows.append([f"the other {len(rest)} devices together", *(
        f"{math.sqrt(sum(budgets[c]['devices'].get(label, 0.0) ** 2 for label in rest)):.0f} "
        f"({sum(share(budgets[c]['devices'].get(label, 0.0), budgets[c]['enc_spectrum']) for label in rest):.1f} %)"
        for c in corners)])
    capacitance_rows = [
        ["IN's side: PAD, the protection and its clamps, the follower's source, switches, wiring",
         *(f"{budgets[c]['cin_in']:.3f}" for c in corners)],
        ["SENSE's side: the input pair's gates, and CC to MNS1's gate", *(f"{budgets[c]['cin_sense']:.3f}" for c in corners)],
        ["at IN besides the strip, in all", *(f"{budgets[c]['cin']:.3f}" for c in corners)],
    ]
    density_rows = [[f"{name} at {frequency / 1e6:g} MHz", *(f"{budgets[c]['density'][name][n]:.2f}" for c in corners)]
                    for name in ("pair", "input devices") for n, frequency in enumerate(DENSITY_AT)]
    margin_rows = [[name, *(f"{budgets[c]['margins'][n]:.0f}" for c in corners)]
                   for n, name in enumerate(("MNS1", "MNS2"))]

    text = f"""# Noise budget

Generated by doc/noise_budget.py with `make noise-budget`; not edited by hand. It runs the noise and
front_op benches of signoff/sikel_strip.toml with `signoff sim` at the three corners ({source}) and
reads their records at the trim code that the noise bench chose. Each device's .noise spectrum at the
output is integrated from 1 kHz to 1 GHz and divided by the gain of the 2,500-electron strip pulse, as
the enc row is; the rows of a table add in quadrature, and a share is of the output noise power. The
strip is 5 pF.

## ENC

{table(columns, enc_rows)}

The enc row divides the integrated noise by the strip pulse's gain. The field often quotes ENC
against a delta of charge, and the row of the 1 ns delta stands beside it. It is the kinder figure,
because the strip pulse's 2,500 electrons arrive over its first 21 ns, against a peaking time near
33 ns, so its peak is lower than a delta's.

## ENC by band (e rms, share of the noise power)

{table(columns, band_rows)}

## ENC by block (e rms, share)

{table(columns, block_rows)}

## ENC by device (e rms, share)

Devices are named as in their schematic; the preamp and the shaper are their extracted layouts, whose
devices carry the schematic's names. A device that carries at least {100 * LISTED_SHARE:g} % of the noise power at one
corner has its own row.

{table(columns, device_rows)}

## Capacitance at IN besides the strip (pF)

From two AC runs of the front_op bench with the preamp's loop held, at 10 MHz: the capacitance that
the input devices' series noise sees beside the strip's 5 pF.

{table(columns, capacitance_rows)}

## Series noise density of the input devices (nV/rtHz)

The devices' output noise referred to the strip as a current, through the channel's own transfer, and
then to a voltage across the strip and the capacitance above. MNS1 is AC-coupled to IN and reuses the
pair's current, so it is an input device too. Induced gate noise is included, so the figure is the
devices' whole contribution written as a series source.

{table(columns, density_rows)}

## The fold sinks' margin over saturation (mV)

Drain voltage over PSP's saturation voltage at the operating point, from the front_op bench; the
project's fold_sink_margin row holds it at 50 mV or more.

{table(columns, margin_rows)}
"""
    path = ROOT / "doc" / "noise_budget.md"
    path.write_text(text)
    print(f"{path.relative_to(ROOT)} written")


def main():
    try:
        extracted = signoff_sim("signoff/sikel_strip.toml", ["noise", "front_op"], CORNERS, OUT, 6)
        budgets = {corner: corner_budget(corner) for corner in CORNERS}
    except MeasurementError as error:
        sys.exit(f"error: noise budget: {error}")
    write(budgets, source_label(extracted))


if __name__ == "__main__":
    main()
