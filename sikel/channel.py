"""Wake-up, power and hit figures of the whole channel from one transient record."""

import dataclasses

import numpy as np

from .waveform import MeasurementError, crossing, window_mean


@dataclasses.dataclass
class Record:
    time: np.ndarray
    pd: np.ndarray
    ready: np.ndarray
    hit: np.ndarray
    output: np.ndarray  # V(OUTP) - V(OUTN)
    supply: np.ndarray  # current into VDD's source, negative while the channel draws current


def rising_edges(time, value, level, start=0.0, stop=None):
    """Times at which value rises through level, between start and stop."""
    above = value >= level
    edges = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    times = time[edges]
    stop = time[-1] if stop is None else stop
    return [float(t) for t in times if start <= t <= stop]


def figures(record, vdd, pulse_times, final_window, release_time=1e-6, window=200e-9, settle_span=20e-9,
            quiet_after=2e-6):
    """final_window: (start, stop) of the record's quiet stretch, long after the last pulse, whose mean is
    the final baseline of the awake channel."""
    if final_window[0] < pulse_times[-1] + quiet_after:
        raise MeasurementError("the final baseline's window starts too soon after the last pulse")
    half = vdd / 2
    released = crossing(record.time, record.pd, half, release_time - 50e-9, rising=False)
    if released is None:
        raise MeasurementError("PD never falls")
    ready = crossing(record.time, record.ready, half, released)
    if ready is None:
        raise MeasurementError("READY never rises after the release")
    if ready + settle_span > pulse_times[0]:
        raise MeasurementError("READY rises too late to measure the baseline before the first pulse")
    asleep = -window_mean(record.time, record.supply, released - 500e-9, released - 50e-9)
    awake = -window_mean(record.time, record.supply, pulse_times[0] - 300e-9, pulse_times[0] - 20e-9)
    at_ready = window_mean(record.time, record.output, ready, ready + settle_span)
    final = window_mean(record.time, record.output, *final_window)
    edges = rising_edges(record.time, record.hit, half, start=ready)
    inside = [any(start <= edge <= start + window for edge in edges) for start in pulse_times]
    return {
        "ready_us": (ready - released) * 1e6,
        "pd_current_ua": asleep * 1e6,
        "power_mw": awake * vdd * 1e3,
        "baseline_step_mv": abs(at_ready - final) * 1e3,
        "baseline_step_signed_mv": (at_ready - final) * 1e3,
        "hits": len(edges),
        "pulses_with_hit": sum(inside),
        "hit_high_before_ready": int(np.any(record.hit[(record.time > released) & (record.time < ready)] > half)),
    }
