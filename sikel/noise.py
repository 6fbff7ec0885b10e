"""Integrated output noise from ngspice's .noise summary, split by block."""

import math
import re
from pathlib import Path

import numpy as np

from .waveform import MeasurementError

LINE = re.compile(r"^onoise_total(?:_(.+?))? = (\S+)$")


def own_devices(names):
    """The device names among a .noise run's generator names.

    A generator carries its device's name and a suffix (_idid, _flicker, _body), so a device is any name
    that no other name stands in front of."""
    return [name for name in names
            if not any(name != other and name.startswith(other) and name[len(other)] in "_ " for other in names)]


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
    devices = {name: parts[name] for name in own_devices(parts)}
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


def read_raw(path):
    """(plot name, {vector: values}) of an ngspice binary raw file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").split("\n")
    fields, names = {}, []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [words.split()[1] for words in header[number + 1:] if words.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags") != "real" or len(names) != variables:
        raise MeasurementError(f"{path}: expected {variables} real variables, found {len(names)}")
    body = data[marker + len("Binary:\n"):]
    if len(body) != 8 * variables * points:
        raise MeasurementError(f"{path}: {len(body)} bytes of values, expected {8 * variables * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: a value is not finite")
    return fields.get("Plotname", ""), {name: values[:, n] for n, name in enumerate(names)}


def read_spectra(path):
    """(frequency, onoise_spectrum, {device: density}) of a .noise run's spectral plot, a binary raw file."""
    return device_spectra(path, *read_raw(path))


def device_spectra(path, plot, vectors):
    """read_spectra on a raw file already read."""
    if plot != "Noise Spectral Density Curves" or "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasurementError(f"{path}: not the spectra of a .noise run")
    parts = {name[len("onoise_"):]: value for name, value in vectors.items()
             if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not parts:
        raise MeasurementError(f"{path}: no device spectra; run .noise with one point per summary")
    devices = {name: parts[name] for name in own_devices(parts)}
    total = vectors["onoise_spectrum"]
    summed = np.sqrt(sum(density ** 2 for density in devices.values()))
    if np.any(np.abs(summed - total) > 0.02 * total):
        raise MeasurementError(f"{path}: the device spectra do not add up to onoise_spectrum")
    return vectors["frequency"], total, devices
