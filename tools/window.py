#!/usr/bin/env python3
import os
import sys

# One thread for numpy, because post scripts run beside single-threaded simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from rawfile import RawFileError, read_raw


class WindowError(ValueError):
    pass


USAGE = """\
usage: python3 tools/window.py --raw FILE MEASUREMENT [MEASUREMENT ...]

Reads a transient from an ngspice raw file and prints one line "NAME = value"
for each measurement. Every measurement ends with its own --name, so several
can follow one --raw. Nothing is printed unless every measurement succeeds.

measurements:
  --settle NODE:LO:HI [--settle NODE:LO:HI ...] [--from T0] [--scale S] --name NAME
        time after which every listed node stays inside its window [LO, HI]
        to the end of the run, less T0 (default 0), times S (default 1).
        An empty LO or HI leaves that side open (ready:0.6:).
        --recent NODE:LO:HI:SPAN adds a condition that holds while NODE has
        been inside [LO, HI] at some sample within the last SPAN (a node that
        only visits its level once a period, such as a latch node).
  --mean NODE:T0:T1 [--scale S] --name NAME
        time-weighted mean of NODE from T0 to T1, times S
  --pp NODE:T0:T1 [--scale S] --name NAME
        peak to peak of NODE from T0 to T1, times S
  --at-rise NODE:LEVEL --of NODE2 --target V [--scale S] --name NAME
        NODE2 at every crossing of LEVEL by a rising NODE, interpolated; the
        value farthest from V, times S. Fails when NODE never rises through
        LEVEL (a node that starts above LEVEL has not risen).
  --pulses NODE:T0:T1 --level L --block B --target N --name NAME
        pulses of NODE above L that rise inside each block of length B from
        T0 to T1 (a whole number of blocks, each half open); the count
        farthest from N, the larger on a tie.
  --shortest NODE:T0:T1 --level L [--scale S] --name NAME
        the shortest time above L of a pulse of NODE that rises inside
        [T0, T1), interpolated, times S. Fails when no pulse rises there or
        when one has not fallen by the end of the run.

Numbers take SPICE suffixes (2u, 0.5n, 1meg). Nodes are named as in the raw
file, with or without v(). The exit status is 1 when a figure cannot be made
(missing or damaged raw file, missing node, a window outside the run, a node
that never settles or never rises, a pulse cut off by the end of the run) and 2 for a usage error.

example:
  python3 tools/window.py --raw run/out.raw --settle vbb:-0.75:-0.65 --from 0.1u \\
      --scale 1e6 --name t_pumpdown_us --mean vbb:3u:8u --name vbb_mean_v
"""


# SIGNAL FUNCTIONS
def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise WindowError("time and value must be 1-D arrays of the same length, at least 2 samples")
    return t, v


def _settle_mask(t, inside, what):
    if not inside[-1]:
        raise WindowError(f"{what} is outside its window at the last sample ({t[-1]:.6g} s): never settled")
    outside = np.flatnonzero(~inside)
    return None if len(outside) == 0 else int(outside[-1])


def settle_time(t, v, lo, hi):
    """Earliest time after which lo <= v <= hi holds to the last sample."""
    t, v = _series(t, v)
    if not lo <= hi:
        raise WindowError(f"empty window [{lo}, {hi}]")
    last = _settle_mask(t, (v >= lo) & (v <= hi), "signal")
    if last is None:
        return float(t[0])

    # Crossing between the last sample outside and the first inside
    bound = lo if v[last] < lo else hi
    step = v[last + 1] - v[last]
    if t[last + 1] == t[last] or step == 0:
        return float(t[last + 1])
    fraction = (bound - v[last]) / step
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def settle_time_all(t, conditions):
    """Earliest time after which every condition holds to the last sample.

    A condition is a (values, lo, hi) triple, interpolated as in settle_time,
    or a boolean array per sample, which counts from its first sample of the
    final true run.
    """
    t = np.asarray(t, dtype=float)
    if not conditions:
        raise WindowError("no settling condition given")
    times = []
    for number, condition in enumerate(conditions):
        if isinstance(condition, tuple):
            values, lo, hi = condition
            times.append(settle_time(t, values, lo, hi))
            continue
        inside = np.asarray(condition)
        if inside.dtype != bool or inside.shape != t.shape:
            raise WindowError(f"condition {number} must be a boolean array the length of time")
        last = _settle_mask(t, inside, f"condition {number}")
        times.append(float(t[0] if last is None else t[last + 1]))
    return max(times)


def recent_inside(t, v, lo, hi, span):
    """Per sample: v was inside [lo, hi] at some sample within the last span."""
    t, v = _series(t, v)
    if not span > 0:
        raise WindowError(f"span must be positive, got {span}")
    inside = (v >= lo) & (v <= hi)
    last_inside = np.maximum.accumulate(np.where(inside, t, -np.inf))
    return t - last_inside <= span


def _window(t, v, t0, t1):
    t, v = _series(t, v)
    if not t0 < t1:
        raise WindowError(f"window {t0:.6g} to {t1:.6g} s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise WindowError(f"window {t0:.6g} to {t1:.6g} s lies outside the run ({t[0]:.6g} to {t[-1]:.6g} s)")
    inner = (t > t0) & (t < t1)
    edges = np.interp([t0, t1], t, v)
    times = np.concatenate(([t0], t[inner], [t1]))
    values = np.concatenate(([edges[0]], v[inner], [edges[1]]))
    return times, values


def window_mean(t, v, t0, t1):
    """Trapezoidal time average of v over [t0, t1]."""
    times, values = _window(t, v, t0, t1)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / (t1 - t0))


def window_pp(t, v, t0, t1):
    """Peak to peak of v over [t0, t1], the window edges interpolated."""
    times, values = _window(t, v, t0, t1)
    return float(values.max() - values.min())


def rising_crossings(t, trigger, level):
    """For every crossing of level by a rising trigger: the sample before it and the fraction of the step."""
    t, trigger = _series(t, trigger)
    below = trigger < level
    rises = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - trigger[rises]) / (trigger[rises + 1] - trigger[rises])
    return rises, fraction


def worst_at_rise(t, trigger, level, values, target):
    """Of values at every rising crossing of level by trigger, the one farthest from target."""
    t, values = _series(t, values)
    rises, fraction = rising_crossings(t, trigger, level)
    if len(rises) == 0:
        raise WindowError(f"never rises through {level:.6g}")
    found = values[rises] + fraction * (values[rises + 1] - values[rises])
    return float(found[np.argmax(np.abs(found - target))])


def falling_crossings(t, trigger, level):
    """Times at which a falling trigger crosses level, interpolated."""
    t, trigger = _series(t, trigger)
    above = trigger >= level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (trigger[falls] - level) / (trigger[falls] - trigger[falls + 1])
    return t[falls] + fraction * (t[falls + 1] - t[falls])


def pulses(t, v, level, t0, t1):
    """(rise, fall) times of every pulse above level that rises inside [t0, t1), interpolated."""
    t, v = _series(t, v)
    if not t0 < t1:
        raise WindowError(f"window {t0:.6g} to {t1:.6g} s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise WindowError(f"window {t0:.6g} to {t1:.6g} s lies outside the run ({t[0]:.6g} to {t[-1]:.6g} s)")
    rises, fraction = rising_crossings(t, v, level)
    rise_times = t[rises] + fraction * (t[rises + 1] - t[rises])
    rise_times = rise_times[(rise_times >= t0) & (rise_times < t1)]
    fall_times = falling_crossings(t, v, level)
    found = []
    for rise in rise_times:
        later = fall_times[fall_times > rise]
        if len(later) == 0:
            raise WindowError(f"the pulse that rises at {rise:.6g} s has not fallen by the end of the run")
        found.append((float(rise), float(later[0])))
    return found


def worst_block_count(t, v, level, t0, t1, block, target):
    """Pulses rising in each block of length block from t0 to t1; the count farthest from target."""
    if not block > 0:
        raise WindowError(f"block must be positive, got {block}")
    blocks = (t1 - t0) / block
    whole = round(blocks)
    if whole < 1 or abs(blocks - whole) > 1e-6 * blocks:
        raise WindowError(f"window {t0:.6g} to {t1:.6g} s is not a whole number of {block:.6g} s blocks")
    rises = np.array([rise for rise, _ in pulses(t, v, level, t0, t1)])
    edges = t0 + block * np.arange(whole + 1)
    edges[-1] = t1
    counts = np.histogram(rises, bins=edges)[0] if len(rises) else np.zeros(whole, dtype=int)
    distance = np.abs(counts - target)
    return int(max(counts[distance == distance.max()]))


def shortest_pulse(t, v, level, t0, t1):
    """Shortest time above level of a pulse that rises inside [t0, t1)."""
    found = pulses(t, v, level, t0, t1)
    if not found:
        raise WindowError(f"no pulse rises through {level:.6g} from {t0:.6g} to {t1:.6g} s")
    return min(fall - rise for rise, fall in found)


# COMMAND LINE
SUFFIXES = [("meg", 1e6), ("mil", 25.4e-6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9),
            ("u", 1e-6), ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12)]


def parse_number(text):
    word = text.strip().lower()
    for suffix, factor in SUFFIXES:
        if word.endswith(suffix) and word[:-len(suffix)]:
            try:
                return float(word[:-len(suffix)]) * factor
            except ValueError:
                break
    try:
        value = float(word)
    except ValueError:
        raise WindowError(f"not a number: {text!r}") from None
    if not np.isfinite(value):
        raise WindowError(f"not a finite number: {text!r}")
    return value


def _split_spec(option, text):
    parts = text.rsplit(":", 2)
    if len(parts) != 3 or not parts[0]:
        raise UsageError(f"{option} expects NODE:A:B, got {text!r}")
    return parts


class UsageError(Exception):
    pass


def parse_arguments(arguments):
    raw_path = None
    measurements = []
    current = {}
    position = 0
    for _ in range(len(arguments)):
        if position >= len(arguments):
            break
        option = arguments[position]
        if option in ("-h", "--help"):
            return None, None
        if option not in ("--raw", "--settle", "--recent", "--from", "--mean", "--pp", "--at-rise", "--of",
                          "--target", "--scale", "--pulses", "--shortest", "--level", "--block", "--name"):
            raise UsageError(f"unknown argument {option!r}")
        if position + 1 >= len(arguments):
            raise UsageError(f"{option} needs a value")
        value = arguments[position + 1]
        position += 2

        if option == "--raw":
            raw_path = value
        elif option == "--settle":
            node, lo, hi = _split_spec(option, value)
            current.setdefault("settle", []).append(
                (node, parse_number(lo) if lo else -np.inf, parse_number(hi) if hi else np.inf))
        elif option == "--recent":
            parts = value.rsplit(":", 3)
            if len(parts) != 4 or not parts[0] or not parts[3]:
                raise UsageError(f"--recent expects NODE:LO:HI:SPAN, got {value!r}")
            node, lo, hi, span = parts
            current.setdefault("recent", []).append(
                (node, parse_number(lo) if lo else -np.inf, parse_number(hi) if hi else np.inf,
                 parse_number(span)))
        elif option in ("--mean", "--pp", "--pulses", "--shortest"):
            if "kind" in current:
                raise UsageError(f"{option} follows another measurement without --name")
            node, t0, t1 = _split_spec(option, value)
            current["kind"] = option[2:]
            current["window"] = (node, parse_number(t0), parse_number(t1))
        elif option == "--at-rise":
            if "kind" in current:
                raise UsageError(f"{option} follows another measurement without --name")
            node, _, level = value.rpartition(":")
            if not node or not level:
                raise UsageError(f"--at-rise expects NODE:LEVEL, got {value!r}")
            current["kind"] = "at-rise"
            current["trigger"] = (node, parse_number(level))
        elif option in ("--of", "--target"):
            if option[2:] in current:
                raise UsageError(f"{option} given twice for one measurement")
            current[option[2:]] = value if option == "--of" else parse_number(value)
        elif option in ("--from", "--scale", "--level", "--block"):
            if option[2:] in current:
                raise UsageError(f"{option} given twice for one measurement")
            current[option[2:]] = parse_number(value)
        else:
            if "recent" in current and "settle" not in current:
                raise UsageError(f"--recent needs at least one --settle (measurement {value!r})")
            if "settle" in current and "kind" in current:
                raise UsageError(f"measurement {value!r} mixes --settle with --{current['kind']}")
            if "settle" not in current and "kind" not in current:
                raise UsageError(f"measurement {value!r} has no --settle, --mean, --pp, --at-rise, --pulses "
                                 "or --shortest")
            if "from" in current and "settle" not in current:
                raise UsageError(f"--from applies to --settle only (measurement {value!r})")
            kind = current.get("kind")
            if kind == "at-rise" and not ("of" in current and "target" in current):
                raise UsageError(f"--at-rise needs --of and --target (measurement {value!r})")
            if kind != "at-rise" and "of" in current:
                raise UsageError(f"--of applies to --at-rise only (measurement {value!r})")
            if kind == "pulses" and not ("level" in current and "block" in current and "target" in current):
                raise UsageError(f"--pulses needs --level, --block and --target (measurement {value!r})")
            if kind == "pulses" and "scale" in current:
                raise UsageError(f"--pulses prints a count, without --scale (measurement {value!r})")
            if kind == "shortest" and "level" not in current:
                raise UsageError(f"--shortest needs --level (measurement {value!r})")
            if kind not in ("at-rise", "pulses") and "target" in current:
                raise UsageError(f"--target applies to --at-rise and --pulses only (measurement {value!r})")
            if kind not in ("pulses", "shortest") and "level" in current:
                raise UsageError(f"--level applies to --pulses and --shortest only (measurement {value!r})")
            if kind != "pulses" and "block" in current:
                raise UsageError(f"--block applies to --pulses only (measurement {value!r})")
            current["name"] = value
            measurements.append(current)
            current = {}

    if current:
        raise UsageError("options after the last --name")
    if raw_path is None or not measurements:
        raise UsageError("--raw and at least one measurement are required")
    return raw_path, measurements


def measure(raw, measurement):
    t = raw.time
    scale = measurement.get("scale", 1.0)
    if "settle" in measurement:
        conditions = [(raw.vector(node), lo, hi) for node, lo, hi in measurement["settle"]]
        conditions += [recent_inside(t, raw.vector(node), lo, hi, span)
                       for node, lo, hi, span in measurement.get("recent", [])]
        return (settle_time_all(t, conditions) - measurement.get("from", 0.0)) * scale
    if measurement["kind"] == "at-rise":
        node, level = measurement["trigger"]
        return worst_at_rise(t, raw.vector(node), level, raw.vector(measurement["of"]), measurement["target"]) * scale
    node, t0, t1 = measurement["window"]
    if measurement["kind"] == "pulses":
        return worst_block_count(t, raw.vector(node), measurement["level"], t0, t1, measurement["block"],
                                 measurement["target"])
    if measurement["kind"] == "shortest":
        return shortest_pulse(t, raw.vector(node), measurement["level"], t0, t1) * scale
    function = window_mean if measurement["kind"] == "mean" else window_pp
    return function(t, raw.vector(node), t0, t1) * scale


def main(arguments):
    try:
        raw_path, measurements = parse_arguments(arguments)
    except (UsageError, WindowError) as error:
        print(f"window.py: {error}", file=sys.stderr)
        print("try: python3 tools/window.py --help", file=sys.stderr)
        return 2
    if raw_path is None:
        print(USAGE)
        return 0

    try:
        raw = read_raw(raw_path)
        lines = [f"{item['name']} = {measure(raw, item):.7g}" for item in measurements]
    except (RawFileError, WindowError) as error:
        print(f"window.py: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
