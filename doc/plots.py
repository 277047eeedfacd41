"""Datasheet plots from the waves of a signoff run: python3 doc/plots.py RUN_FOLDER."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

OUT = Path(__file__).resolve().parent


def waves(run, bench, corner="tt"):
    return measure.read_waves(Path(run) / "spec" / bench / corner / "waves.txt")


def tone(run):
    data = waves(run, "tone")
    time = data["time"] * 1e6
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time, data["v(outp)"] - data["v(outn)"], linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUTP - OUTN (V)")
    axis.set_title("0 dBFS 20 kHz tone, tt, extracted core", fontsize=10)
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(OUT / "tone.png", dpi=80)


def glitch(run):
    figure, axis = plt.subplots(figsize=(6, 3))
    for bench, label in (("glitch", "P3 delayed"), ("glitch_aligned", "gates on P2")):
        data = waves(run, bench)
        keep = data["time"] > 2.2e-6
        axis.plot(data["time"][keep] * 1e6, data["v(xdut.folp)"][keep] - data["v(xdut.foln)"][keep],
                  linewidth=1, label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("follower output (V)")
    axis.set_title("Held output at code 24, tt, extracted core", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(OUT / "glitch.png", dpi=80)


if __name__ == "__main__":
    run_folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/recsdac"
    tone(run_folder)
    glitch(run_folder)
