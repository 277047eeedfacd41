import numpy as np
import pytest

import modulator as mod


def test_dc_input_gives_its_mean_code():
    codes = mod.modulate(np.full(20000, 0.2))
    assert np.mean(codes) == pytest.approx(18.0, abs=0.01)
    codes = mod.modulate(np.full(20000, -0.5))
    assert np.mean(codes) == pytest.approx(7.5, abs=0.01)


def test_noise_is_shaped_out_of_band():
    cycles = 1 << 16
    bins = 11
    frequency = bins * mod.CLOCK_HZ / cycles
    signal = 0.85 * np.sin(2 * np.pi * frequency * np.arange(cycles) / mod.CLOCK_HZ)
    spectrum = np.abs(np.fft.rfft(mod.level(mod.modulate(signal)))) ** 2
    band = int(24e3 * cycles / mod.CLOCK_HZ)
    noise = spectrum[1:band].sum() - spectrum[bins]
    assert 10 * np.log10(spectrum[bins] / noise) > 100


def test_dwa_pointer_rotates():
    bits = mod.rotate([3, 5, 29, 0, 2])
    assert np.nonzero(bits[0])[0].tolist() == [0, 1, 2]
    assert np.nonzero(bits[1])[0].tolist() == [3, 4, 5, 6, 7]
    assert sorted(np.nonzero(bits[2])[0].tolist()) == list(range(0, 7)) + list(range(8, 30))
    assert bits[3].sum() == 0
    assert np.nonzero(bits[4])[0].tolist() == [7, 8]


def test_dwa_uses_every_unit_equally_at_constant_code():
    bits = mod.rotate(np.full(60, 15))
    assert bits.sum(axis=1).tolist() == [15] * 60
    assert bits.sum(axis=0).tolist() == [30] * 30


def test_tone_amplitude_in_stream():
    cycles = 1 << 15
    frequency = 5 * mod.CLOCK_HZ / cycles
    codes = mod.modulate(mod.tone(0.0, frequency, cycles))
    time = np.arange(cycles) / mod.CLOCK_HZ
    sine = np.sin(2 * np.pi * frequency * time)
    amplitude = 2 * np.mean(mod.level(codes) * sine)
    assert amplitude == pytest.approx(0.85, rel=0.005)
    assert mod.tone(-6.0206, frequency, 4)[1] > 0


def test_stream_file(tmp_path):
    out = tmp_path / "step.txt"
    assert mod.main(["--step", "0", "30", "2", "--cycles", "4", "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert len(lines) == 4
    first = lines[0].split()
    assert float(first[0]) == 0.0
    assert first[1:] == ["0s"] * 30
    assert float(lines[1].split()[0]) == pytest.approx(1.5 / mod.CLOCK_HZ + 10e-9, rel=1e-6)
    assert lines[3].split()[1:] == ["1s"] * 30


def test_refuses_unstable_amplitude(tmp_path):
    out = tmp_path / "loud.txt"
    assert mod.main(["--tone", "1.0", "20000", "--cycles", "400", "--out", str(out)]) == 2
    assert not out.exists()


@pytest.mark.parametrize("cycles", [1000, 6144])
def test_refuses_unstable_tone_whatever_the_record(cycles):
    # 0.79 dBFS is 0.931 of full scale; over 1,000 clocks the sampled peak of a 1 kHz tone is lower
    with pytest.raises(mod.StreamError):
        mod.tone(0.79, 1e3, cycles)
    assert np.max(np.abs(mod.tone(0.7, 1e3, cycles))) <= mod.STABLE_AMPLITUDE


def test_levels_stream(tmp_path):
    out = tmp_path / "levels.txt"
    assert mod.main(["--levels", "15", "3", "16", "1", "--cycles", "6", "--out", str(out)]) == 0
    counts = [line.split()[1:].count("1s") for line in out.read_text().splitlines()]
    assert counts == [15, 15, 15, 16, 16, 16]
    with pytest.raises(SystemExit):
        mod.main(["--levels", "15", "3", "16", "--cycles", "6", "--out", str(out)])
    assert mod.main(["--levels", "15", "8", "16", "1", "--cycles", "6", "--out", str(out)]) == 2
    assert mod.main(["--levels", "15", "0", "16", "1", "--cycles", "6", "--out", str(out)]) == 2


def test_refuses_missing_folder(tmp_path):
    out = tmp_path / "absent" / "tone.txt"
    assert mod.main(["--tone", "0", "1000", "--cycles", "10", "--out", str(out)]) == 2
    assert not out.exists()


@pytest.mark.parametrize("argv", [
    ["--tone", "zero", "1000", "--cycles", "10"],
    ["--code", "15", "--cycles", "-3"],
    ["--code", "15", "--step", "0", "30", "2", "--cycles", "10"],
])
def test_refuses_garbled_arguments(tmp_path, argv):
    out = tmp_path / "bad.txt"
    with pytest.raises(SystemExit) as stop:
        mod.main(argv + ["--out", str(out)])
    assert stop.value.code != 0
    assert not out.exists()


def test_refuses_code_out_of_range(tmp_path):
    out = tmp_path / "code.txt"
    assert mod.main(["--code", "31", "--cycles", "10", "--out", str(out)]) == 2
    assert not out.exists()
