"""Model bench: block runs at each trim code, the model at its best code, and the transistors' pulse and
noise at that code for comparison."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sikel import model  # noqa: E402
from sikel.noise import read_summary  # noqa: E402
from sikel.spice import ROOT, main, run_deck  # noqa: E402
from sikel.waveform import MeasurementError, best_code, pulse, read_columns  # noqa: E402

ELECTRONS = 25000
CODES = range(8)
STRIP_CS = (0.0, 5e-12, 20e-12)
# DC strip currents for the follower's Tin, short of gm3's saturation near 0.5 uA; the trim code does not
# reach the follower, so the nominal code serves
FOLLOWER_CURRENTS = (100e-9, 200e-9, 300e-9)
FOLLOWER_CODE = 2
SWEEP = "-0.6 0.6 2.5m"
STRIP_SWEEP = "-200n 1u 5n"
AC = "dec 20 1k 1g"

# The chain of netlist/sikel_strip.spice with the follower's output and the postamp's input each brought
# out to a port of their own, so that a source between them and the shaper measures each block in place.
FIXTURE = """\
.param trimcode=0 cstrip=5p idc=0

* supply, reference and the awake control levels
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 10u
ven en_source 0 {vdd}
ren en_source en 100
venb enb_source 0 0
renb enb_source enb 100
vrun run_source 0 {vdd}
rrun run_source run 100
vrunb runb_source 0 0
rrunb runb_source runb 100
vhiten hit_en_source 0 {vdd}
rhiten hit_en_source hit_en 100
vtrim0 trim0_source 0 {vdd*(trimcode-2*floor(trimcode/2))}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {vdd*floor(trimcode/4)}
rtrim2 trim2_source trim2 1k
vvth vth_source 0 0.9
rvth vth_source vth 1k

* strip, and the chain cut after the follower and before the postamp
cstrip pad 0 {cstrip}
istrip pad 0 dc {idc} ac 1
xdut pad in in vg vg outp outn hit vth vthref trim0 trim1 trim2 en enb run runb hit_en iref vdd 0
+ follower postin shout shref sikel_model_chain
vfollower follower vg dc 0
vpostamp postin shout dc 0

* loads
coutp outp 0 250f
coutn outn 0 250f
chit hit 0 20f
"""

TRANSFERS = "i(vfollower) v(postin)-v(shref) v(outp)-v(outn)"


# Each noise leaves its integrated plot current with its spectra just before it. The plots' numbers depend
# on the analyses run before, so the spectra are reached with setplot previous.
def search_control():
    """The follower's AC runs with DC strip currents, then at each trim code the AC run, the output noise,
    the postamp's DC curve and a DC sweep of the strip current."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", f"alterparam trimcode = {FOLLOWER_CODE}"]
    for number, current in enumerate(FOLLOWER_CURRENTS):
        lines += [f"alterparam idc = {current:g}", "reset", f"ac {AC}", f"wrdata follower{number}.txt {TRANSFERS}"]
    lines += ["alterparam idc = 0"]
    for code in CODES:
        lines += [f"alterparam trimcode = {code}", "reset", f"ac {AC}", f"wrdata ac_code{code}.txt {TRANSFERS}",
                  f"noise v(outp,outn) istrip {AC}", "setplot previous",
                  f"wrdata noise_code{code}.txt onoise_spectrum",
                  f"dc vpostamp {SWEEP}", f"wrdata curve_code{code}.txt v(outp)-v(outn)",
                  f"dc istrip {STRIP_SWEEP}", f"wrdata sweep_code{code}.txt i(vfollower) v(postin)-v(shref)"]
    return "\n".join(lines) + "\n.endc\n"


def channel_control(code):
    """.noise of the whole channel, then its 25,000 and 2,500-electron pulses, at one trim code."""
    return f"""\
.control
set wr_singlescale
set wr_vecnames
alterparam trimcode = {code}
reset
noise v(outp,outn) istrip {AC} 1
print all > noise_channel.txt
save v(outp) v(outn)
foreach electrons {ELECTRONS} {model.SMALL}
  alterparam nelectrons = $electrons
  reset
  tran 0.1n 350n
  wrdata channel_{{$electrons}}.txt v(outp)-v(outn)
end
.endc
"""


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text.replace("\n+", " "), re.M | re.I)
    if not match:
        raise MeasurementError(f"no subcircuit {name} in the cells")
    return [word.upper() for word in match[1].split() if "=" not in word]


def model_chain(channel, cells):
    """sikel_strip_chain with the preamp's OUT and the postamp's INP moved to new ports FOLLOWER and POSTIN,
    and the shaper's OUT and REF brought out as SHOUT and SHREF."""
    match = re.search(r"^\.subckt sikel_strip_chain .*?^\.ends sikel_strip_chain", channel, re.S | re.M | re.I)
    if not match:
        raise MeasurementError("no sikel_strip_chain in the channel netlist")
    cuts = {"preamp": (subckt_ports(cells, "preamp").index("OUT"), "FOLLOWER"),
            "postamp": (subckt_ports(cells, "postamp").index("INP"), "POSTIN")}
    lines, cut = [], set()
    for line in match[0].replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            words[1] = "sikel_model_chain"
            words += ["FOLLOWER", "POSTIN", "SHOUT", "SHREF"]
        elif words[0].lower() == ".ends":
            words[1] = "sikel_model_chain"
        elif words[-1].lower() in cuts:
            position, port = cuts[words[-1].lower()]
            words[1 + position] = port
            cut.add(words[-1].lower())
        lines.append(" ".join(words))
    if cut != set(cuts):
        raise MeasurementError("the chain has no preamp or no postamp to cut")
    return "\n".join(lines) + "\n"


def fixture():
    channel = (ROOT / "netlist/sikel_strip.spice").read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return model_chain(channel, cells) + FIXTURE


def code_control(code):
    """One AC and one .noise run at each strip capacitance, at one trim code."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set filetype=binary",
             f"alterparam trimcode = {code}"]
    for number, strip_c in enumerate(STRIP_CS):
        lines += [f"alterparam cstrip = {strip_c:g}", "reset", f"ac {AC}",
                  f"wrdata ac_strip{number}.txt {TRANSFERS}",
                  f"noise v(outp,outn) istrip {AC} 1", "setplot previous",
                  f"write noise_strip{number}.raw"]
    return "\n".join(lines) + "\n.endc\n"


def curve(path):
    change, output = read_columns(path)
    return model.Curve(change, output)


def sweep(path):
    strip, current, output = read_columns(path, columns=3)
    # i(vfollower) runs from the follower into VG; the follower draws the strip current out of VG
    return strip, -current, output


def transfers(path):
    frequency, vectors = model.read_transfers(path)
    return frequency, model.block_transfers(frequency, -vectors[0], vectors[1], vectors[2])


def output_noise(path, frequency):
    noise_frequency, density = read_columns(path)
    if len(noise_frequency) != len(frequency) or np.any(np.abs(noise_frequency / frequency - 1) > 1e-6):
        raise MeasurementError(f"{path}: other frequencies than the AC run")
    return density ** 2


def build(folder):
    """(code, channel, fits, {code: model tail in %}) from the block runs."""
    run_deck(folder, "model_codes", [], {}, fixture() + search_control())
    followers = {}
    for number, current in enumerate(FOLLOWER_CURRENTS):
        frequency, followers[current] = transfers(folder / f"follower{number}.txt")
    tails = {}
    for code in CODES:
        frequency, blocks = transfers(folder / f"ac_code{code}.txt")
        channel, _ = model.fit_channel(frequency, {model.STRIP_C: blocks},
                                       output_noise(folder / f"noise_code{code}.txt", frequency),
                                       curve(folder / f"curve_code{code}.txt"),
                                       sweep(folder / f"sweep_code{code}.txt"), followers)
        tails[code] = channel.pulse(ELECTRONS).tail_signed_pct
    code = best_code(tails)

    run_deck(folder, "model_blocks", [], {}, fixture() + code_control(code))
    runs, spectra = {}, {}
    for number, strip_c in enumerate(STRIP_CS):
        frequency, runs[strip_c] = transfers(folder / f"ac_strip{number}.txt")
        noise_frequency, total, spectra[strip_c] = model.block_noise(folder / f"noise_strip{number}.raw")
        if len(noise_frequency) != len(frequency) or np.any(np.abs(noise_frequency / frequency - 1) > 1e-6):
            raise MeasurementError(f"the .noise run at {strip_c * 1e12:g} pF has other frequencies than its AC run")
        if strip_c == model.STRIP_C:
            density = total ** 2
    noise = model.noise_spectra(frequency, runs, spectra)
    channel, fits = model.fit_channel(frequency, runs, density, curve(folder / f"curve_code{code}.txt"),
                                      sweep(folder / f"sweep_code{code}.txt"), followers, noise)
    return code, channel, fits, tails


def parameters(channel, fits):
    figures = {
        "model_tin_ns": channel.tin * 1e9,
        "model_tin_ns_per_pf": channel.tin_per_farad * 1e9 * 1e-12,
        "model_follower_gain": channel.follower_gain,
        "model_rdc_kohm": channel.r_dc * 1e-3,
        "model_ttc_ns": channel.ttc * 1e9,
        "model_tp_ns": channel.tp * 1e9,
        "model_damping": channel.damping,
        "model_postamp_gain": channel.postamp_gain,
        "model_postamp_dc_gain": channel.curve.slope(),
        "model_ta_ns": channel.ta * 1e9,
        "model_tb_ns": channel.tb * 1e9,
        "model_delay_ns": channel.delay * 1e9,
        "model_gm4_rtc": channel.loop_gain - 1,
        "model_t3_ns": channel.t3 * 1e9,
        "model_gm3_us": channel.gm3 * 1e6,
        "model_cf_ff": channel.cf * 1e15,
        "model_gm3_saturation_na": channel.gm3_current.max() * 1e9,
        "model_tin_at_300na_ns": channel.tin_at(current=FOLLOWER_CURRENTS[-1]) * 1e9,
    }
    figures |= {f"model_fit_error_{block}_pct": 100 * fit.error for block, fit in fits.items()}
    return figures


def peak_error(model_peak, transistor_peak):
    """(magnitude, signed) error of the model's peak against the transistors', in %."""
    if transistor_peak <= 0:
        raise MeasurementError("the transistors gave no positive peak")
    signed = 100 * (model_peak / transistor_peak - 1)
    return abs(signed), signed


def measure(folder):
    code, channel, fits, tails = build(folder)
    shaped = channel.pulse(ELECTRONS)
    linear = channel.linear_pulse(ELECTRONS)
    model_enc = channel.enc()

    run_deck(folder, "channel", ["core.inc"], {}, channel_control(code))
    large = pulse(*read_columns(folder / f"channel_{ELECTRONS}.txt"), model.PULSE_START)
    small = pulse(*read_columns(folder / f"channel_{model.SMALL}.txt"), model.PULSE_START)
    total, _ = read_summary(folder / "noise_channel.txt")
    error, signed = peak_error(shaped.peak, large.peak)

    figures = {
        "peak_error_pct": error,
        "peak_error_signed_pct": signed,
        "trim_code": code,
        "model_peak_mv": shaped.peak * 1e3,
        "model_linear_peak_mv": linear.peak * 1e3,
        "transistor_peak_mv": large.peak * 1e3,
        "model_peaking_ns": shaped.peaking_time * 1e9,
        "transistor_peaking_ns": large.peaking_time * 1e9,
        "model_tail_signed_pct": shaped.tail_signed_pct,
        "transistor_tail_signed_pct": large.tail_signed_pct,
        "model_enc_e": model_enc,
        "transistor_enc_e": total / (small.peak / model.SMALL),
        "model_noise_rms_mv": channel.noise_rms() * 1e3,
        "transistor_noise_rms_mv": total * 1e3,
    }
    figures |= parameters(channel, fits)
    figures |= {f"model_tail_signed_pct_code{other}": tails[other] for other in CODES}
    return figures, []


if __name__ == "__main__":
    main("model", measure)
