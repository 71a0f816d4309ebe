"""Measures on sampled waveforms: threshold crossings, delay, slew, charge and energy."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossing(time, wave, level, direction, after=0.0, where=""):
    """Time of the last crossing of level in direction ('rise' or 'fall') after a time, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError(f"{where}: waveform has {time.size} points")
    if not np.all(np.isfinite(wave)) or not np.all(np.isfinite(time)):
        raise MeasureError(f"{where}: waveform holds a value that is not a number")
    above = wave >= level
    if direction == "rise":
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"{where}: direction must be rise or fall, not {direction}")
    edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        raise MeasureError(f"{where}: never {'rises' if direction == 'rise' else 'falls'} through {level:.4g} V")
    index = edges[-1]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def settled(wave, target, vdd, share=0.02):
    return abs(float(np.asarray(wave)[-1]) - target) <= share * vdd


def delay_and_slew(time, input_wave, output_wave, vdd, input_direction, output_direction, where="",
                   delay_share=0.5, slew_low=0.2, slew_high=0.8):
    """Delay from the input's to the output's delay threshold, and the output's 20% to 80% time."""
    start = crossing(time, input_wave, delay_share * vdd, input_direction, where=f"{where} input")
    end = crossing(time, output_wave, delay_share * vdd, output_direction, after=start, where=f"{where} output")
    # The slew thresholds are taken as the output crosses them around its delay crossing.
    low = crossing(time, output_wave, slew_low * vdd, output_direction, where=f"{where} output")
    high = crossing(time, output_wave, slew_high * vdd, output_direction, where=f"{where} output")
    return end - start, abs(high - low)


def integral(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def supply_energy(time, supply_current, vdd):
    """Energy the supply delivers over the run.

    supply_current is the current into the source's positive terminal, as ngspice
    reports it, so a supply that delivers power shows a negative current.
    """
    return integral(time, -vdd * np.asarray(supply_current, dtype=float))


def leakage_share(time_start, edge_middle, time_end, power_before, power_after):
    """Leakage energy of a run: the start state's power up to the middle of the edge, the end state's after it."""
    if not time_start <= edge_middle <= time_end:
        raise MeasureError(f"edge middle {edge_middle:g} s lies outside the run {time_start:g} to {time_end:g} s")
    return power_before * (edge_middle - time_start) + power_after * (time_end - edge_middle)


def input_capacitance(time, input_current, vdd):
    """Charge the input source delivers over the run, divided by the swing."""
    return abs(integral(time, input_current)) / vdd


def slowest(candidates):
    """The entry with the largest delay among (delay, payload) pairs."""
    candidates = list(candidates)
    if not candidates:
        raise MeasureError("no side state to choose from")
    return max(candidates, key=lambda pair: pair[0])
