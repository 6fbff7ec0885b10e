"""ngspice runs of the command benches, the figure printing that every bench script shares, and the
`signoff sim` runs of the record generators in doc/."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("protection", "preamp", "shaper", "postamp", "discriminator", "bias")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


# the sequencer's image, named as the channel netlist names it
COSIM = "build/rtl/wakeup_cosim.vvp"
# what ngspice prints when d_cosim loads no logic: the run would go on with READY never rising
COSIM_FAILURES = ("unable to open input file", "mismatched xspice/co-simulator")


def channel_netlist(folder):
    """Write the channel netlist into the run folder with the sequencer's image linked beside it.

    ngspice lowercases the text of a .model line, so an absolute path to the image breaks in a checkout
    whose path has capital letters. The image is linked into the run folder under a lowercase name, and
    the netlist names it relative to the folder ngspice runs in.
    """
    image = Path(COSIM).name
    if not (ROOT / COSIM).is_file():
        raise MeasurementError(f"{COSIM} is missing: run make rtl")
    link = folder / image
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / COSIM)
    channel = (ROOT / "netlist/sikel_strip.spice").read_text()
    if f"$ROOT/{COSIM}" not in channel:
        raise MeasurementError(f"the channel netlist does not load {COSIM}")
    (folder / "sikel_strip.spice").write_text(channel.replace(f"$ROOT/{COSIM}", image))


def signoff_sim(config, benches, corners, out, jobs):
    """Run benches of a configuration with `signoff sim` into OUT; return the drawn cells it simulated as
    extracted, by the line in which it names the cells it took from their schematics."""
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", str(jobs), "--out", out]
    # the benches' python3 is the interpreter that runs the caller
    env = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}")
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode:
        raise MeasurementError(f"signoff sim exited with {done.returncode}")
    match = re.search(r"^Not a sign-off\. Schematic of ([^;]*);", done.stdout, re.M)
    if not match:
        raise MeasurementError("signoff sim did not say which cells it simulated from their schematics")
    schematic = {word.strip() for word in match[1].split(",")}
    return [cell for cell in CELLS if cell not in schematic]


def source_label(extracted):
    """Words for where a figure comes from."""
    if not extracted:
        return "transistors, every block from its schematic"
    return f"transistors, {' and '.join(extracted)} extracted from layout, other blocks schematic"


def printed_figures(path):
    """{name: value} of the 'name = number' lines of an ngspice log or a bench script's output; the last wins."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for line in path.read_text().split("\n"):
        match = FIGURE_LINE.match(line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


def run_deck(folder, name, includes, params, control):
    """Write and run one deck on signoff's models and cells; raise if ngspice reports an error."""
    channel_netlist(folder)
    lines = [f"* sikel-strip {name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"', '.include "sikel_strip.spice"']
    lines += [f'.include "{ROOT / "benches" / include}"' for include in includes]
    lines += [f".param {key}={value}" for key, value in params.items()]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n" + control + ".end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            out.write(line)
            # d_cosim without its logic can hang in the transient that follows, so the run stops here
            if any(failure in line.lower() for failure in COSIM_FAILURES) and process.poll() is None:
                process.kill()
        code = process.wait()
    text = log.read_text()
    bad = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal")) or "aborted" in line
           or any(failure in line.lower() for failure in COSIM_FAILURES)]
    if code or bad:
        raise MeasurementError(f"ngspice failed in {name}: {(bad or ['exit code %d' % code])[0]}")
    return text


def work_folder(folder, local, default):
    """The bench's run folder: the one given by hand, else signoff's, else build/DEFAULT; made if missing."""
    if local:
        folder = Path(local)
    elif "SIGNOFF_DIR" not in os.environ:
        folder = ROOT / "build" / default
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def report(bench, measure, *args):
    """Print a bench's figures as name = value, or its error; the exit code for the bench script."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, lines = measure(folder, *args)
    except MeasurementError as error:
        print(f"error: {bench} bench: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if lines:
        print("\n".join(lines))
    return 0


def main(bench, measure, *args):
    sys.exit(report(bench, measure, *args))
