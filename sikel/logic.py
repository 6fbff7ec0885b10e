"""Figures of the sequencer's logic benches: Icarus summaries, OpenSTA slacks and the router's DRC report."""

import math
import re
from pathlib import Path

from .waveform import MeasurementError

COUNT = r"(\d+)"


def read_summary(text, label, names):
    """The counts on the one line that starts with 'label:', written as 'name = N' in the order given."""
    lines = [line.strip() for line in text.split("\n") if line.strip().startswith(label + ":")]
    if not lines:
        raise MeasurementError(f"no '{label}:' summary line")
    if len(lines) > 1:
        raise MeasurementError(f"{len(lines)} '{label}:' summary lines, expected one")
    pattern = re.escape(label) + ":" + "".join(rf"\s+{name}\s*=\s*{COUNT}" for name in names) + r"\s*$"
    match = re.fullmatch(pattern, lines[0])
    if not match:
        raise MeasurementError(f"unreadable summary line {lines[0]!r}")
    return {name: int(value) for name, value in zip(names, match.groups())}


def bench_counts(text):
    """Checks and failures of the self-checking bench."""
    counts = read_summary(text, "sequencer bench", ("checks", "failures"))
    if counts["failures"] > counts["checks"]:
        raise MeasurementError(f"{counts['failures']} failures in {counts['checks']} checks")
    return counts


def reset_counts(text):
    """Samples and unknown outputs of the reset test; a test that sampled nothing has not run."""
    counts = read_summary(text, "sequencer reset", ("samples", "unknown_outputs"))
    if counts["samples"] == 0:
        raise MeasurementError("the reset test took no samples")
    return counts


# one line for each corner and check type, written by the flow bench's OpenSTA script
TIMING_LINE = re.compile(
    r"timing (?P<corner>\w+) (?P<kind>max|min) slack (?P<slack>\S+) arrival (?P<arrival>\S+)"
    r" plain (?P<plain>\S+) from (?P<start>\S+) to (?P<end>\S+)")


def timing_figures(text, corners):
    """Worst setup and hold slack (ns) over the corners, and the least derate seen on the worst paths (%).

    The derate is the change of a worst path's arrival against the same path without it, late for setup
    and early for hold. OpenSTA prints arrivals to the femtosecond, so it is rounded to 0.01 %."""
    found = {}
    for line in text.split("\n"):
        if not line.startswith("timing "):
            continue
        match = TIMING_LINE.fullmatch(line.strip())
        if not match:
            raise MeasurementError(f"unreadable timing line {line.strip()!r}")
        try:
            slack, arrival, plain = (float(match[key]) for key in ("slack", "arrival", "plain"))
        except ValueError:
            raise MeasurementError(f"not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (slack, arrival, plain)):
            raise MeasurementError(f"not a finite number in {line.strip()!r}")
        key = (match["corner"], match["kind"])
        if key in found:
            raise MeasurementError(f"two {match['kind']} lines for corner {match['corner']}")
        if plain <= 0 or arrival <= 0:
            raise MeasurementError(f"no arrival to measure the derate on in {line.strip()!r}")
        derate = arrival / plain - 1 if match["kind"] == "max" else 1 - arrival / plain
        found[key] = (slack, 100 * derate)

    wanted = [(corner, kind) for corner in corners for kind in ("max", "min")]
    missing = [f"{corner} {kind}" for corner, kind in wanted if (corner, kind) not in found]
    if missing:
        raise MeasurementError(f"no timing line for {', '.join(missing)}")
    extra = sorted({corner for corner, _ in found} - set(corners))
    if extra:
        raise MeasurementError(f"timing lines for unknown corners {', '.join(extra)}")

    return {
        "setup_slack_ns": min(found[corner, "max"][0] for corner in corners),
        "hold_slack_ns": min(found[corner, "min"][0] for corner in corners),
        "derate_pct": round(min(derate for _, derate in found.values()), 2),
    }


def drc_violations(path):
    """Markers in a TritonRoute DRC report; an empty report is a clean route."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no DRC report")
    count = 0
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
        elif count == 0 or not text.startswith(("srcs:", "bbox =", "comment:")):
            raise MeasurementError(f"{path}:{number}: unreadable line {text!r}")
    return count
