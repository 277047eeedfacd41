import math

import numpy as np
import pytest

import measure

PERIOD = measure.PERIOD


def test_sine_fit_known_answer_and_sign():
    time = np.linspace(0, 30e-6, 3000)
    value = 0.7 + 1.25 * np.sin(2 * np.pi * 20e3 * time)
    fit = measure.sine_fit(time, value, 20e3)
    assert fit["amplitude"] == pytest.approx(1.25, rel=1e-6)
    assert fit["offset"] == pytest.approx(0.7, abs=1e-6)
    assert fit["phase"] == pytest.approx(0.0, abs=1e-6)
    inverted = measure.sine_fit(time, -value, 20e3)
    assert abs(inverted["phase"]) == pytest.approx(math.pi, abs=1e-6)


def test_tone_figures_amplitude_and_residual():
    time = np.linspace(0, 30e-6, 5000)
    clean = 1.4 * np.sin(2 * np.pi * 20e3 * time + 0.3)
    ripple = 0.014 * np.sin(2 * np.pi * 3e6 * time)
    figures = measure.tone_figures(time, clean + ripple, 20e3, 0.0)
    assert figures["amplitude_vpp"] == pytest.approx(2.8, rel=1e-3)
    assert figures["fit_error_db"] == pytest.approx(-40.0, abs=0.3)


def test_tone_figures_need_samples():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.tone_figures(time, np.sin(time), 20e3, 2e-6)


def square(time, start, width):
    return np.where(((time - start) % PERIOD) < width, 3.3, 0.0)


def test_settle_reads_first_and_last_hold():
    time = np.linspace(0, 10 * PERIOD, 20001)
    p3 = square(time, 0.5 * PERIOD, 0.4 * PERIOD)
    hold = np.where(time < 4.95 * PERIOD, -1.0, 1.6670)
    hold = np.where((time > 4.95 * PERIOD) & (time < 5.95 * PERIOD), 1.6687, hold)
    figures = measure.settle_figures(time, hold, p3, 1.65, step_time=4.5 * PERIOD)
    assert figures["settle_error_pct"] == pytest.approx(100 * 0.0017 / 1.667, rel=1e-3)


def test_settle_needs_two_holds():
    time = np.linspace(0, 3 * PERIOD, 3001)
    p3 = square(time, 0.5 * PERIOD, 0.4 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.settle_figures(time, np.ones_like(time), p3, 1.65, step_time=2.5 * PERIOD)


def test_glitch_window_is_p2_rise_to_p3_rise():
    time = np.linspace(0, 6 * PERIOD, 60001)
    p2 = square(time, 0.25 * PERIOD, 0.7 * PERIOD)
    p3 = square(time, 0.55 * PERIOD, 0.35 * PERIOD)
    output = np.full_like(time, 1.0)
    inside = ((time - 0.3 * PERIOD) % PERIOD) < 0.1 * PERIOD
    output = np.where(inside & (time > PERIOD), 0.96, output)
    outside = ((time - 0.95 * PERIOD) % PERIOD) < 0.02 * PERIOD
    output = np.where(outside, 0.5, output)
    assert measure.glitch_mv(time, output, p2, p3, 1.65, 0.0) == pytest.approx(40.0, rel=1e-3)
    assert measure.glitch_mv(time, -output, p2, p3, 1.65, 0.0) == pytest.approx(40.0, rel=1e-3)


def test_glitch_needs_edges():
    time = np.linspace(0, 2 * PERIOD, 1000)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.glitch_mv(time, flat, flat, flat, 1.65, 0.0)


def test_wake_time_and_excursion():
    time = np.linspace(0, 24e-6, 24001)
    output = np.where(time < 0.5e-6, 0.0, 0.004 * np.exp(-(time - 0.5e-6) / 2e-6))
    figures = measure.wake_figures(time, output, 0.5e-6)
    # 4 mV decays to 1 mV after 2 us * ln(4), plus half the four-period average
    assert figures["wake_us"] == pytest.approx(2e-6 * math.log(4) * 1e6 + 2 * PERIOD * 1e6, abs=0.05)
    assert figures["excursion_mv"] == pytest.approx(4.0, rel=0.01)
    later = measure.wake_figures(time, -output * 2, 0.5e-6)
    assert later["wake_us"] > figures["wake_us"]
    assert later["excursion_mv"] == pytest.approx(8.0, rel=0.01)


def test_wake_excursion_sees_a_short_pop():
    time = np.linspace(0, 24e-6, 240001)
    pop = (time > 3e-6) & (time < 3.1e-6)
    output = np.where(pop, -0.020, 0.0)
    figures = measure.wake_figures(time, output, 0.5e-6)
    # a 100 ns pulse is 3.1 mV in the four-period average, and 20 mV as it stands
    assert figures["excursion_mv"] == pytest.approx(20.0, rel=0.01)
    # the average stays above 1 mV until less than 1/20 of the pulse is in its window
    assert figures["wake_us"] == pytest.approx(3.1 + 0.95 * 4 * PERIOD * 1e6 - 0.5, abs=0.05)


def test_read_waves_refuses_garbled(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(outp) v(outn)\n0 1 2\n1e-9 1 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(path)
    path.write_text("time v(outp)\n0 1\n1e-9 x\n2e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(path)
    with pytest.raises(measure.MeasureError):
        measure.read_waves(tmp_path / "absent.txt")


def test_main_fails_on_missing_wave(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(outp)\n0 1\n1e-9 1\n2e-9 1\n")
    assert measure.main(["tone", "--waves", str(path)]) == 2


def test_aligned_deck_is_current():
    import make_aligned
    from pathlib import Path
    committed = (Path(make_aligned.ROOT) / "benches/glitch_aligned.sp").read_text()
    assert committed == make_aligned.deck()
    assert "p2 p2b p2 p2b ib_ota" in committed
