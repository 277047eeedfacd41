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


ENABLE = 0.5e-6
RELEASE = 3e-6
STEP = 10e-6


def chain_waves(offset=2e-3, decay=0.5e-6, pop=None, release=True, step_sign=1.0, vcm=1.5):
    """Waves of a chain that wakes at EN, releases at RELEASE and steps one code at STEP."""
    time = np.arange(0, 13e-6, PERIOD / 64)
    awake = time > ENABLE
    output = np.where(awake, offset * (1 - np.exp(-(time - ENABLE) / decay)), 0.0)
    step = measure.CODE_STEP_V * step_sign
    if release:
        output = output + np.where(time > STEP, step * (1 - np.exp(-(time - STEP) / 0.5e-6)), 0.0)
    if pop is not None:
        output = output + np.where((time > pop[0]) & (time < pop[0] + pop[1]), pop[2], 0.0)
    common = np.where(awake, vcm * (1 - np.exp(-(time - ENABLE) / 0.05e-6)), 0.0)
    p3 = square(time, 0.55 * PERIOD, 0.4 * PERIOD) * (time > RELEASE) if release else 0 * time
    code_index = np.floor((time - STEP) / PERIOD - 1.5)
    held = offset + np.where(code_index >= 0, step, 0.0) if release else 0 * time
    ready = np.where(time > RELEASE, 1.2, 0.0)
    return time, output, common, held, p3, ready


def wake(waves, **options):
    time, output, common, held, p3, ready = waves
    return measure.wake_figures(time, output, ENABLE, STEP, common=common, held=held, p3=p3,
                                ready=ready, threshold=1.65, ready_threshold=0.6, **options)


def test_wake_time_and_excursion():
    figures = wake(chain_waves(offset=4e-3, decay=1e-6))
    # 4 mV settles to within 1 mV after 1 us * ln(4), plus half the four-period average
    assert figures["wake_us"] == pytest.approx(1e-6 * math.log(4) * 1e6 + 2 * PERIOD * 1e6, abs=0.05)
    assert figures["excursion_mv"] == pytest.approx(4.0, rel=0.01)
    later = wake(chain_waves(offset=-8e-3, decay=1e-6))
    assert later["wake_us"] > figures["wake_us"]
    assert later["excursion_mv"] == pytest.approx(8.0, rel=0.01)


def test_wake_excursion_sees_a_short_pop():
    figures = wake(chain_waves(offset=0.0, pop=(3e-6, 0.1e-6, -0.020)))
    # a 100 ns pulse is 3.1 mV in the four-period average, and 20 mV as it stands
    assert figures["excursion_mv"] == pytest.approx(20.0, rel=0.01)
    # the average stays above 1 mV until less than 1/20 of the pulse is in its window
    assert figures["wake_us"] == pytest.approx(3.1 + 0.95 * 4 * PERIOD * 1e6 - 0.5, abs=0.05)


def test_wake_common_mode_counts():
    time, output, common, held, p3, ready = chain_waves(offset=0.0)
    slow = common - 0.004 * np.exp(-(time - ENABLE) / 1e-6) * (time > ENABLE)
    figures = wake((time, output, slow, held, p3, ready))
    assert figures["wake_us"] == pytest.approx(1e-6 * math.log(4) * 1e6 + 2 * PERIOD * 1e6, abs=0.05)


def test_wake_fails_on_a_dead_chain():
    time = np.arange(0, 13e-6, PERIOD / 64)
    flat = np.zeros_like(time)
    ready = np.where(time > RELEASE, 1.2, 0.0)
    with pytest.raises(measure.MeasureError):
        wake((time, flat, flat, flat, flat, ready))


def test_wake_fails_on_a_chain_that_never_releases():
    time, output, common, held, p3, ready = chain_waves(release=False)
    with pytest.raises(measure.MeasureError, match="P3"):
        wake((time, output, common, held, p3, ready))
    # the same with a P3 that pulses but a hold that never moves
    time, output, common, held, p3, ready = chain_waves()
    with pytest.raises(measure.MeasureError, match="held node"):
        wake((time, output, common, 0 * held, p3, ready))


def test_wake_fails_on_a_wrong_step():
    with pytest.raises(measure.MeasureError):
        wake(chain_waves(step_sign=-1.0))
    with pytest.raises(measure.MeasureError):
        wake(chain_waves(step_sign=2.0))
    assert wake(chain_waves(step_sign=1.04))["wake_us"] < 1


def test_wake_fails_off_common_mode_or_without_ready():
    with pytest.raises(measure.MeasureError, match="common mode"):
        wake(chain_waves(vcm=1.44))
    assert wake(chain_waves(vcm=1.46))["wake_us"] < 1
    time, output, common, held, p3, ready = chain_waves()
    with pytest.raises(measure.MeasureError, match="READY"):
        wake((time, output, common, held, p3, 0 * ready))


def test_settle_takes_the_final_hold_in_the_same_chop_phase():
    time = np.linspace(0, 12 * PERIOD, 24001)
    p3 = square(time, 0.5 * PERIOD, 0.4 * PERIOD)
    chop = np.where(np.floor(time / PERIOD) % 2 == 0, 0.002, -0.002)
    hold = np.where(time < 2.95 * PERIOD, -1.0, 1.667) + chop
    figures = measure.settle_figures(time, hold, p3, 1.65, step_time=2.5 * PERIOD)
    assert figures["settle_error_pct"] == pytest.approx(0.0, abs=1e-9)
    cut = measure.settle_figures(time, hold, p3, 1.65, step_time=2.5 * PERIOD, end_time=8.2 * PERIOD)
    assert cut["settle_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_droop_reads_each_hold():
    time = np.linspace(0, 8 * PERIOD, 16001)
    p3 = square(time, 0.5 * PERIOD, 0.4 * PERIOD)
    phase = (time - 0.9 * PERIOD) % PERIOD
    hold = 1.0 - 0.003 * np.clip(phase / (0.6 * PERIOD), 0, 1) * (time > 4 * PERIOD)
    assert measure.droop_mv(time, hold, p3, 1.65, 3 * PERIOD) == pytest.approx(3.0, rel=0.02)
    assert measure.droop_mv(time, -hold, p3, 1.65, 3 * PERIOD) == pytest.approx(3.0, rel=0.02)
    assert measure.droop_mv(time, hold, p3, 1.65, 0) == pytest.approx(3.0, rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.droop_mv(time, hold, p3, 1.65, 9 * PERIOD)


def test_droop_ends_where_p3_starts_to_rise():
    time = np.linspace(0, 8 * PERIOD, 32001)
    phase = (time % PERIOD) / PERIOD
    # P3 ramps from 0.48 to 0.52 of the period and falls at 0.9
    p3 = 3.3 * np.clip((phase - 0.48) / 0.04, 0, 1) * (phase < 0.9)
    track = (phase > 0.485) & (phase < 0.9)
    hold = np.where(track, 1.0, 1.0 - 0.010 * ((phase > 0.4) & (phase <= 0.485)))
    hold = np.where(track & (phase < 0.49), 0.98, hold)
    assert measure.droop_mv(time, hold, p3, 1.65, PERIOD) == pytest.approx(10.0, rel=1e-3)


def test_startup_takes_the_slowest_signal():
    time = np.arange(0, 12e-6, PERIOD / 32)
    fast = 1.5 - 0.004 * np.exp(-time / 0.8e-6)
    slow = 1.5 + 0.004 * np.exp(-time / 1.2e-6)
    one = measure.startup_us(time, [fast], 0.0)
    both = measure.startup_us(time, [slow, fast], 0.0)
    assert one == pytest.approx(0.8 * math.log(4) + 2 * PERIOD * 1e6, abs=0.05)
    assert both == pytest.approx(1.2 * math.log(4) + 2 * PERIOD * 1e6, abs=0.05)
    assert measure.startup_us(time, [fast, slow], 0.0) == both
    with pytest.raises(measure.MeasureError):
        measure.startup_us(time, [1.5 + 3e3 * time], 0.0)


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
    assert "p2 p2b p2 p2b ch chb ib_ota" in committed
