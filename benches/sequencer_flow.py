"""Sequencer flow bench: the stock OpenROAD flow on ihp-sg13g2, then OpenSTA on the routed design at the
slow and the fast corner with a 5 % derate.

Run by signoff in $SIGNOFF_DIR, or by hand in build/sequencer_flow or a folder given as the argument.
"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sikel.logic import drc_violations, timing_figures  # noqa: E402
from sikel.spice import main, work_folder  # noqa: E402
from sikel.waveform import MeasurementError  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow/sequencer/config.mk"
SDC = ROOT / "flow/sequencer/constraint.sdc"
LIBRARY = FLOW_HOME / "platforms/ihp-sg13g2/lib"
CORNERS = {"slow": LIBRARY / "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": LIBRARY / "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DERATE = 0.05

# The SPEF comes from the flow's own extraction, with the platform's single set of RC rules, so both
# corners see the same parasitics.
STA = """\
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design wakeup
read_spef {results}/6_final.spef
read_sdc {sdc}
set_propagated_clock [all_clocks]
check_setup -verbose

set_timing_derate -early {early}
set_timing_derate -late {late}
report_checks -path_delay min_max -format full_clock -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# worst path of each kind, then its arrival again without the derate
set worst {{}}
foreach kind {{max min}} {{
  set path [lindex [find_timing_paths -path_delay $kind -sort_by_slack] 0]
  set arrival [get_property [lindex [get_property $path points] end] arrival]
  lappend worst [list $kind [get_property $path slack] $arrival [get_property $path startpoint] \\
    [get_property $path endpoint]]
}}
unset_timing_derate
foreach item $worst {{
  lassign $item kind slack arrival start end
  set path [lindex [find_timing_paths -path_delay $kind -through $start -to $end] 0]
  set plain [get_property [lindex [get_property $path points] end] arrival]
  puts "timing {corner} $kind slack $slack arrival $arrival plain $plain\\
    from [get_full_name $start] to [get_full_name $end]"
}}
"""


def run(command, folder, log, environment=None):
    """Run a tool with its output in log; raise with the tail of the log if it fails."""
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise MeasurementError(f"{command[0]}: {error}") from None
    text = Path(log).read_text()
    bad = [line for line in text.split("\n") if line.startswith(("Error", "[ERROR"))]
    if done.returncode or bad:
        tail = (bad or text.strip().split("\n")[-1:] or [""])[0]
        raise MeasurementError(f"{command[0]} failed (exit {done.returncode}), see {log}: {tail}")
    return text


def flow(work):
    """The stock flow from synthesis to the final report, in a fresh work folder."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME))
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish"]
    run(command, work, work / "flow.log", environment)
    return work / "results/ihp-sg13g2/sequencer/base", work / "reports/ihp-sg13g2/sequencer/base"


def timing(folder, results):
    """OpenSTA at each corner, one corner to a session; the text of both logs."""
    text = ""
    for corner, liberty in CORNERS.items():
        script = folder / f"sta_{corner}.tcl"
        script.write_text(STA.format(liberty=liberty, results=results, sdc=SDC, corner=corner,
                                     early=1 - DERATE, late=1 + DERATE))
        log = folder / f"sta_{corner}.log"
        output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder, log)
        warnings = [line for line in output.split("\n") if line.startswith("Warning")]
        if warnings:
            raise MeasurementError(f"OpenSTA at {corner}: {warnings[0]}")
        text += output
    return text


def measure(folder, local=None):
    folder = work_folder(folder, local, "sequencer_flow")

    started = time.monotonic()
    results, reports = flow(folder / "flow")
    minutes = (time.monotonic() - started) / 60
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise MeasurementError(f"the flow wrote no {name}")

    text = timing(folder, results)
    figures = timing_figures(text, tuple(CORNERS))
    figures["drc_violations"] = drc_violations(reports / "5_route_drc.rpt")
    order = ("setup_slack_ns", "hold_slack_ns", "drc_violations", "derate_pct")
    lines = [line for line in text.split("\n") if line.startswith("timing ")]
    lines.append(f"flow: {minutes:.1f} minutes from synthesis to the final report")
    return {name: figures[name] for name in order}, lines


if __name__ == "__main__":
    main("sequencer_flow", measure, *sys.argv[1:2])
