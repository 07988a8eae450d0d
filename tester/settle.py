"""Settling and start-up times from sampled waveforms (architecture, "Measurement definitions").

Times in seconds, voltages in volts. Samples need not be evenly spaced (ngspice's
time steps): means are time-weighted, crossings linearly interpolated.
"""

from dataclasses import dataclass

import numpy as np

SOURCE_TOLERANCE = 1e-3   # an edge starts where the source leaves its level by more than this
SOURCE_HOLD = 5e-9        # the source holds a new level this long after its 1 ns edge
FINAL_SPAN = 20e-9        # final value: mean over this span before the window's end
STEP_BAND = 0.4e-3        # 0.1% of the 0.4 V differential final value
START_VOCM = 0.6          # output common mode
START_CM_WINDOW = 20e-3   # each output within 0.6 V +- 20 mV
START_REL = 0.10          # differential output within 10% of its settled value ...
START_FLOOR = 0.4e-3      # ... or 0.4 mV, whichever is wider: the project's reading for code 0,
                          # where the settled differential is near zero and 10% of it no window
START_RECORD = 40e-6      # simulated span; a run not settled by its end reads this
WAKE_BAND = 0.4e-3        # wake-up: differential output within 0.4 mV of its settled value
WAKE_RECORD = 40e-6       # recorded after pd's falling edge; a run not settled by then reads this


class SettleError(ValueError):
    """A waveform from which the figure cannot be computed."""


def check_waveform(t, *vectors):
    """Raise unless t rises (never falls) and every vector is finite and as long as t."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise SettleError("a waveform needs at least two samples")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise SettleError("time is not finite and rising")
    for vector in vectors:
        if np.shape(vector) != t.shape or not np.all(np.isfinite(vector)):
            raise SettleError("a vector is not finite, or not as long as time")


def _crossing(t0, t1, y0, y1, level):
    """Time at which the line from (t0, y0) to (t1, y1) reaches level."""
    if y1 == y0:
        return t1
    return t0 + (t1 - t0) * (level - y0) / (y1 - y0)


def time_mean(t, y, start, end):
    """Time-weighted mean of y over [start, end], interpolating at both ends."""
    if not t[0] <= start < end <= t[-1]:
        raise SettleError(f"mean over {start:.4g}..{end:.4g} s lies outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > start) & (t < end)
    ts = np.concatenate(([start], t[inside], [end]))
    ys = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2 / (end - start))


def last_exit(t, y, center, half_width):
    """(time y last leaves center +- half_width, settled): the crossing after its last
    sample outside; settled is False when the last sample is outside (time is then t[-1]);
    time is None when no sample is outside."""
    outside = np.abs(y - center) > half_width
    if not outside.any():
        return None, True
    k = int(np.nonzero(outside)[0][-1])
    if k == len(y) - 1:
        return float(t[-1]), False
    edge = center + np.sign(y[k] - center) * half_width
    return float(_crossing(t[k], t[k + 1], y[k], y[k + 1], edge)), True


@dataclass
class Edge:
    start: float       # time the source left its previous level by more than the tolerance
    rising: bool
    level: float       # the level it then holds


def source_edges(t, v, tolerance=SOURCE_TOLERANCE, hold=SOURCE_HOLD):
    """The source's edges: each starts where v leaves its previous level by more than
    tolerance; the next level is the first value that v then holds within tolerance for
    hold seconds, or to the record's end (a record cut inside an edge leaves that edge a
    window too short to judge)."""
    edges, level, i, n = [], v[0], 0, len(v)
    while True:
        away = np.nonzero(np.abs(v[i:] - level) > tolerance)[0]
        if not away.size:
            return edges
        k = i + int(away[0])
        rising = v[k] > level
        start = _crossing(t[k - 1], t[k], v[k - 1], v[k], level + (tolerance if rising else -tolerance))
        j = k
        while j < n:
            leaves = np.nonzero(np.abs(v[j:] - v[j]) > tolerance)[0]
            if not leaves.size or t[j + int(leaves[0])] - t[j] >= hold:
                break
            j += 1
        level, i = v[j], j
        edges.append(Edge(float(start), bool(rising), float(level)))


@dataclass
class StepResult:
    edge: Edge
    end: float         # the window's end: the next edge's start or the record's end
    out_final: float   # mean differential output over the window's last FINAL_SPAN
    in_final: float    # mean differential input at the pins, same span
    t_settle: float    # from the edge's start to the last exit from the band
    settled: bool      # False: still outside the band at the window's end; t_settle = window length


def step_settling(t, source, output, pins, band=STEP_BAND, final_span=FINAL_SPAN):
    """Settling of each source edge (architecture, "Measurement definitions", step)."""
    t, source, output, pins = (np.asarray(x, dtype=float) for x in (t, source, output, pins))
    check_waveform(t, source, output, pins)
    edges = source_edges(t, source)
    results = []
    for number, edge in enumerate(edges):
        end = edges[number + 1].start if number + 1 < len(edges) else float(t[-1])
        if end - edge.start < final_span:
            raise SettleError(f"edge {number + 1} at {edge.start * 1e9:.3f} ns: its window is shorter "
                              f"than the {final_span * 1e9:g} ns that its final value needs")
        out_final = time_mean(t, output, end - final_span, end)
        in_final = time_mean(t, pins, end - final_span, end)
        window = (t >= edge.start) & (t <= end)
        exit_time, settled = last_exit(t[window], output[window], out_final, band)
        if exit_time is None:
            raise SettleError(f"edge {number + 1} at {edge.start * 1e9:.3f} ns: the output never leaves "
                              "the band of its final value, so it did not step")
        t_settle = exit_time - edge.start if settled else end - edge.start
        results.append(StepResult(edge, end, out_final, in_final, t_settle, settled))
    return results


def start_time(t, lp, ln, settled_diff, t0=0.0):
    """Start-up time from t0 (architecture, "Measurement definitions", startup): the last
    time either output is outside 0.6 V +- 20 mV or the differential output outside its
    settled value +- max(10%, 0.4 mV). Returns (seconds, settled); a record whose last
    sample is outside reads START_RECORD."""
    t, lp, ln = (np.asarray(x, dtype=float) for x in (t, lp, ln))
    check_waveform(t, lp, ln)
    if not np.isfinite(settled_diff):
        raise SettleError("the settled differential output is not finite")
    diff_window = max(START_REL * abs(settled_diff), START_FLOOR)
    exits = [last_exit(t, lp, START_VOCM, START_CM_WINDOW), last_exit(t, ln, START_VOCM, START_CM_WINDOW),
             last_exit(t, lp - ln, settled_diff, diff_window)]
    if not all(settled for _, settled in exits):
        return START_RECORD, False
    times = [time for time, _ in exits if time is not None]
    return (max(0.0, max(times) - t0) if times else 0.0), True


def first_rise(t, v, level):
    """First time v exceeds level (interpolated)."""
    above = np.nonzero(np.asarray(v) > level)[0]
    if not above.size:
        raise SettleError(f"the signal never exceeds {level * 1e3:g} mV")
    k = int(above[0])
    if k == 0:
        raise SettleError(f"the signal is above {level * 1e3:g} mV from the record's start")
    return float(_crossing(t[k - 1], t[k], v[k - 1], v[k], level))


def wake_time(t, lp, ln, settled_diff, t_edge, vocm=START_VOCM):
    """Wake-up time from pd's falling edge at t_edge (architecture, "Power-down mode"): the
    last time the differential output is outside its settled value +- 0.4 mV or the output
    common mode outside vocm +- 20 mV. Returns (seconds, settled); a record whose last sample
    is outside reads WAKE_RECORD. The record must run WAKE_RECORD past the edge."""
    t, lp, ln = (np.asarray(x, dtype=float) for x in (t, lp, ln))
    check_waveform(t, lp, ln)
    if not np.isfinite(settled_diff):
        raise SettleError("the settled differential output is not finite")
    if t[-1] < t_edge + WAKE_RECORD * (1 - 1e-6):
        raise SettleError(f"the record ends {(t[-1] - t_edge) * 1e6:g} us after the edge, "
                          f"not {WAKE_RECORD * 1e6:g} us")
    after = t >= t_edge
    t, lp, ln = t[after], lp[after], ln[after]
    exits = [last_exit(t, lp - ln, settled_diff, WAKE_BAND),
             last_exit(t, (lp + ln) / 2, vocm, START_CM_WINDOW)]
    if not all(settled for _, settled in exits):
        return WAKE_RECORD, False
    times = [time for time, _ in exits if time is not None]
    return (max(0.0, max(times) - t_edge) if times else 0.0), True


def falling_edge(t, v):
    """Time at which v first falls through half of its first value (pd's falling edge)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    check_waveform(t, v)
    level = v[0] / 2
    if v[0] <= 0:
        raise SettleError("the signal starts at or below zero, so it has no falling edge")
    below = np.nonzero(v < level)[0]
    if not below.size:
        raise SettleError(f"the signal never falls below {level:g} V")
    k = int(below[0])
    return float(_crossing(t[k - 1], t[k], v[k - 1], v[k], level))
