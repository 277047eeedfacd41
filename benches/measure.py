"""Figures of the whole-chain benches, read from the waves a deck writes with wrdata."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

PERIOD = 1.0 / 6.144e6


class MeasureError(ValueError):
    pass


# WAVE FILES

def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no wave file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")
    names = lines[0].split()
    try:
        data = np.array([[float(item) for item in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: samples are not finite or time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"wave {name} missing (have {', '.join(waves)})")
    return waves[name]


# EDGES

def crossings(time, value, level, rising):
    """Interpolated times where value passes level in one direction."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, value, at):
    return np.interp(at, time, value)


# SINE FIT

def sine_fit(time, value, frequency):
    """Least-squares a sin + b cos + c at a known frequency."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 8 or time.size != value.size:
        raise MeasureError("a sine fit needs at least 8 samples of equal length")
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    omega = 2.0 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * time), np.cos(omega * time), np.ones_like(time)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, value, rcond=None)
    residual = value - basis @ np.array([sine, cosine, offset])
    return {
        "amplitude": math.hypot(sine, cosine),
        "phase": math.atan2(cosine, sine),
        "offset": offset,
        "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
    }


def tone_figures(time, value, frequency, start):
    keep = time >= start
    if np.count_nonzero(keep) < 8:
        raise MeasureError(f"no samples after {start * 1e6:.2f} us")
    uniform = np.linspace(time[keep][0], time[keep][-1], 4096)
    fit = sine_fit(uniform, np.interp(uniform, time, value), frequency)
    if fit["amplitude"] <= 0:
        raise MeasureError("no tone in the output")
    tone_rms = fit["amplitude"] / math.sqrt(2.0)
    return {
        "amplitude_vpp": 2.0 * fit["amplitude"],
        "fit_error_db": 20.0 * math.log10(max(fit["residual_rms"], 1e-15) / tone_rms),
    }


# HOLD AND GLITCH

def hold_values(time, hold, p3, threshold):
    """Differential hold value at each P3 falling edge."""
    ends = crossings(time, p3, threshold, rising=False)
    return ends, sample(time, hold, ends)


def settle_figures(time, hold, p3, threshold, step_time):
    ends, values = hold_values(time, hold, p3, threshold)
    after = values[ends > step_time + PERIOD / 2]
    if after.size < 2:
        raise MeasureError("fewer than two holds after the code step")
    first, final = after[0], after[-1]
    if final == 0:
        raise MeasureError("final hold value is zero")
    return {"settle_error_pct": 100.0 * abs(first - final) / abs(final)}


def glitch_mv(time, output, p2, p3, threshold, start):
    """Largest distance of output from its value at each P2 rise, up to the next P3 rise."""
    p2_rises = crossings(time, p2, threshold, rising=True)
    p3_rises = crossings(time, p3, threshold, rising=True)
    worst = None
    for begin in p2_rises[p2_rises >= start]:
        later = p3_rises[p3_rises > begin]
        if later.size == 0:
            break
        end = later[0]
        window = (time >= begin) & (time <= end)
        held = sample(time, output, begin)
        distance = np.max(np.abs(output[window] - held), initial=0.0)
        worst = distance if worst is None else max(worst, distance)
    if worst is None:
        raise MeasureError("no P2 rise followed by a P3 rise")
    return 1e3 * worst


# WAKE-UP

def wake_figures(time, output, enable_time, settle_span=2e-6, band=1e-3, periods=4):
    """Last exit from the band around the settled value, and the largest excursion after EN."""
    if time[-1] - enable_time < 2 * settle_span:
        raise MeasureError("the run ends too soon after EN")
    uniform = np.arange(time[0], time[-1], PERIOD / 16)
    values = np.interp(uniform, time, output)
    width = 16 * periods
    average = np.convolve(values, np.ones(width) / width, mode="valid")
    average_time = uniform[width - 1:]
    settled = np.mean(average[average_time >= time[-1] - settle_span])
    after = average_time >= enable_time
    outside = np.nonzero(after & (np.abs(average - settled) > band))[0]
    last_exit = average_time[outside[-1]] if outside.size else enable_time
    raw_after = time >= enable_time
    return {
        "wake_us": 1e6 * (last_exit - enable_time),
        "excursion_mv": 1e3 * float(np.max(np.abs(output[raw_after] - settled))),
    }


# COMMAND LINE

def difference(waves, plus, minus):
    return column(waves, plus) - column(waves, minus)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["tone", "settle", "glitch", "wake"])
    parser.add_argument("--waves", default=None, help="default: $SIGNOFF_DIR/waves.txt")
    parser.add_argument("--frequency", type=float, default=20e3)
    parser.add_argument("--start", type=float, default=0.0, help="s")
    parser.add_argument("--threshold", type=float, default=None, help="logic threshold, V")
    args = parser.parse_args(argv)
    waves_path = args.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")

    try:
        waves = read_waves(waves_path)
        time = column(waves, "time")
        threshold = args.threshold
        if threshold is None:
            threshold = float(os.environ.get("SIGNOFF_VDD", "3.3")) / 2
        if args.figure == "tone":
            figures = tone_figures(time, difference(waves, "v(outp)", "v(outn)"), args.frequency, args.start)
        elif args.figure == "settle":
            hold = difference(waves, "v(xdut.holdp)", "v(xdut.holdn)")
            figures = settle_figures(time, hold, column(waves, "v(xdut.p3)"), threshold, args.start)
        elif args.figure == "glitch":
            output = difference(waves, "v(xdut.folp)", "v(xdut.foln)")
            figures = {"glitch_mv": glitch_mv(time, output, column(waves, "v(xdut.p2)"),
                                              column(waves, "v(xdut.p3)"), threshold, args.start)}
        else:
            figures = wake_figures(time, difference(waves, "v(outp)", "v(outn)"), args.start)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
