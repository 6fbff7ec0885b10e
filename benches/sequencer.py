"""Sequencer bench: the self-checking Icarus testbench and the reset test of rtl/wakeup.sv.

Run by signoff in $SIGNOFF_DIR, or by hand in build/sequencer or a folder given as the argument.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sikel.logic import bench_counts, reset_counts  # noqa: E402
from sikel.spice import main, work_folder  # noqa: E402
from sikel.waveform import MeasurementError  # noqa: E402

RTL = ROOT / "rtl/wakeup.sv"
BENCHES = {"wakeup_tb": bench_counts, "wakeup_reset_tb": reset_counts}


def simulate(folder, name):
    """Compile one testbench with the RTL and run it; the simulator's output."""
    image = folder / f"{name}.vvp"
    source = ROOT / "benches/sequencer" / f"{name}.sv"
    steps = (["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(source)],
             ["vvp", "-n", str(image)])
    for step in steps:
        try:
            done = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise MeasurementError(f"{step[0]} on {name}: {error}") from None
        output = done.stdout + done.stderr
        (folder / f"{name}.{step[0]}.log").write_text(output)
        if done.returncode or "error" in output.lower():
            first = next((line for line in output.split("\n") if "error" in line.lower()), "")
            raise MeasurementError(f"{step[0]} on {name} failed (exit {done.returncode}) {first}".strip())
    return output


def measure(folder, local=None):
    folder = work_folder(folder, local, "sequencer")
    counts = {}
    lines = []
    for name, read in BENCHES.items():
        output = simulate(folder, name)
        counts.update(read(output))
        notes = ("coverage:", "mismatch", "unknown")
        lines += [line for line in output.split("\n") if line.startswith(notes)]
    figures = {key: counts[key] for key in ("failures", "checks", "unknown_outputs")}
    return figures, lines


if __name__ == "__main__":
    main("sequencer", measure, *sys.argv[1:2])
