"""In-band output noise estimate from the noise deck's .noise totals and the netlist's capacitors."""

import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
OVERSAMPLING = 128                 # fs / 2 over the 24 kHz band
UNITS = 30
CMIM_AREA = 1.5e-15                # F/um2, typical
CMIM_EDGE = 40e-18                 # F/um of perimeter


class NoiseError(ValueError):
    pass


# CAPACITORS OF THE NETLIST

def cmim_farad(path, instance):
    """Capacitance of one cap_cmim instance, from its w and l."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no netlist {path}")
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].lower() != instance:
            continue
        if "cap_cmim" not in [word.lower() for word in words]:
            raise NoiseError(f"{instance} in {path} is not a cap_cmim")
        sizes = dict(re.findall(r"\b([wl])=([0-9.]+)u\b", " ".join(words[1:]).lower()))
        if set(sizes) != {"w", "l"}:
            raise NoiseError(f"{instance} in {path} has no readable w and l in um")
        width, length = float(sizes["w"]), float(sizes["l"])
        return CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length)
    raise NoiseError(f"no instance {instance} in {path}")


# .NOISE TOTALS

def read_totals(path, names):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no run log {path}")
    text = path.read_text()
    totals = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not found:
            raise NoiseError(f"{name} is not in {path}")
        value = float(found[-1])
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name} = {value} is not a noise power")
        totals[name] = value
    return totals


# ESTIMATE

def estimate(temperature_c, unit, c2, c3, output_stage_v2, ota_wide_v2):
    """Differential in-band noise, V rms: (total, sampled part).

    The chopper moves the OTA's in-band noise to fs/2, so the OTA counts only through its
    wide-band noise at the hold, which the sampling folds evenly over fs/2.
    """
    kt = BOLTZMANN * (temperature_c + 273.15)
    array = UNITS * unit
    per_side = 2 * kt * array / c2 ** 2 + kt / c2 + kt / c3
    sampled_v2 = (2 * per_side + ota_wide_v2) / OVERSAMPLING
    return math.sqrt(output_stage_v2 + sampled_v2), math.sqrt(sampled_v2)


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        totals = read_totals(run_folder / "run.log", ["output_stage_v2", "ota_wide_v2"])
        unit = cmim_farad("spice/dac_unit.sp", "xcup")
        c2 = cmim_farad("spice/scdac.sp", "xc2p")
        c3 = cmim_farad("spice/th.sp", "xc3p")
    except (KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    total, sampled = estimate(temperature, unit, c2, c3, totals["output_stage_v2"],
                              totals["ota_wide_v2"])
    print(f"output_stage_uvrms = {1e6 * math.sqrt(totals['output_stage_v2']):.4g}")
    print(f"sampled_uvrms = {1e6 * sampled:.4g}")
    print(f"noise_uvrms = {1e6 * total:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
