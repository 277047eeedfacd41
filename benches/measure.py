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


def settle_figures(time, hold, p3, threshold, step_time, end_time=None):
    """First hold after the step against the last one before end_time in the same chop phase."""
    ends, values = hold_values(time, hold, p3, threshold)
    keep = ends > step_time + PERIOD / 2
    if end_time is not None:
        keep &= ends < end_time
    after = values[keep]
    if after.size < 3:
        raise MeasureError("fewer than three holds after the code step")
    first = after[0]
    final = after[(after.size - 1) // 2 * 2]
    if final == 0:
        raise MeasureError("final hold value is zero")
    return {"settle_error_pct": 100.0 * abs(first - final) / abs(final)}


def droop_mv(time, hold, p3, threshold, step_time, delay=5e-9, rise_share=0.03):
    """Largest movement of the held node from just after each P3 fall to the next P3 rise.

    The hold ends where P3 leaves VSS (rise_share of the logic threshold). P3's rising edge couples
    into the held node through the gate's overlap and its dummy before P3B falls, and that step
    belongs to the next track, which the gate then takes over.
    """
    falls = crossings(time, p3, threshold, rising=False)
    rises = crossings(time, p3, rise_share * threshold, rising=True)
    worst = None
    for fall in falls[falls > step_time]:
        later = rises[rises > fall + delay]
        if later.size == 0:
            break
        window = (time >= fall + delay) & (time <= later[0])
        start = sample(time, hold, fall + delay)
        distance = np.max(np.abs(hold[window] - start), initial=0.0)
        worst = distance if worst is None else max(worst, distance)
    if worst is None:
        raise MeasureError("no whole hold after the droop step")
    return 1e3 * worst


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

CODE_STEP_V = 2 * 628e-15 * 2.0 / 22.6e-12    # one code, differential, at the hold and the output
CODE_STEP_TOLERANCE = 0.05
OUTPUT_STEP_SHARE = 0.5
OUTPUT_STEP_TIME = 2e-6
COMMON_MODE_LIMIT = 0.05


def last_exit(time, values, start, end, settled, band):
    outside = np.nonzero((time >= start) & (time <= end) & (np.abs(values - settled) > band))[0]
    return time[outside[-1]] if outside.size else start


def wake_figures(time, output, enable_time, step_time, common=None, held=None, p3=None, ready=None,
                 threshold=None, ready_threshold=None, vcm=1.5, settle_span=2e-6, band=1e-3,
                 periods=4):
    """Wake time and excursion from EN, and the checks that the chain woke and converts.

    The settled values are the four-period averages over the settle_span before the code step
    from 15 to 16 at step_time.
    """
    if step_time - enable_time < 2 * settle_span:
        raise MeasureError("the code step comes too soon after EN")
    if time[-1] < step_time + OUTPUT_STEP_TIME:
        raise MeasureError("the run ends before the output step can be read")

    # FOUR-PERIOD AVERAGES
    uniform = np.arange(time[0], time[-1], PERIOD / 16)
    width = 16 * periods
    kernel = np.ones(width) / width
    average_time = uniform[width - 1:]
    window = (average_time >= step_time - settle_span) & (average_time <= step_time)

    def averaged(values):
        return np.convolve(np.interp(uniform, time, values), kernel, mode="valid")

    differential = averaged(output)
    settled = float(np.mean(differential[window]))
    exits = [last_exit(average_time, differential, enable_time, step_time, settled, band)]
    if common is not None:
        common_average = averaged(common)
        settled_common = float(np.mean(common_average[window]))
        if abs(settled_common - vcm) > COMMON_MODE_LIMIT:
            raise MeasureError(f"output common mode settles at {settled_common:.3f} V, "
                               f"more than {1e3 * COMMON_MODE_LIMIT:.0f} mV from VCM")
        exits.append(last_exit(average_time, common_average, enable_time, step_time,
                               settled_common, band))
    exit_time = max(exits)
    if exit_time > step_time - settle_span:
        raise MeasureError("the output has not settled before the settle window ends")

    # READY AND P3 AFTER THE RELEASE
    if ready is not None:
        if ready_threshold is None:
            raise MeasureError("no READY threshold")
        if ready[time <= step_time][-1] < ready_threshold or ready[-1] < ready_threshold:
            raise MeasureError("READY is low at the code step or at the end")
        released = crossings(time, ready, ready_threshold, rising=True)
        if released.size == 0:
            raise MeasureError("READY never rises")
        release_time = released[-1]
    else:
        release_time = enable_time
    if p3 is not None:
        if threshold is None:
            raise MeasureError("no P3 threshold")
        pulses = crossings(time, p3, threshold, rising=False)
        if np.count_nonzero((pulses > release_time) & (pulses < step_time)) < 4:
            raise MeasureError("P3 does not pulse after the release")

    # LIVE CODE STEP
    if held is not None:
        falls, holds = hold_values(time, held, p3, threshold)
        first = np.nonzero(falls > step_time)[0]
        # The first P3 fall after the data change still holds the old code. Two clocks later
        # the hold is in the same chop phase.
        if first.size == 0 or first[0] + 2 >= falls.size:
            raise MeasureError("no holds around the code step")
        index = first[0]
        held_step = holds[index + 2] - holds[index]
        if abs(held_step / CODE_STEP_V - 1.0) > CODE_STEP_TOLERANCE:
            raise MeasureError(f"the held node moved {1e3 * held_step:.1f} mV for one code, "
                               f"not {1e3 * CODE_STEP_V:.1f} mV")
    output_step = float(np.interp(step_time + OUTPUT_STEP_TIME, time, output)) - settled
    if output_step < OUTPUT_STEP_SHARE * CODE_STEP_V:
        raise MeasureError(f"the output moved {1e3 * output_step:.1f} mV within "
                           f"{1e6 * OUTPUT_STEP_TIME:.0f} us of the code step")

    raw = (time >= enable_time) & (time <= step_time)
    return {
        "wake_us": 1e6 * (exit_time - enable_time),
        "excursion_mv": 1e3 * float(np.max(np.abs(output[raw] - settled))),
    }


# START-UP

def startup_us(time, signals, request_time, settle_span=1e-6, band=1e-3, periods=4):
    """Latest last exit, over the signals, from the band around each one's final average."""
    if time[-1] - request_time < 2 * settle_span:
        raise MeasureError("the run ends too soon after the bias request")
    uniform = np.arange(time[0], time[-1], PERIOD / 16)
    width = 16 * periods
    average_time = uniform[width - 1:]
    latest = request_time
    for values in signals:
        average = np.convolve(np.interp(uniform, time, values), np.ones(width) / width, mode="valid")
        settled = float(np.mean(average[average_time >= time[-1] - settle_span]))
        exit_time = last_exit(average_time, average, request_time, time[-1], settled, band)
        if exit_time > time[-1] - settle_span:
            raise MeasureError("a start-up signal has not settled before the run ends")
        latest = max(latest, exit_time)
    return 1e6 * (latest - request_time)


# COMMAND LINE

def difference(waves, plus, minus):
    return column(waves, plus) - column(waves, minus)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["tone", "settle", "glitch", "wake", "startup"])
    parser.add_argument("--waves", default=None, help="default: $SIGNOFF_DIR/waves.txt")
    parser.add_argument("--frequency", type=float, default=20e3)
    parser.add_argument("--start", type=float, default=0.0, help="code step or EN, s")
    parser.add_argument("--end", type=float, default=None, help="last hold of the settle, s")
    parser.add_argument("--droop-step", type=float, default=None, help="4-code step, s")
    parser.add_argument("--step", type=float, default=None, help="wake code step from 15 to 16, s")
    parser.add_argument("--held", nargs=2, default=["v(xdut.holdp)", "v(xdut.holdn)"])
    parser.add_argument("--p3", default="v(xdut.p3)")
    parser.add_argument("--ready", default="v(ready)", help="'none' where the bench has no READY")
    parser.add_argument("--vcm", type=float, default=1.5)
    parser.add_argument("--threshold", type=float, default=None, help="VDDA logic threshold, V")
    args = parser.parse_args(argv)
    waves_path = args.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")

    try:
        waves = read_waves(waves_path)
        time = column(waves, "time")
        threshold = args.threshold
        if threshold is None:
            if "SIGNOFF_VDD" not in os.environ:
                raise MeasureError("no --threshold and no SIGNOFF_VDD")
            threshold = float(os.environ["SIGNOFF_VDD"]) / 2
        if args.figure == "tone":
            figures = tone_figures(time, difference(waves, "v(outp)", "v(outn)"), args.frequency, args.start)
        elif args.figure == "settle":
            hold = difference(waves, *args.held)
            p3 = column(waves, args.p3)
            figures = settle_figures(time, hold, p3, threshold, args.start, args.end)
            if args.droop_step is not None:
                figures["hold_droop_mv"] = droop_mv(time, hold, p3, threshold, args.droop_step)
        elif args.figure == "glitch":
            output = difference(waves, "v(xdut.folp)", "v(xdut.foln)")
            figures = {"glitch_mv": glitch_mv(time, output, column(waves, "v(xdut.p2)"),
                                              column(waves, args.p3), threshold, args.start)}
        elif args.figure == "startup":
            plus, minus = column(waves, "v(vdacp)"), column(waves, "v(vdacn)")
            signals = [(plus + minus) / 2, plus - minus, column(waves, "v(folp)"), column(waves, "v(foln)")]
            figures = {"startup_us": startup_us(time, signals, args.start)}
        else:
            if args.step is None:
                raise MeasureError("the wake figure needs --step")
            ready = None
            ready_threshold = None
            if args.ready != "none":
                ready = column(waves, args.ready)
                if "SIGNOFF_VDDD" not in os.environ:
                    raise MeasureError("no SIGNOFF_VDDD for the READY threshold")
                ready_threshold = float(os.environ["SIGNOFF_VDDD"]) / 2
            plus, minus = column(waves, "v(outp)"), column(waves, "v(outn)")
            figures = wake_figures(time, plus - minus, args.start, args.step,
                                   common=(plus + minus) / 2, held=difference(waves, *args.held),
                                   p3=column(waves, args.p3), ready=ready, threshold=threshold,
                                   ready_threshold=ready_threshold, vcm=args.vcm)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
