"""Integrated output noise from ngspice's .noise summary, split by block."""

import math
import re
from pathlib import Path

from .waveform import MeasurementError

LINE = re.compile(r"^onoise_total(?:_(.+?))? = (\S+)$")


def read_summary(path):
    """(total rms, {device: rms}) from `print all` of the noise2 plot, with one summary point."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    total, parts = None, {}
    for line in path.read_text().split("\n"):
        if not line.startswith("onoise_total"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"{path}: can't read {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"{path}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"{path}: {line.strip()!r} is no rms value")
        if match[1] is None:
            total = value
        else:
            parts[match[1]] = value
    if total is None or total <= 0:
        raise MeasurementError(f"{path}: no onoise_total")
    if not parts:
        raise MeasurementError(f"{path}: no device totals; run .noise with one point per summary")
    # A generator's line carries its device's name and a suffix, so a device total is any name
    # that no other name stands in front of.
    devices = {name: value for name, value in parts.items()
               if not any(name != other and name.startswith(other) and name[len(other)] in "_ " for other in parts)}
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed - total) > 0.02 * total:
        raise MeasurementError(f"{path}: device totals add up to {summed:.4g} V, not the {total:.4g} V of onoise_total")
    return total, devices


def block_of(device, blocks):
    """The block that holds a device, by the instance name in its path (n.xdut.xcore...xpreamp.xm1...)."""
    words = device.lower().split(".")
    for block in blocks:
        if "x" + block in words:
            return block
    return "bench"


def shares(total, devices, blocks):
    """{block: percent of the output noise power}."""
    power = dict.fromkeys([*blocks, "bench"], 0.0)
    for device, value in devices.items():
        power[block_of(device, blocks)] += value ** 2
    return {block: 100.0 * value / total ** 2 for block, value in power.items()}
