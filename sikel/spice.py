"""ngspice runs of the command benches, and the figure printing that every bench script shares."""

import os
import subprocess
import sys
from pathlib import Path

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


def run_deck(folder, name, includes, params, control):
    """Write and run one deck on signoff's models and cells; raise if ngspice reports an error."""
    channel = (ROOT / "netlist/sikel_strip.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "sikel_strip.spice").write_text(channel)
    lines = [f"* sikel-strip {name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"', '.include "sikel_strip.spice"']
    lines += [f'.include "{ROOT / "benches" / include}"' for include in includes]
    lines += [f".param {key}={value}" for key, value in params.items()]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n" + control + ".end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    bad = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if done.returncode or bad:
        raise MeasurementError(f"ngspice failed in {name}: {(bad or ['exit code %d' % done.returncode])[0]}")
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
