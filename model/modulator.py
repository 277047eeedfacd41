"""Second-order 31-level modulator with data-weighted averaging, writing d_source streams."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

UNITS = 30
LEVELS = UNITS + 1
STEP = 2.0 / UNITS                 # quantizer step, full scale is -1 to +1
FULL_SCALE_DBFS = 0.85             # 0 dBFS as a share of full scale
STABLE_AMPLITUDE = 0.93            # largest input the loop keeps stable
CLOCK_HZ = 6.144e6
DATA_DELAY_S = 10e-9               # data change after the CLK falling edge
DITHER_LSB = 0.1                   # uniform dither, peak, in quantizer steps
SEED = 1


class StreamError(ValueError):
    pass


# QUANTIZER

def quantize(value):
    """Nearest of the 31 levels, as a code 0..30."""
    code = int(round((value + 1.0) / STEP))
    return min(max(code, 0), UNITS)


def level(code):
    return code * STEP - 1.0


# LOOP

def modulate(signal, seed=SEED, dither=DITHER_LSB):
    """Codes of y = x + (1 - z^-1)^2 e, in error-feedback form."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or not np.all(np.isfinite(signal)):
        raise StreamError("input must be a finite one-dimensional sequence")
    if np.max(np.abs(signal), initial=0.0) > STABLE_AMPLITUDE:
        raise StreamError(
            f"input peak {np.max(np.abs(signal)):.3f} exceeds the stable range {STABLE_AMPLITUDE}")

    rng = np.random.default_rng(seed)
    noise = rng.uniform(-dither * STEP, dither * STEP, signal.size)
    codes = np.empty(signal.size, dtype=int)
    error_1 = error_2 = 0.0
    for n, x in enumerate(signal):
        wanted = x - 2.0 * error_1 + error_2
        codes[n] = quantize(wanted + noise[n])
        error_2, error_1 = error_1, level(codes[n]) - wanted
    return codes


# DATA-WEIGHTED AVERAGING

def rotate(codes, start=0):
    """Unit selection: each code takes the next units after the last one used."""
    codes = np.asarray(codes, dtype=int)
    if np.any((codes < 0) | (codes > UNITS)):
        raise StreamError("codes must lie in 0..30")
    bits = np.zeros((codes.size, UNITS), dtype=np.uint8)
    pointer = start
    for n, code in enumerate(codes):
        units = (pointer + np.arange(code)) % UNITS
        bits[n, units] = 1
        pointer = (pointer + code) % UNITS
    return bits


# SIGNALS

def tone(amplitude_dbfs, frequency, cycles, phase=0.0):
    # The amplitude is checked here because a short record can miss the sine's peak.
    amplitude = FULL_SCALE_DBFS * 10.0 ** (amplitude_dbfs / 20.0)
    if amplitude > STABLE_AMPLITUDE:
        raise StreamError(
            f"tone amplitude {amplitude:.4f} exceeds the stable range {STABLE_AMPLITUDE}")
    time = np.arange(cycles) / CLOCK_HZ
    return amplitude * np.sin(2.0 * math.pi * frequency * time + phase)


def step_codes(first, second, cycles_first, cycles):
    codes = np.full(cycles, second, dtype=int)
    codes[:cycles_first] = first
    return codes


def staircase(levels, cycles):
    """Codes held for given clock counts; levels is a list of (code, clocks), the last runs on."""
    codes = np.empty(cycles, dtype=int)
    start = 0
    for code, clocks in levels:
        if clocks < 1:
            raise StreamError("every level needs at least one clock")
        codes[start:start + clocks] = code
        start += clocks
    if start > cycles:
        raise StreamError(f"the levels take {start} clocks, more than {cycles}")
    codes[start:] = levels[-1][0]
    return codes


# D_SOURCE FILE

def write_stream(bits, path, clock_hz=CLOCK_HZ, delay=DATA_DELAY_S):
    """One line a clock: the time D changes, then 30 states (D0 first)."""
    path = Path(path)
    if not path.parent.is_dir():
        raise StreamError(f"no folder for {path}")
    period = 1.0 / clock_hz
    times = [0.0] + [n * period + period / 2 + delay for n in range(1, len(bits))]
    lines = []
    for time, row in zip(times, bits):
        states = " ".join("1s" if bit else "0s" for bit in row)
        lines.append(f"{time:.6e} {states}")
    path.write_text("\n".join(lines) + "\n")


# COMMAND LINE

def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="d_source file to write")
    parser.add_argument("--cycles", type=int, required=True)
    kind = parser.add_mutually_exclusive_group(required=True)
    kind.add_argument("--tone", nargs=2, type=float, metavar=("DBFS", "HZ"))
    kind.add_argument("--code", type=int, help="constant code through DWA")
    kind.add_argument("--step", nargs=3, type=int, metavar=("FROM", "TO", "AFTER"))
    kind.add_argument("--levels", nargs="+", type=int, metavar="CODE CLOCKS",
                      help="code and clock count pairs, the last code runs to the end")
    parser.add_argument("--phase", type=float, default=0.0, help="tone phase, rad")
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    if args.cycles < 1:
        parser.error("--cycles must be positive")
    if args.levels is not None and len(args.levels) % 2:
        parser.error("--levels takes pairs of code and clock count")
    return args


def main(argv=None):
    args = parse(argv)
    try:
        if args.tone:
            codes = modulate(tone(args.tone[0], args.tone[1], args.cycles, args.phase), args.seed)
        elif args.code is not None:
            codes = np.full(args.cycles, args.code, dtype=int)
        elif args.levels is not None:
            pairs = list(zip(args.levels[::2], args.levels[1::2]))
            codes = staircase(pairs, args.cycles)
        else:
            first, second, after = args.step
            codes = step_codes(first, second, after, args.cycles)
        write_stream(rotate(codes), args.out)
    except StreamError as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
