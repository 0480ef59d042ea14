"""Statistical eye tests"""

import numpy as np
import pytest
from scipy.stats import norm

from model import channel, statistical

UI = statistical.UI_S
STEP = statistical.STEP_S


def lossless():
    parameters = {name: 0.0 for name in channel.PARAMETERS}
    parameters.update(channel_sections=20, channel_l=100e-12, channel_c=62.5e-15)
    return parameters


def square_pulse(main_v, post_v=0.0, span=40 * UI):
    """A pulse with no edges: main_v for one UI, then post_v for one UI."""
    time = np.arange(int(round(span / STEP))) * STEP - 10 * UI
    pulse = np.where((time >= 0) & (time < UI), main_v, 0.0)
    pulse = pulse + np.where((time >= UI) & (time < 2 * UI), post_v, 0.0)
    return time, pulse


# Pulse response

def test_matched_lossless_pulse():
    print("lossless 40 ohm line into 40 ohm: half the EMF after 50 ps")
    time, pulse = statistical.pulse_response(0.5, 40.0, 0.0, parameters=lossless())
    assert pulse.max() == pytest.approx(0.25, rel=0.03)
    low, high = statistical.dc_levels(pulse, STEP)
    assert high == pytest.approx(0.25, rel=1e-3)
    middle = time[np.argmax(pulse > 0.125)]
    assert middle * 1e12 == pytest.approx(50.0, abs=1.5)


@pytest.mark.parametrize("termination, expected", [(40.0, 0.5 * 40 / 81.6), (50.0, 0.5 * 50 / 91.6),
                                                   (32.0, 0.5 * 32 / 73.6)])
def test_dc_level_follows_termination(termination, expected):
    print(f"DC level into {termination} ohm through 1.6 ohm of line")
    time, pulse = statistical.pulse_response(0.5, termination, 200e-15)
    assert statistical.dc_levels(pulse, STEP)[1] == pytest.approx(expected, rel=2e-3)


def test_channel_loss_lowers_the_peak():
    print("the lossy channel with its pads peaks below the matched level")
    time, pulse = statistical.pulse_response(0.5, 40.0, 200e-15)
    assert 0.15 < pulse.max() < 0.24


def test_bad_load():
    print("a zero termination must fail")
    with pytest.raises(statistical.EyeError):
        statistical.pulse_response(0.5, 0.0, 200e-15)


# Eye

def test_lossless_channel_gives_a_full_eye():
    print("lossless channel: the eye is open for the whole UI less DJ, at full height")
    time, pulse = statistical.pulse_response(0.5, 40.0, 0.0, parameters=lossless())
    eye = statistical.receiver_eye(time, pulse, 0.125)
    assert eye["isi_width_s"] / UI == pytest.approx(1.0, abs=0.015)
    assert eye["width_s"] == pytest.approx(UI - statistical.DJ_S, abs=2e-12)
    assert eye["height_v"] == pytest.approx(0.25, rel=0.03)


@pytest.mark.parametrize("post", [0.05, -0.05])
def test_two_cursor_height(post):
    print(f"main cursor 0.2 V, post-cursor {post} V: height 0.15 V")
    time, pulse = square_pulse(0.2, post)
    high = 0.2 + post
    eye = statistical.receiver_eye(time, pulse, high / 2, dj_s=0.0)
    assert eye["height_v"] == pytest.approx(0.15, abs=1e-9)
    assert eye["width_s"] == pytest.approx(UI, abs=0.5e-12)


def test_deterministic_jitter_narrows_but_keeps_height():
    print("6 ps DJ takes 6 ps off a square eye and nothing off its height")
    time, pulse = square_pulse(0.2)
    eye = statistical.receiver_eye(time, pulse, 0.1)
    assert eye["width_s"] == pytest.approx(UI - 6e-12, abs=0.5e-12)
    assert eye["height_v"] == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("rj", [1e-12, 2e-12])
def test_dual_dirac_width_at_1e12(rj):
    print(f"square eye, DJ 6 ps, RJ {rj * 1e12:g} ps: width at 1e-12 is UI - DJ - 2 Q RJ")
    time, pulse = square_pulse(0.2)
    eye = statistical.receiver_eye(time, pulse, 0.1, rj_s=rj)
    # Half the bits have a transition and half the DJ mass lies on the near side.
    q = norm.isf(4 * 1e-12)
    assert eye["ber_width_s"] == pytest.approx(UI - 6e-12 - 2 * q * rj, abs=0.3e-12)


def test_interference_histogram_known_answer():
    print("cursors 10 mV and -20 mV: four levels of 1/4")
    lowest, bin_v, pdf = statistical.interference_histogram([0.01, -0.02], 1e-3)
    levels = lowest + bin_v * np.arange(pdf.size)
    found = {round(level * 1e3): p for level, p in zip(levels, pdf) if p > 0}
    assert found == {-20: 0.25, -10: 0.25, 0: 0.25, 10: 0.25}


def test_interference_errors():
    print("main 100 mV, cursor 60 mV, threshold 70 mV: errors only with a zero and the cursor")
    assert statistical.interference_errors(0.1, [0.06], 0.07, 1e-3) == pytest.approx(0.0)
    assert statistical.interference_errors(0.1, [-0.06], 0.07, 1e-3) == pytest.approx(0.25)
    assert statistical.interference_errors(0.1, [0.08], 0.07, 1e-3) == pytest.approx(0.25)


def test_jitter_weights_sum_to_one():
    print("dual-Dirac weights: unit mass, mean zero, spread DJ/2 and RJ")
    offsets, weights = statistical.jitter_weights(STEP, 1e-12, 6e-12)
    assert weights.sum() == pytest.approx(1.0, abs=1e-9)
    assert np.sum(weights * offsets) == pytest.approx(0.0, abs=1e-18)
    rms = np.sqrt(np.sum(weights * offsets ** 2))
    assert rms == pytest.approx(np.sqrt(3e-12 ** 2 + 1e-12 ** 2 + STEP ** 2 / 12), rel=0.01)


def test_closed_eye_fails():
    print("a post-cursor as large as the main cursor closes the eye")
    time, pulse = square_pulse(0.1, 0.1)
    with pytest.raises(statistical.EyeError, match="closes"):
        statistical.receiver_eye(time, pulse, 0.1)


def test_garbled_bits_fail():
    print("a bit of 2 must fail")
    time, pulse = square_pulse(0.2)
    with pytest.raises(statistical.EyeError, match="not 0 or 1"):
        statistical.superpose(time, pulse, [0, 1, 2])


# Sampler and training windows

PS = 1e-12


def timing(insertion=0.0, first=None, duty=0.0, duty_first=None, rise=(0.0, 0.0), fall=(0.0, 0.0),
           aperture=(0.0, 0.0), fall_aperture=None, offset=0.0):
    """A timing record in ps, the first cycle like the later ones unless given."""
    return statistical.Timing(
        insertion_first_s=(insertion if first is None else first) * PS, insertion_steady_s=insertion * PS,
        duty_first_s=(duty if duty_first is None else duty_first) * PS, duty_steady_s=duty * PS,
        rise_delay_s=tuple(value * PS for value in rise), fall_delay_s=tuple(value * PS for value in fall),
        rise_aperture_s=tuple(value * PS for value in aperture),
        fall_aperture_s=tuple(value * PS for value in (aperture if fall_aperture is None else fall_aperture)),
        offset_s=offset * PS)


def window(record):
    low, high = statistical.sampler_window(50 * PS, 150 * PS, record)
    return low / PS, high / PS


def test_sampler_window_known_answer():
    print("eye 50..150 ps, paths 100/104 ps, setup 5, hold 12, offset 2, duty +3")
    low, high = window(timing(duty=3, rise=(100, 100), fall=(104, 104), aperture=(5, 12), offset=2))
    assert low == pytest.approx(50 + 104 + 5 + 2)
    assert high == pytest.approx(150 + 100 - 12 - 2 - 3)


def test_sampler_window_takes_the_worse_path_in_either_order():
    print("rise and fall path delays swapped give the same window, and a duty error of either sign costs")
    first = window(timing(rise=(100, 100), fall=(104, 104), aperture=(5, 12)))
    second = window(timing(rise=(104, 104), fall=(100, 100), aperture=(5, 12)))
    assert first == pytest.approx(second)
    early = window(timing(duty=-3, rise=(100, 100), fall=(100, 100), aperture=(5, 12)))
    late = window(timing(duty=3, rise=(100, 100), fall=(100, 100), aperture=(5, 12)))
    assert early[0] == pytest.approx(first[0] - 4 + 3)
    assert late[1] == pytest.approx(first[1] - 3)


def test_sampler_window_edge_spread():
    print("rising delays 96..108 ps, falling 100..102 ps: latest sets the low edge, earliest the high")
    for rise, fall in (((96, 108), (100, 102)), ((100, 102), (96, 108))):
        low, high = window(timing(rise=rise, fall=fall))
        assert (low, high) == pytest.approx((50 + 108, 150 + 96))
    with pytest.raises(statistical.EyeError, match="earliest"):
        timing(rise=(108, 96))


def test_sampler_window_each_samplers_aperture():
    print("the fall sampler's setup 9 ps and the rise sampler's hold 14 ps set the window, in both orders")
    low, high = window(timing(aperture=(4, 14), fall_aperture=(9, 6)))
    assert (low, high) == pytest.approx((59, 136))
    low, high = window(timing(aperture=(9, 6), fall_aperture=(4, 14)))
    assert (low, high) == pytest.approx((59, 136))


def test_sampler_window_first_cycle_apart():
    print("a first cycle 3 ps later with a duty error of -6 ps: the worse of the cycles sets each edge")
    low, high = window(timing(first=3, duty=1, duty_first=-6))
    assert low == pytest.approx(50 + 6 - 3)
    assert high == pytest.approx(150 - 3)
    low, high = window(timing(first=-3, duty=-1, duty_first=6))
    assert low == pytest.approx(50 + 3)
    assert high == pytest.approx(150 - 6 + 3)


def training(skew=0.0, **options):
    time, pulse = square_pulse(0.2)
    low, high = statistical.training_window(time, pulse, pulse, 0.1, skew * PS, timing(**options), dj_s=0.0)
    return low / PS, high / PS


def test_training_window_known_answer():
    print("square pulses, no delays: the strobe may move over one UI")
    low, high = training()
    assert low == pytest.approx(0.0, abs=0.3)
    assert high == pytest.approx(125.0, abs=0.3)


def test_training_window_skew_sign():
    print("DQ 20 ps late moves the window 20 ps later")
    assert training(skew=20) == pytest.approx((20.0, 145.0), abs=0.3)


def test_training_window_setup_and_hold_not_swapped():
    print("setup 5 ps raises the low edge, hold 10 ps lowers the high edge")
    assert training(aperture=(5, 10)) == pytest.approx((5.0, 115.0), abs=0.3)
    assert training(aperture=(10, 5)) == pytest.approx((10.0, 120.0), abs=0.3)


def test_training_window_each_samplers_aperture():
    print("rise sampler 2/3 ps and fall sampler 7/9 ps, then swapped: the larger of each side")
    assert training(aperture=(2, 3), fall_aperture=(7, 9)) == pytest.approx((7.0, 116.0), abs=0.3)
    assert training(aperture=(7, 9), fall_aperture=(2, 3)) == pytest.approx((7.0, 116.0), abs=0.3)


def test_training_window_insertion_and_duty():
    print("30 ps of strobe insertion moves the window 30 ps earlier; duty error cuts the top")
    assert training(insertion=30) == pytest.approx((-30.0, 95.0), abs=0.3)
    assert training(duty=4) == pytest.approx((0.0, 121.0), abs=0.3)
    assert training(duty=-4) == pytest.approx((4.0, 125.0), abs=0.3)


def test_training_window_first_cycle_apart():
    print("the first cycle's own insertion and duty error, against the later cycles'")
    assert training(first=5) == pytest.approx((0.0, 120.0), abs=0.3)
    assert training(first=-5) == pytest.approx((5.0, 125.0), abs=0.3)
    assert training(duty_first=6) == pytest.approx((0.0, 119.0), abs=0.3)
    assert training(duty=6, duty_first=0) == pytest.approx((0.0, 119.0), abs=0.3)


def test_training_window_path_delays_in_either_order():
    print("rise and fall path delays of 100 and 106 ps, both orders")
    assert training(rise=(100, 100), fall=(106, 106)) == pytest.approx((106.0, 225.0), abs=0.3)
    assert training(rise=(106, 106), fall=(100, 100)) == pytest.approx((106.0, 225.0), abs=0.3)


def test_training_window_edge_spread():
    print("every bit starts at its crossing's latest delay and ends at the next one's earliest")
    assert training(rise=(98, 104), fall=(100, 101)) == pytest.approx((104.0, 223.0), abs=0.3)
    assert training(rise=(100, 101), fall=(98, 104)) == pytest.approx((104.0, 223.0), abs=0.3)


def test_training_window_runt_fails():
    print("a pattern that never crosses vref must fail")
    time, pulse = square_pulse(0.2)
    with pytest.raises(statistical.EyeError, match="crossings"):
        statistical.training_window(time, pulse, pulse, 0.5, 0, timing())


def burst(position=0.0, skew=0.0, **options):
    time, pulse = square_pulse(0.2)
    margins = statistical.burst_margins(time, pulse, 0.0, UI, skew * PS, position * PS, timing(**options))
    return {name: (setup / PS, hold / PS) for name, (setup, hold) in margins.items()}


def test_burst_margins_known_answer():
    print("square pulses, eye over the whole UI, strobe 40 ps into the bit")
    margins = burst(position=40)
    assert margins["rise"] == pytest.approx((40.0, 85.0), abs=0.3)
    assert margins["fall"] == pytest.approx((40.0, 85.0), abs=0.3)


def test_burst_margins_sign_and_apertures():
    print("DQ 10 ps late takes setup away; each sampler's own aperture comes off its own margins")
    assert burst(position=40, skew=10)["rise"] == pytest.approx((30.0, 95.0), abs=0.3)
    margins = burst(position=40, aperture=(3, 4), fall_aperture=(6, 8))
    assert margins["rise"] == pytest.approx((37.0, 81.0), abs=0.3)
    assert margins["fall"] == pytest.approx((34.0, 77.0), abs=0.3)


def test_burst_margins_worst_edge_and_spread():
    print("a first fall edge 7 ps late and a data path of 100..104 ps: the worst edge of each side")
    margins = burst(position=40, duty_first=7, rise=(100, 104), fall=(101, 102))
    assert margins["rise"] == pytest.approx((40.0 - 104, 85.0 + 100), abs=0.3)
    assert margins["fall"] == pytest.approx((40.0 - 104, 85.0 + 100 - 7), abs=0.3)
    margins = burst(position=40, duty=7, duty_first=-7)
    assert margins["fall"] == pytest.approx((33.0, 78.0), abs=0.3)


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def test_prbs7_eye_within_the_worst_case():
    print("PRBS7 by superposition on the real channel: its eye is no narrower than peak distortion")
    time, pulse = statistical.pulse_response(0.5, 40.0, 220e-15, span_s=60e-9)
    vref = statistical.dc_levels(pulse, STEP)[1] / 2
    eye = statistical.receiver_eye(time, pulse, vref)
    bits = prbs7(127) * 3
    wave = statistical.superpose(time, pulse, bits)
    times, _ = statistical.crossings(time, wave, vref)
    times = times[(times > 127 * UI) & (times < 254 * UI)]
    offsets = (times - eye["centre_s"]) % UI
    width = UI - (offsets.max() - offsets.min())
    print(f"PRBS7 {width * 1e12:.2f} ps, worst case {eye['isi_width_s'] * 1e12:.2f} ps")
    assert width >= eye["isi_width_s"] - 0.3e-12
    assert width == pytest.approx(eye["isi_width_s"], rel=0.03)
