import dataclasses
import io
import math

import numpy as np
import pytest

from sieve import biquad, measure, model, noise_model

RATE = 256e3


def wave(count, *tones):
    """Sum of cosines (frequency, peak amplitude, phase) sampled at RATE."""
    n = np.arange(count)
    return sum(amplitude * np.cos(2 * np.pi * frequency * n / RATE + phase) for frequency, amplitude, phase in tones)


def swinging(top_db=70.0, fall_db=20.0, at_v=1.2, span_v=1.6):
    """An OTA curve whose gain falls from top_db at zero swing by fall_db at at_v, quadratically in dB."""
    output_v = np.linspace(-span_v, span_v, 321)
    return model.gain_curve(output_v, 10 ** ((top_db - fall_db * (output_v / at_v) ** 2) / 20))


def with_otas(params, curve):
    return dataclasses.replace(params, ota1_output_v=curve[0], ota1_input_v=curve[1],
                               ota2_output_v=curve[0], ota2_input_v=curve[1])


def with_phase(params, name, slew, tau, time=1.8e-6):
    return dataclasses.replace(params, **{f"{name}_slew_v_per_s": slew, f"{name}_tau_s": tau, f"{name}_time_s": time})


def complex_gain(params, frequency, least=2048):
    found = model.run(params, [(frequency, 0.05, 0.3)], model.record_samples(frequency, RATE, least))
    return measure.tone(found.output, RATE, frequency) / measure.tone(found.source, RATE, frequency)


# measurement on synthetic records

def test_thd_of_known_harmonics():
    samples = wave(4096, (1e3, 0.5, 0.2), (2e3, 0.5e-3, 1.0), (3e3, -1e-3, 2.0), (11e3, 0.05, 0.0), (0.0, 0.1, 0.0),
                   (1.5e3, 0.02, 0.0))
    expected = 20 * math.log10(math.hypot(0.5e-3, 1e-3) / 0.5)
    assert model.thd_db(samples, 1e3) == pytest.approx(expected, abs=1e-9)
    # twice the harmonics is 6 dB more
    doubled = samples + wave(4096, (2e3, 0.5e-3, 1.0), (3e3, -1e-3, 2.0))
    assert model.thd_db(doubled, 1e3) == pytest.approx(expected + 20 * math.log10(2), abs=1e-9)


def test_thd_counts_the_tenth_harmonic_and_not_the_eleventh():
    tenth = wave(4096, (1e3, 1.0, 0.0), (10e3, 1e-3, 0.0))
    eleventh = wave(4096, (1e3, 1.0, 0.0), (10e3, 1e-3, 0.0), (11e3, 1.0, 0.0))
    assert model.thd_db(tenth, 1e3) == pytest.approx(-60.0, abs=1e-9)
    assert model.thd_db(eleventh, 1e3) == pytest.approx(-60.0, abs=1e-9)


def test_thd_finds_harmonics_folded_by_the_sampling():
    # the fifth harmonic of 30 kHz lies at 150 kHz and is sampled at 256 - 150 = 106 kHz
    samples = wave(1024, (30e3, 1.0, 0.0), (106e3, 0.01, 0.5))
    assert model.thd_db(samples, 30e3) == pytest.approx(-40.0, abs=1e-9)


def test_thd_refuses_harmonics_on_dc_and_records_of_broken_cycles():
    with pytest.raises(measure.MeasureError):
        model.thd_db(wave(1024, (64e3, 1.0, 0.0)), 64e3)
    with pytest.raises(measure.MeasureError):
        model.thd_db(wave(1000, (1e3, 1.0, 0.0), (2e3, 0.01, 0.0)), 1e3)
    with pytest.raises(measure.MeasureError):
        model.thd_db(np.zeros(4096), 1e3)
    with pytest.raises(measure.MeasureError):
        model.thd_db([math.nan] * 4096, 1e3)


def test_snr_of_known_noise_tones():
    count = 16384  # 15.625 Hz bins
    # in band and counted: 500 Hz and 3.5 kHz; left out: DC, 15.6 Hz below the band, the 2 kHz harmonic, 6 kHz
    samples = wave(count, (1e3, 0.5, 0.0), (500.0, 1e-3, 0.3), (3.5e3, 2e-3, 1.1), (0.0, 0.3, 0.0),
                   (RATE / count, 0.1, 0.0), (2e3, 0.05, 0.0), (6e3, 0.1, 0.0))
    expected = 10 * math.log10(0.5**2 / (1e-3**2 + 2e-3**2))
    assert model.snr_db(samples, 1e3) == pytest.approx(expected, abs=1e-9)
    louder = samples + wave(count, (3.5e3, 2e-3, 1.1))
    assert model.snr_db(louder, 1e3) == pytest.approx(10 * math.log10(0.5**2 / (1e-3**2 + 4e-3**2)), abs=1e-9)
    # the same bins as an rms beside the signal's peak
    signal, noise = model.band_noise(samples, 1e3)
    assert signal == pytest.approx(0.5, rel=1e-9)
    assert noise == pytest.approx(math.sqrt((1e-3**2 + 2e-3**2) / 2), rel=1e-9)


def test_snr_of_white_noise():
    count, deviation = 16384, 1e-3
    generator = np.random.default_rng(7)
    samples = wave(count, (1e3, 0.5, 0.0)) + deviation * generator.standard_normal(count)
    frequencies = np.arange(count // 2 + 1) * RATE / count
    counted = np.sum((frequencies >= 20) & (frequencies <= 4e3)) - 4  # less the signal and harmonics 2, 3 and 4
    # one bin of white noise of variance v holds v / (count / 2) of the one-sided power
    expected = 10 * math.log10(0.5**2 / 2 / (deviation**2 * counted / (count / 2)))
    assert model.snr_db(samples, 1e3) == pytest.approx(expected, abs=0.5)


def test_snr_refuses_an_empty_record_broken_cycles_or_an_empty_band():
    with pytest.raises(measure.MeasureError):
        model.snr_db(np.zeros(4096), 1e3)
    with pytest.raises(measure.MeasureError):
        model.snr_db(wave(4000, (1e3, 0.5, 0.0)), 1e3)
    with pytest.raises(measure.MeasureError):
        model.snr_db(wave(4096, (1e3, 0.5, 0.0), (500.0, 1e-3, 0.0)), 1e3, band=(5.0, 60.0))


def test_gain_against_the_source_tone():
    source = wave(2048, (2e3, 0.05, 0.0))
    assert model.gain_db(wave(2048, (2e3, 0.025, 1.0)), source, 2e3) == pytest.approx(-6.0206, abs=1e-4)
    assert model.gain_db(wave(2048, (2e3, 0.1, -1.0)), source, 2e3) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        model.gain_db(source[:1024], source, 2e3)
    with pytest.raises(measure.MeasureError):
        model.gain_db(source[:2000], source[:2000], 2e3)


def test_floor_is_the_largest_other_bin_in_either_order():
    first = wave(4096, (1e3, 0.5, 0.0), (500.0, 5e-4, 0.0), (5.5e3, 5e-5, 0.0), (2e3, 0.1, 0.0))
    second = wave(4096, (1e3, 0.5, 0.0), (500.0, 5e-5, 0.0), (5.5e3, 5e-4, 0.0), (2e3, 0.1, 0.0))
    assert model.floor_db(first, 1e3) == pytest.approx(-60.0, abs=1e-9)
    assert model.floor_db(second, 1e3) == pytest.approx(-60.0, abs=1e-9)


def test_record_samples_hold_whole_cycles():
    assert model.record_samples(3900.0, RATE, 2048) == 2560
    assert model.record_samples(1e3, RATE, 4096) == 4096
    assert model.record_samples(1e3, RATE, 4000) == 4096
    with pytest.raises(model.ModelError):
        model.record_samples(0.0, RATE, 1024)


# settling

def test_a_small_step_settles_exponentially():
    # below slew rate times time constant (1e7 * 20e-9 = 0.2 V), in both signs
    assert model.settling_error(0.1, 1e7, 20e-9, 100e-9) == pytest.approx(0.1 * math.exp(-5))
    assert model.settling_error(-0.1, 1e7, 20e-9, 100e-9) == pytest.approx(-0.1 * math.exp(-5))


def test_a_large_step_slews_first():
    # 0.5 V slews 0.3 V in 30 ns, then settles from 0.2 V for 70 ns
    assert model.settling_error(0.5, 1e7, 20e-9, 100e-9) == pytest.approx(0.2 * math.exp(-3.5))
    assert model.settling_error(-0.5, 1e7, 20e-9, 100e-9) == pytest.approx(-0.2 * math.exp(-3.5))
    # still slewing when the phase ends: 1.5 V less 1 V slewed
    assert model.settling_error(1.5, 1e7, 20e-9, 100e-9) == pytest.approx(0.5)
    assert model.settling_error(-1.5, 1e7, 20e-9, 100e-9) == pytest.approx(-0.5)


def test_the_kick_of_a_transfer_by_hand():
    # CI 10 pF, Cs 2 pF (g = 1.2), 5 pF of load with 1 pF of it switched on at 0 V; before the phase the output
    # is 0.4 V with the summing node at 0, and Cs brings 0.1 V of step (rest = 0.5 V). Charge on the output node:
    # 10 (x - s) + 5 x = 10 * 0.4 + 4 * 0.4 = 5.6 pC, with s = (x - 0.5) / 1.2, so x = 1.4333 / 6.6667 = 0.215 V.
    assert model.kicked_start(0.4, 0.4, 0.5, 1.2, 0.5, 0.1) == pytest.approx(0.215, rel=1e-12)
    # the step the OTA must then settle, from there to 0.5 V on infinite gain, is 0.285 V, not 0.1 V
    assert 0.5 - model.kicked_start(0.4, 0.4, 0.5, 1.2, 0.5, 0.1) == pytest.approx(0.285, rel=1e-12)


def test_the_kick_of_a_hold_by_hand():
    # no charge moves on the summing node (g = 1, rest = m), so the output shares with the switched load alone:
    # 0.3 V on 1.5 CI kept, 0.5 CI switched on at 0 V
    assert model.kicked_start(0.3, 0.3, 0.3, 1.0, 2.0, 0.5) == pytest.approx(0.225, rel=1e-12)
    # nothing switched and no charge: the output stays where it was
    assert model.kicked_start(0.3, 0.3, 0.3, 1.0, 2.0, 0.0) == pytest.approx(0.3, rel=1e-12)
    assert model.kicked_start(0.3, 0.3, 0.3, 1.2, 2.0, 0.0) == pytest.approx(0.3, rel=1e-12)


def test_settling_is_continuous_at_both_knees():
    below, above = model.settling_error(0.2 - 1e-12, 1e7, 20e-9, 100e-9), model.settling_error(0.2 + 1e-12, 1e7, 20e-9, 100e-9)
    assert below == pytest.approx(above, rel=1e-9)
    # the slewing just fills the phase: step = 0.2 V + 1e7 * 100 ns
    below, above = model.settling_error(1.2 - 1e-12, 1e7, 20e-9, 100e-9), model.settling_error(1.2 + 1e-12, 1e7, 20e-9, 100e-9)
    assert below == pytest.approx(0.2, rel=1e-9) and above == pytest.approx(0.2, rel=1e-9)
    assert model.settling_error(0.0, 1e7, 20e-9, 100e-9) == 0.0


# the difference equations

def test_ideal_model_is_the_biquad():
    params = model.ideal()
    assert model.gain_case(params, 2e3) == pytest.approx(-0.263, abs=0.002)
    for frequency in (500.0, 2e3, 6e3):
        expected = biquad.transfers(biquad.design(), [frequency])["u"][0]
        assert complex_gain(params, frequency) == pytest.approx(expected, rel=1e-6)


def test_ideal_model_corner_from_its_own_gains():
    frequencies = [3900.0, 4000.0, 4100.0]
    gains = [model.gain_case(model.ideal(), frequency) for frequency in frequencies]
    assert measure.corner_hz(frequencies, gains) == pytest.approx(4003.0, abs=2.0)


def test_linear_finite_gain_lowers_the_gain_as_the_closed_form_says():
    gain = 100.0
    params = with_otas(model.ideal(), model.gain_curve([-2.0, 2.0], gain))
    r = biquad.design().ratios
    for frequency in (250.0, 2e3):
        z = np.exp(2j * np.pi * frequency / RATE)
        first = (1 + (1 + r["k1"]) / gain) - (1 + 1 / gain) / z
        second = z * (1 + (1 + r["k2"]) / gain) - (1 + 1 / gain) + r["d"]
        expected = r["c"] * r["a"] / (first * second + r["b"] * r["c"])
        assert complex_gain(params, frequency) == pytest.approx(expected, rel=1e-6)
    # about -8.69 (k1 d / b c) / gain = -2 * 8.69 / gain dB at low frequency: lower, not higher
    ideal = model.gain_case(model.ideal(), 250.0)
    assert model.gain_case(params, 250.0) - ideal == pytest.approx(-2 * 8.686 / gain, rel=0.05)


def test_gain_falling_with_swing_compresses_and_distorts():
    params = with_otas(model.ideal(), swinging())
    small = model.gain_case(params, 2e3, amplitude_v=0.05)
    large = model.gain_case(params, 2e3, amplitude_v=0.6)
    assert large < small < model.gain_case(model.ideal(), 2e3)
    steep = model.thd_case(params)["thd_db"]
    gentle = model.thd_case(with_otas(model.ideal(), swinging(fall_db=10.0)))["thd_db"]
    assert -100 < gentle < steep < -60
    # a curve that is odd in the output makes odd harmonics: the third outweighs the second
    found = model.run(params, [model.THD_TONE], 4096)
    third = abs(measure.tone(found.output, RATE, 3e3))
    assert third > 100 * abs(measure.tone(found.output, RATE, 2e3))


def test_ideal_thd_is_rounding_and_the_record_is_clean():
    figures = model.thd_case(model.ideal())
    assert figures["thd_db"] < -250
    assert figures["floor_db"] < -250
    assert figures["gain_1k_db"] == pytest.approx(20 * math.log10(abs(biquad.transfers(biquad.design(), [1e3])["u"][0])), abs=1e-6)


def test_settling_in_periods_are_an_argument():
    params = with_otas(model.ideal(), swinging())
    assert model.thd_case(params)["floor_db"] < -150
    assert model.thd_case(params, settle_periods=0)["floor_db"] > -100


def settled_biquad(frequency, r1, r2, rh, lost1, lost2, loads):
    """Gain of the biquad whose phases leave shares r1, r2, rh of their steps, with infinite OTA gain.

    Integrator1 keeps its charge packet p less lost1 of its step and Cc samples its static end less r1 of the
    step; integrator2 the same with r2 and lost2; its hold then leaves rh of its step. The derivation in model's
    comment has lost1 = r1 k1 / (1 + k1) and lost2 = r2 k2 / (1 + k2). Each step runs from the kicked start to the
    static end, with loads {phase: (load, switched)} over the feedback capacitor. With a settled hold and infinite
    gain s = 0 before every phase, so the kicked start (m + l_kept x0 - rest / g) / (1 - 1/g + l) makes steps of
    (p (1 + l) + l_switched m1) / D1 for integrator1, (q (1 + l) + l m2 - l_kept y) / D2 for integrator2 and
    m2 - (l_kept / l) x2 for its hold, with D = 1 - 1/g + l.
    """
    r = biquad.design().ratios
    a, b, c, d, k1, k2 = (r[name] for name in ("a", "b", "c", "d", "k1", "k2"))
    (l1, n1), (l2, n2), (lh, nh) = (loads[name] for name in model.PHASES)
    d1, d2 = k1 / (1 + k1) + l1, k2 / (1 + k2) + l2
    z = np.exp(2j * np.pi * frequency / RATE)
    # unknowns m1 x1 p m2 x2 y q step2 step1 step_hold, as z-transforms, driven by u = 1
    rows = [
        ([(0, 1 - 1 / z), (2, -1), (8, lost1)], 0),  # m1[n] = m1[n-1] + p[n] - lost1 step1[n]
        ([(1, 1), (0, -1 / z), (2, -1), (8, r1)], 0),  # x1[n] = m1[n-1] + p[n] - r1 step1[n]
        ([(2, 1), (4, b)], a),  # p[n] = a u[n] - b x2[n]
        ([(6, 1), (1, -c / z), (5, d / z)], 0),  # q[n] = c x1[n-1] - d y[n-1]
        ([(7, d2), (6, -(1 + l2)), (3, -l2 / z), (5, (l2 - n2) / z)], 0),  # step2[n]
        ([(3, 1 - 1 / z), (6, -1), (7, lost2)], 0),  # m2[n] = m2[n-1] + q[n] - lost2 step2[n]
        ([(4, 1), (3, -1 / z), (6, -1), (7, r2)], 0),  # x2[n] = m2[n-1] + q[n] - r2 step2[n]
        ([(5, 1), (3, -1), (9, rh)], 0),  # y[n] = m2[n] - rh step_hold[n]
        ([(8, d1), (2, -(1 + l1)), (0, -n1 / z)], 0),  # step1[n]
        ([(9, 1), (3, -1), (4, (lh - nh) / lh)], 0),  # step_hold[n] = m2[n] - (l_kept / l) x2[n]
    ]
    matrix, drive = np.zeros((10, 10), dtype=complex), np.zeros(10, dtype=complex)
    for index, (terms, right) in enumerate(rows):
        for column, value in terms:
            matrix[index, column] += value
        drive[index] = right
    return np.linalg.solve(matrix, drive)[5]


def test_linear_settling_errors_go_where_the_derivation_says():
    """Infinite gain and exponential settling only, so each phase leaves a fixed share of its step."""
    time = 1.8e-6
    r1, r2, rh = 0.1, 0.05, 0.2
    params = model.ideal()
    for name, share in (("transfer1", r1), ("transfer2", r2), ("hold2", rh)):
        params = with_phase(params, name, 1e15, time / math.log(1 / share), time)
    design = biquad.design()
    r = design.ratios
    lost1, lost2 = r1 * r["k1"] / (1 + r["k1"]), r2 * r["k2"] / (1 + r["k2"])
    feedback = {"transfer1": design.ci1, "transfer2": design.ci2, "hold2": design.ci2}
    loads = {name: (getattr(params, f"{name}_load_f") / feedback[name],
                    getattr(params, f"{name}_switched_f") / feedback[name]) for name in model.PHASES}
    unkicked = {name: (1e9, 0.0) for name in model.PHASES}
    for frequency in (500.0, 3e3):
        found = complex_gain(params, frequency)
        assert found == pytest.approx(settled_biquad(frequency, r1, r2, rh, lost1, lost2, loads), rel=1e-6)
        # neither the ideal biquad, nor one where the whole error or none of it is lost, nor one without the kick
        for other in (settled_biquad(frequency, 0, 0, 0, 0, 0, loads),
                      settled_biquad(frequency, r1, r2, rh, r1, r2, loads),
                      settled_biquad(frequency, r1, r2, rh, 0, 0, loads),
                      settled_biquad(frequency, r1, r2, rh, lost1, lost2, unkicked)):
            assert abs(found / other - 1) > 1e-4


def test_slewing_distorts_and_slower_slewing_more():
    tau = 0.2e-6
    settled = model.thd_case(with_phase(model.ideal(), "transfer1", 1e15, tau))["thd_db"]
    slow = model.thd_case(with_phase(model.ideal(), "transfer1", 0.08e6, tau))["thd_db"]
    slower = model.thd_case(with_phase(model.ideal(), "transfer1", 0.04e6, tau))["thd_db"]
    assert settled < -200
    assert settled < slow < slower < -60


def test_mismatch_draw_is_seeded_and_the_channel_sees_the_mean_of_the_sides():
    params = model.ideal(cin_sigma=0.01, mismatch_seed=3)
    draw = model.draw_mismatch(params)
    assert draw == model.draw_mismatch(params)
    assert draw != model.draw_mismatch(dataclasses.replace(params, mismatch_seed=4))
    assert draw["cin_p"] != draw["cin_n"] and abs(draw["cin_p"]) > 1e-4 and abs(draw["cin_n"]) > 1e-4
    assert all(value == 0 for name, value in draw.items() if not name.startswith("cin_"))
    found = model.run(params, [(500.0, 0.05, 0.0)], 2048)
    assert found.draw == draw
    assert found.capacitors.cin == pytest.approx(3e-12 * (1 + (draw["cin_p"] + draw["cin_n"]) / 2), rel=1e-12)
    expected = biquad.transfers(found.capacitors, [500.0])["u"][0]
    assert complex_gain(params, 500.0) == pytest.approx(expected, rel=1e-6)
    # the passband gain is a / b = Cin / Cfb
    assert abs(expected) == pytest.approx(1 + (draw["cin_p"] + draw["cin_n"]) / 2, rel=2e-3)
    text = io.StringIO()
    model.print_draw(draw, file=text)
    assert f"cin_p_error = {draw['cin_p']:.6g}" in text.getvalue().split("\n")


# noise

def predicted_snr(params, density):
    capacitors = biquad.design()
    spectra = {name: (lambda f, v=4 * noise_model.kt_over_c(getattr(capacitors, capacitor), params.temp_c):
                      noise_model.white(v, f))
               for name, capacitor in (("eu", "cin"), ("ef", "cfb"), ("ec", "cc"), ("ed", "cd"))}
    spectra["u"] = lambda f: np.full(np.shape(f), density)
    total = sum(noise_model.output_variance(capacitors, spectra).values())
    signal = 0.5 * abs(biquad.transfers(capacitors, [1e3])["u"][0])
    return 10 * math.log10(signal**2 / 2 / total)


def test_kt_over_c_noise_at_the_output():
    params = model.ideal(temp_c=125.0)
    # 256 cycles leave some 1000 noise bins in the band, so the estimate scatters by about 0.14 dB
    assert model.snr_case(params, cycles=256)["snr_db"] == pytest.approx(predicted_snr(params, 0.0), abs=0.5)


def test_prefilter_noise_at_the_output():
    density = 1e-12
    params = model.ideal(prefilter_noise_hz=np.array([0.0, RATE / 2]), prefilter_noise_v2_per_hz=np.full(2, density))
    found = model.snr_case(params, cycles=256)["snr_db"]
    assert found == pytest.approx(predicted_snr(params, density), abs=0.5)
    assert found < predicted_snr(params, 0.0) - 6


def test_noise_is_seeded_and_switched():
    params = model.ideal(noise=True)
    first = model.run(params, [model.THD_TONE], 1024, 64).output
    assert np.array_equal(first, model.run(params, [model.THD_TONE], 1024, 64).output)
    assert not np.array_equal(first, model.run(dataclasses.replace(params, noise_seed=9), [model.THD_TONE], 1024, 64).output)
    quiet = model.run(dataclasses.replace(params, noise=False), [model.THD_TONE], 1024, 64).output
    assert 1e-6 < np.std(first - quiet) < 1e-3


@pytest.mark.parametrize("source", ["s1", "s2", "h2"])
def test_ota_noise_enters_where_the_biquad_says(source):
    """Flat noise at one summing node, near 0 K so that kT/C is out, against biquad.transfers' gain from there."""
    density = 1e-12
    name = {"s1": "transfer1_noise_v2_per_hz", "s2": "transfer2_noise_v2_per_hz", "h2": "hold2_noise_v2_per_hz"}
    params = model.ideal(temp_c=-273.14, **{name[source]: np.full(2, density)})
    found = model.snr_case(params, cycles=256)["noise_v"]
    expected = math.sqrt(noise_model.output_variance(biquad.design(),
                                                     {source: lambda f: np.full(np.shape(f), density)})[source])
    assert found == pytest.approx(expected, rel=0.05)
    # and not as from another of them, 1.4 dB or more away
    for other in set(name) - {source}:
        wrong = math.sqrt(noise_model.output_variance(biquad.design(),
                                                      {other: lambda f: np.full(np.shape(f), density)})[other])
        assert abs(found / wrong - 1) > 0.1


def test_ota_noise_is_off_without_noise():
    loud = {name: np.full(2, 1e-12) for name in model.OTA_NOISE}
    quiet = model.run(model.ideal(), [model.THD_TONE], 1024, 64).output
    assert np.array_equal(model.run(model.ideal(**loud), [model.THD_TONE], 1024, 64).output, quiet)
    # with noise on it is there, and the seed keeps its kT/C sequence: the 0.01 K left of it is 0.6 % of 27 C's
    without = model.run(model.ideal(noise=True), [model.THD_TONE], 1024, 64).output
    found = model.run(model.ideal(noise=True, **loud), [model.THD_TONE], 1024, 64).output
    assert np.std(found - without) > 1e-5
    cold = model.run(model.ideal(noise=True, temp_c=-273.14, **loud), [model.THD_TONE], 1024, 64).output
    assert np.std(found - cold - (without - quiet)) < 0.01 * np.std(without - quiet)


def test_shaped_noise_has_its_density():
    count, density = 65536, 1e-12
    grid = np.array([0.0, 10e3, 10.1e3, RATE / 2])
    found = model.shaped_noise(grid, np.array([density, density, 0.0, 0.0]), count, RATE, np.random.default_rng(5))
    assert np.var(found) == pytest.approx(density * 10.05e3, rel=0.05)
    spectrum = np.abs(np.fft.rfft(found)) ** 2
    frequencies = np.fft.rfftfreq(count, 1 / RATE)
    assert np.sum(spectrum[frequencies > 10.1e3]) < 1e-20 * np.sum(spectrum)
    flat = model.shaped_noise(grid[[0, -1]], np.full(2, density), count, RATE, np.random.default_rng(5))
    assert np.var(flat) == pytest.approx(density * RATE / 2, rel=0.02)


# the prefilter

def test_each_tone_passes_the_prefilter_response():
    frequencies = np.array([0.0, 1e3, 4e3, 20e3])
    response = np.array([1.0, 0.5 * np.exp(-0.4j), 0.25 * np.exp(-1.2j), 0.1 * np.exp(-3j)])
    params = model.ideal(prefilter_hz=frequencies, prefilter_gain=response)
    biquad_gain = biquad.transfers(biquad.design(), [1e3, 2.5e3])["u"]
    assert complex_gain(params, 1e3) == pytest.approx(response[1] * biquad_gain[0], rel=1e-6)
    # between points: magnitude and unwrapped phase, linear in frequency
    assert complex_gain(params, 2.5e3) == pytest.approx(0.375 * np.exp(-0.8j) * biquad_gain[1], rel=1e-6)
    with pytest.raises(model.ModelError):
        model.run(params, [(30e3, 0.1, 0.0)], 256)


def test_the_kick_adds_its_odd_orders_to_the_sampled_level():
    level = np.array([-0.5, -0.1, 0.0, 0.2, 0.6])
    assert model.kick_error([2e-4, -3e-4], level) == pytest.approx(2e-4 * level**3 - 3e-4 * level**5, abs=1e-18)
    assert np.all(model.kick_error([0.0, 0.0], level) == 0)


def test_the_kick_gives_its_third_harmonic_through_the_biquad():
    # u_s = u + k3 u^3 puts k3 A^2 / 4 of the fundamental at 3 kHz on Cin, which the biquad passes with its own gain
    k3 = -5e-4
    params = model.ideal(prefilter_kick=np.array([k3, 0.0]))
    samples = model.record_samples(1e3, RATE, 4096)
    output = model.run(params, [model.THD_TONE], samples).output
    amplitude, fundamental = model.spectrum(output, 1e3, RATE)
    gains = biquad.transfers(biquad.design(), [1e3, 3e3])["u"]
    expected = abs(k3) * model.THD_TONE[1] ** 2 / 4 * abs(gains[1] / gains[0])
    assert amplitude[3 * fundamental] / amplitude[fundamental] == pytest.approx(expected, rel=1e-3)
    assert model.thd_case(params)["thd_db"] == pytest.approx(20 * math.log10(expected), abs=0.01)
    # twice the coefficient is 6 dB more, and a fifth order alone leaves the third harmonic at 5/16 A^4 k5
    doubled = model.ideal(prefilter_kick=np.array([2 * k3, 0.0]))
    assert model.thd_case(doubled)["thd_db"] == pytest.approx(20 * math.log10(2 * expected), abs=0.01)
    fifth = model.ideal(prefilter_kick=np.array([0.0, 1e-3]))
    output = model.run(fifth, [model.THD_TONE], samples).output
    amplitude, fundamental = model.spectrum(output, 1e3, RATE)
    expected = 1e-3 * 5 / 16 * model.THD_TONE[1] ** 4 * abs(gains[1] / gains[0])
    assert amplitude[3 * fundamental] / amplitude[fundamental] == pytest.approx(expected, rel=1e-3)


# parameters

@pytest.mark.parametrize("changes, named", [
    ({"prefilter_kick": np.array([1e-4, 1e-4, 1e-4])}, "prefilter_kick holds 3 coefficients"),
    ({"prefilter_kick": np.array([1e-4, math.nan])}, "prefilter_kick holds a non-finite"),
    ({"prefilter_kick": None}, "prefilter_kick is missing"),
    ({"cin_f": None}, "cin_f is missing"),
    ({"ci1_f": math.nan}, "ci1_f"),
    ({"cc_f": -2e-12}, "cc_f"),
    ({"cd_f": 2.0}, "cd_f"),
    ({"ci2_f": "20p"}, "ci2_f"),
    ({"cfb_sigma": 0.5}, "cfb_sigma"),
    ({"ota1_input_v": np.array([1e-9, 0.0, -1e-9])}, "ota1_output_v has 2 values"),
    ({"ota2_output_v": np.array([4.0, -4.0])}, "ota2_output_v does not increase"),
    ({"ota1_input_v": np.array([-4e-9, 4e-9])}, "ota1_input_v rises"),
    ({"ota2_input_v": np.array([4e-9, math.inf])}, "ota2_input_v"),
    ({"transfer1_tau_s": 0.0}, "transfer1_tau_s"),
    ({"hold2_time_s": 3e-6}, "hold2_time_s"),
    ({"transfer2_slew_v_per_s": None}, "transfer2_slew_v_per_s is missing"),
    ({"prefilter_hz": np.array([10e6, 0.0])}, "prefilter_hz"),
    ({"prefilter_gain": np.array([1.0, math.nan])}, "prefilter_gain"),
    ({"prefilter_gain": np.array([1.0, 1.0, 1.0])}, "prefilter_hz has 2 values"),
    ({"prefilter_noise_hz": np.array([0.0, 1e6])}, "prefilter_noise_hz"),
    ({"prefilter_noise_v2_per_hz": np.array([1e-15, -1e-15])}, "prefilter_noise_v2_per_hz"),
    ({"temp_c": -300.0}, "temp_c"),
    ({"noise": "yes"}, "noise"),
    ({"noise_seed": -1}, "noise_seed"),
    ({"mismatch_seed": 1.5}, "mismatch_seed"),
    ({"clock_hz": 0.0}, "clock_hz"),
    ({"transfer1_load_f": None}, "transfer1_load_f is missing"),
    ({"transfer2_load_f": 20.0}, "transfer2_load_f"),
    ({"hold2_switched_f": 30e-12}, "hold2_switched_f"),
    ({"transfer1_switched_f": -1e-12}, "transfer1_switched_f"),
    ({"hold2_noise_v2_per_hz": None}, "hold2_noise_v2_per_hz is missing"),
    ({"ota_noise_hz": np.array([0.0, 1e6])}, "ota_noise_hz reaches"),
    ({"ota_noise_hz": np.array([100.0, 0.0])}, "ota_noise_hz does not increase"),
    ({"transfer1_noise_v2_per_hz": np.array([1e-15, -1e-15])}, "transfer1_noise_v2_per_hz holds a negative"),
    ({"transfer2_noise_v2_per_hz": np.array([1e-15, 1e-15, 1e-15])}, "ota_noise_hz has 2 values"),
    ({"hold2_noise_v2_per_hz": np.array([1e-15, math.nan])}, "hold2_noise_v2_per_hz"),
])
def test_a_missing_or_garbled_parameter_fails(changes, named):
    params = model.ideal(**changes)
    with pytest.raises(model.ParameterError, match=named.replace("(", r"\(")):
        model.check(params)
    with pytest.raises(model.ParameterError):
        model.run(params, [(1e3, 0.1, 0.0)], 256)


def test_check_names_every_problem_and_passes_a_good_set():
    model.check(model.ideal())
    with pytest.raises(model.ParameterError, match="cin_f is missing.*temp_c is missing"):
        model.check(model.ideal(cin_f=None, temp_c=None))
    with pytest.raises(model.ParameterError):
        model.check(biquad.design())


def test_a_run_outside_the_ota_curve_fails():
    params = with_otas(model.ideal(), model.gain_curve([-0.3, 0.3], 1e4))
    with pytest.raises(model.ModelError, match="outside its measured curve"):
        model.run(params, [model.THD_TONE], 256)
    model.run(params, [(1e3, 0.1, 0.0)], 256)


def test_a_run_refuses_broken_tones_and_counts():
    for tones in ([], [(1e3, 0.1)], [(1e3, math.nan, 0.0)], [(-1e3, 0.1, 0.0)]):
        with pytest.raises(model.ModelError):
            model.run(model.ideal(), tones, 256)
    with pytest.raises(model.ModelError):
        model.run(model.ideal(), [(1e3, 0.1, 0.0)], 0)
    with pytest.raises(model.ModelError):
        model.run(model.ideal(), [(1e3, 0.1, 0.0)], 256, settle_periods=-1)


def test_every_parameter_is_printed():
    params = model.ideal(cin_f=None)
    text = io.StringIO()
    model.print_parameters(params, file=text)
    lines = dict(line.split(" = ", 1) for line in text.getvalue().strip().split("\n"))
    assert list(lines) == [field.name for field in dataclasses.fields(params)]
    assert lines["cin_f"] == "missing"
    assert float(lines["cc_f"]) == pytest.approx(2e-12)
    assert lines["noise"] == "0"
    assert lines["prefilter_gain"] == "1+0j 1+0j"
    assert [float(word) for word in lines["ota1_output_v"].split()] == [-4.0, 4.0]
