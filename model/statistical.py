"""Statistical eye of the DQ lane"""

import math
from dataclasses import dataclass

import numpy as np

from model import channel

UI_S = 125e-12
EDGE_S = 25e-12
DRIVER_OHM = 40.0
PAD_CAPACITANCE_F = 200e-15
RJ_S = 1e-12
DJ_S = 6e-12
TARGET_BER = 1e-12
STEP_S = 0.25e-12
SPAN_S = 12e-9
VOLTAGE_BIN_V = 50e-6
CURSOR_FLOOR_V = 1e-7


class EyeError(Exception):
    """An eye that cannot be built from the inputs given."""


# Channel and pulse

def load_transfer(freq_hz, termination_ohm, load_capacitance_f, driver_ohm=DRIVER_OHM, parameters=None):
    """Pad voltage over the driver's EMF (V/V) at freq_hz (Hz).

    The channel is the scikit-rf network of model/channel.py without its pad
    capacitance, as ABCD matrices. With a source of driver_ohm and a load
    admittance Y = 1/termination_ohm + jw load_capacitance_f at port 2,
    Vs = V2 (A + B Y) + Rs (C + D Y) V2 ("Microwave Engineering", Pozar,
    Sec. 4.4), so H = 1 / (A + B Y + Rs (C + D Y)).
    """
    if termination_ohm <= 0 or load_capacitance_f < 0 or driver_ohm <= 0:
        raise EyeError(f"load_transfer: bad load {termination_ohm} ohm, {load_capacitance_f} F, "
                       f"driver {driver_ohm} ohm")
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    abcd = channel.network(freq_hz, parameters, pad_capacitance_f=0.0).a
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    y = 1 / termination_ohm + 2j * np.pi * freq_hz * load_capacitance_f
    return 1 / (a + b * y + driver_ohm * (c + d * y))


def pulse_response(amplitude_v, termination_ohm, load_capacitance_f, ui_s=UI_S, edge_s=EDGE_S,
                   step_s=STEP_S, span_s=SPAN_S, parameters=None):
    """Pad voltage (V) for one bit of amplitude_v (V, EMF) from the DRAM driver.

    Returns (time_s, volts) with t = 0 at the 50 % point of the source's
    rising edge. The source is the trapezoid of channel.source_pulse, filtered
    by load_transfer through the FFT, so span_s (s) must hold the whole tail.
    """
    if amplitude_v <= 0 or step_s <= 0 or span_s <= 4 * ui_s:
        raise EyeError(f"pulse_response: bad arguments amplitude={amplitude_v} step={step_s} span={span_s}")
    count = int(round(span_s / step_s))
    lead = edge_s / 0.8 / 2
    time_s = np.arange(count) * step_s - lead
    source = amplitude_v * channel.source_pulse(time_s + lead, ui_s, edge_s)
    freq_hz = np.fft.rfftfreq(count, step_s)
    transfer = load_transfer(freq_hz, termination_ohm, load_capacitance_f, parameters=parameters)
    return time_s, np.fft.irfft(np.fft.rfft(source) * transfer, count)


def superpose(time_s, pulse_v, bits, ui_s=UI_S, delay_s=0.0):
    """Waveform (V) of a bit list by superposition of one-bit pulses.

    v(t) = sum_k b_k p(t - k T - delay), the linear channel of Casper,
    Haycock and Mooney, "An Accurate and Efficient Analysis Method for
    Multi-Gb/s Chip-to-Chip Signaling Schemes" (Symposium on VLSI Circuits,
    2002), section on peak distortion analysis. Bit k starts at k ui_s (s).
    """
    volts = np.zeros_like(pulse_v)
    for k, bit in enumerate(bits):
        if bit not in (0, 1):
            raise EyeError(f"superpose: bit {k} is {bit!r}, not 0 or 1")
        if bit:
            volts += np.interp(time_s - k * ui_s - delay_s, time_s, pulse_v, left=0.0, right=0.0)
    return volts


def dc_levels(pulse_v, step_s, ui_s=UI_S):
    """Low and high DC levels (V) of the pulse's data: 0 and the sum of every
    UI-spaced sample, which is the settled level of a long run of ones."""
    per_ui = int(round(ui_s / step_s))
    if abs(per_ui * step_s - ui_s) > 1e-3 * step_s:
        raise EyeError(f"dc_levels: the UI ({ui_s}) is not a whole number of steps ({step_s})")
    return 0.0, float(np.sum(pulse_v) / per_ui)


# Crossings

def crossings(time_s, volts, level):
    """Interpolated crossings of level (V): times (s) and +1 rising, -1 falling."""
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = volts[index], volts[index + 1]
    times = time_s[index] + (level - v0) / (v1 - v0) * (time_s[index + 1] - time_s[index])
    return times, np.where(v1 > v0, 1, -1)


def edge_slew(time_s, pulse_v, vref_v, ui_s=UI_S):
    """Slope (V/s) of an isolated rising edge at vref_v, from the step
    response s(t) = sum over k >= 0 of p(t - k T)."""
    step = superpose(time_s, pulse_v, [1] * int(math.ceil((time_s[-1] - time_s[0]) / ui_s)), ui_s)
    times, directions = crossings(time_s, step, vref_v)
    rising = times[directions > 0]
    if rising.size == 0:
        raise EyeError(f"edge_slew: the step response never crosses {vref_v} V")
    index = np.searchsorted(time_s, rising[0])
    return float((step[index] - step[index - 1]) / (time_s[index] - time_s[index - 1]))


# Cursors and interference

def cursor_matrix(time_s, pulse_v, phases_s, ui_s=UI_S):
    """Main cursor p(t) and interfering cursors p(t - k T), k != 0, for every
    sampling time t in phases_s (s). Bit k starts k UI after the main bit, so
    earlier bits (k < 0) give the post-cursors. Returns (main, others) with
    others of shape (phases, cursors)."""
    reach = int(math.ceil((time_s[-1] - time_s[0]) / ui_s)) + 1
    shifts = np.array([k for k in range(-reach, 3) if k != 0])
    sample = phases_s[:, None] - shifts[None, :] * ui_s
    others = np.interp(sample, time_s, pulse_v, left=0.0, right=0.0)
    main = np.interp(phases_s, time_s, pulse_v, left=0.0, right=0.0)
    return main, others


def worst_levels(main, others):
    """Inner eye of peak distortion: the lowest one and the highest zero (V).

    Worst one = p0 + sum of negative cursors, worst zero = sum of positive
    cursors (Casper, Haycock and Mooney, section on peak distortion analysis).
    """
    return main + np.minimum(others, 0).sum(axis=-1), np.maximum(others, 0).sum(axis=-1)


def interference_histogram(cursors_v, bin_v=VOLTAGE_BIN_V):
    """Distribution of the interference sum of independent, equiprobable bits.

    Each cursor c_k adds 0 or c_k with probability 1/2, so the PDF is the
    convolution of the two-point PDFs of every cursor (Casper, Haycock and
    Mooney, section on statistical analysis). Returns (lowest_v, bin_v,
    probabilities) with bin i centred on lowest_v + i bin_v.
    """
    cursors_v = np.asarray(cursors_v, dtype=float)
    cursors_v = cursors_v[np.abs(cursors_v) > CURSOR_FLOOR_V]
    shifts = np.round(cursors_v / bin_v).astype(int)
    lowest = int(np.minimum(shifts, 0).sum())
    size = int(np.abs(shifts).sum()) + 1
    pdf = np.zeros(size)
    pdf[-lowest] = 1.0
    for shift in shifts:
        if shift == 0:
            continue
        moved = np.zeros(size)
        if shift > 0:
            moved[shift:] = pdf[:-shift]
        else:
            moved[:shift] = pdf[-shift:]
        pdf = 0.5 * pdf + 0.5 * moved
    return lowest * bin_v, bin_v, pdf


def interference_errors(main_v, cursors_v, threshold_v, bin_v=VOLTAGE_BIN_V):
    """Error probability at one sampling time with the threshold threshold_v (V):
    1/2 P(p0 + ISI < vth) + 1/2 P(ISI > vth), equiprobable bits."""
    lowest, bin_v, pdf = interference_histogram(cursors_v, bin_v)
    levels = lowest + bin_v * np.arange(pdf.size)
    one_low = pdf[main_v + levels < threshold_v].sum()
    zero_high = pdf[levels > threshold_v].sum()
    return 0.5 * one_low + 0.5 * zero_high


# Jitter

def jitter_weights(step_s, rj_s=RJ_S, dj_s=DJ_S, reach=9.0):
    """Dual-Dirac jitter PDF on a grid of step_s (s): two Diracs dj_s apart,
    each of weight 1/2 and convolved with a Gaussian of rj_s rms.

    Dual-Dirac model of "Jitter Analysis: The Dual-Dirac Model, RJ/DJ, and
    Q-scale" (Agilent Technologies white paper, 2004), section on the model.
    Each grid cell carries the Gaussian mass inside it. Returns (offsets_s, weights).
    """
    if step_s <= 0 or rj_s < 0 or dj_s < 0:
        raise EyeError(f"jitter_weights: bad step {step_s}, rj {rj_s} or dj {dj_s}")
    half = int(math.ceil((dj_s / 2 + reach * rj_s) / step_s)) + 1
    offsets = np.arange(-half, half + 1) * step_s
    weights = np.zeros(offsets.size)
    for centre in (-dj_s / 2, dj_s / 2):
        if rj_s == 0:
            weights[np.argmin(np.abs(offsets - centre))] += 0.5
        else:
            upper = np.array([math.erf((o + step_s / 2 - centre) / (rj_s * math.sqrt(2))) for o in offsets])
            lower = np.array([math.erf((o - step_s / 2 - centre) / (rj_s * math.sqrt(2))) for o in offsets])
            weights += 0.25 * (upper - lower)
    return offsets, weights


def jittered(values, step_s, rj_s=RJ_S, dj_s=DJ_S):
    """values(t) averaged over the jitter PDF: sum_i w_i values(t - tau_i).

    Jitter shifts the whole waveform against the sampling clock. The ends of
    values are held beyond the grid."""
    offsets, weights = jitter_weights(step_s, rj_s, dj_s)
    half = (offsets.size - 1) // 2
    padded = np.concatenate([np.full(half, values[0]), values, np.full(half, values[-1])])
    return np.convolve(padded, weights, mode="valid")


def deterministic_open(upper, lower, step_s, dj_s=DJ_S):
    """Worst one and worst zero (V) on a phase grid of step_s (s) under
    dual-Dirac jitter alone: the lower of the two ones and the higher of the
    two zeros at t - DJ/2 and t + DJ/2."""
    shift = int(round(dj_s / 2 / step_s))
    upper = np.asarray(upper)
    lower = np.asarray(lower)
    if shift:
        upper = np.minimum(np.concatenate([np.full(shift, -np.inf), upper[:-shift]]),
                           np.concatenate([upper[shift:], np.full(shift, -np.inf)]))
        lower = np.maximum(np.concatenate([np.full(shift, np.inf), lower[:-shift]]),
                           np.concatenate([lower[shift:], np.full(shift, np.inf)]))
    return upper, lower


def opening(phases_s, inside, centre_index):
    """Edges (s) of the run of True in inside that holds centre_index."""
    if not inside[centre_index]:
        raise EyeError("opening: the eye is closed at its centre")
    left = centre_index
    while left > 0 and inside[left - 1]:
        left -= 1
    right = centre_index
    while right < inside.size - 1 and inside[right + 1]:
        right += 1
    if left == 0 or right == inside.size - 1:
        raise EyeError("opening: the eye is open to the end of the phase grid")
    return phases_s[left], phases_s[right]


def level_opening(phases_s, margin, centre_index):
    """Edges (s) where a margin that is positive inside the eye crosses zero,
    interpolated between grid points."""
    left_index, right_index = (np.searchsorted(phases_s, edge) for edge in
                               opening(phases_s, margin > 0, centre_index))
    def edge(outside, inside):
        fraction = margin[outside] / (margin[outside] - margin[inside])
        return phases_s[outside] + fraction * (phases_s[inside] - phases_s[outside])
    return edge(left_index - 1, left_index), edge(right_index + 1, right_index)


def ber_opening(phases_s, ber, target, centre_index):
    """Edges (s) where ber rises through target, interpolated in log10."""
    margin = np.log10(target) - np.log10(np.maximum(ber, 1e-300))
    return level_opening(phases_s, margin, centre_index)


# Eye at the receiver input

def receiver_eye(time_s, pulse_v, vref_v, ui_s=UI_S, rj_s=RJ_S, dj_s=DJ_S, target=TARGET_BER,
                 step_s=STEP_S, bin_v=VOLTAGE_BIN_V):
    """Statistical eye of random data at the pad against vref_v (V).

    The deterministic eye (interference and dual-Dirac DJ, no RJ) gives the
    width, and the height at the middle of that width; the bathtub adds RJ
    to the BER. Times are relative to
    the 50 % point of the DRAM edge that starts the bit. Returns a dict in
    seconds, volts and UI.
    """
    peak_index = int(np.argmax(pulse_v))
    peak_s = time_s[peak_index]
    count = int(round(2 * ui_s / step_s))
    phases = peak_s - ui_s + np.arange(count + 1) * step_s
    main, others = cursor_matrix(time_s, pulse_v, phases, ui_s)

    upper, lower = worst_levels(main, others)
    isi_margin = np.minimum(upper - vref_v, vref_v - lower)
    centre_index = int(np.argmax(isi_margin))
    if isi_margin[centre_index] <= 0:
        raise EyeError("receiver_eye: no open eye at any phase (interference closes it)")
    isi_left, isi_right = level_opening(phases, isi_margin, centre_index)

    jitter_upper, jitter_lower = deterministic_open(upper, lower, step_s, dj_s)
    margin = np.minimum(jitter_upper - vref_v, vref_v - jitter_lower)
    centre_index = int(np.argmax(margin))
    if margin[centre_index] <= 0:
        raise EyeError("receiver_eye: deterministic jitter closes the eye")
    left, right = level_opening(phases, margin, centre_index)
    centre_index = int(np.argmin(np.abs(phases - (left + right) / 2)))
    height = float(jitter_upper[centre_index] - jitter_lower[centre_index])

    isi_ber = np.array([interference_errors(m, o, vref_v, bin_v) for m, o in zip(main, others)])
    ber = jittered(isi_ber, step_s, rj_s, dj_s)
    ber_left, ber_right = ber_opening(phases, ber, target, centre_index)
    return {
        "vref_v": vref_v,
        "width_s": right - left, "width_ui": (right - left) / ui_s, "height_v": height,
        "left_s": left, "right_s": right, "centre_s": (left + right) / 2,
        "isi_width_s": isi_right - isi_left, "isi_left_s": isi_left, "isi_right_s": isi_right,
        "ber_left_s": ber_left, "ber_right_s": ber_right, "ber_width_s": ber_right - ber_left,
        "phases_s": phases, "ber": ber, "isi_ber": isi_ber,
        "rj_s": rj_s, "dj_s": dj_s, "target": target,
    }


# Sampler mapping

@dataclass(frozen=True)
class Timing:
    """Strobe and data path figures that place the sampling edges (s).

    Insertions are from the DQS pad crossing to the strobe rise at strobe
    code 0, duty errors are the strobe_b rise less half a period after the
    strobe rise, and both are given for the first strobe cycle of a read and
    for the later ones. Each data direction has its earliest and latest
    delay from the pad to the sampler inputs, and each sampler its own setup
    and hold.
    """
    insertion_first_s: float
    insertion_steady_s: float
    duty_first_s: float
    duty_steady_s: float
    rise_delay_s: tuple
    fall_delay_s: tuple
    rise_aperture_s: tuple
    fall_aperture_s: tuple
    offset_s: float = 0.0

    def __post_init__(self):
        for name in ("rise_delay_s", "fall_delay_s"):
            earliest, latest = getattr(self, name)
            if earliest > latest:
                raise EyeError(f"timing: {name} earliest {earliest} is after latest {latest}")

    def latest_s(self):
        return max(self.rise_delay_s[1], self.fall_delay_s[1])

    def earliest_s(self):
        return min(self.rise_delay_s[0], self.fall_delay_s[0])

    def clock_offsets(self):
        """Each sampler's aperture and its sampling edges against the rise
        sampler's steady edge, first cycle first."""
        first = self.insertion_first_s - self.insertion_steady_s
        return (("rise", self.rise_aperture_s, (first, 0.0)),
                ("fall", self.fall_aperture_s, (first + self.duty_first_s, self.duty_steady_s)))


def sampler_window(left_s, right_s, timing):
    """Strobe positions (s, at the rise sampler's steady clock) where every
    sampling edge of both samplers passes, from an eye [left_s, right_s] at
    the pad.

    Each eye edge reaches the sampler through the latest or the earliest
    delay of either direction, each sampler needs its own setup before and
    hold after its clock, and the receiver offset takes timing.offset_s off
    each side. The fall sampler samples the next bit half a period after the
    rise sampler, so only its duty error moves it, and the first cycle's
    edges move with its extra insertion.
    """
    low, high = -np.inf, np.inf
    for _, (setup, hold), offsets in timing.clock_offsets():
        for offset in offsets:
            low = max(low, left_s + timing.latest_s() + setup + timing.offset_s - offset)
            high = min(high, right_s + timing.earliest_s() - hold - timing.offset_s - offset)
    return low, high


def training_strobe(time_s, dqs_pulse_v, bits, ui_s=UI_S):
    """DQS pad crossings (s) of a burst, one for each bit, with the
    one-cycle preamble ahead of it. DQS_t is high in even bits and DQS_c in
    odd bits and in the preamble."""
    dqs_true = superpose(time_s, dqs_pulse_v, [0, 0, 0] + [1 - k % 2 for k in range(bits)], ui_s, -3 * ui_s)
    dqs_complement = superpose(time_s, dqs_pulse_v, [0, 1, 1] + [k % 2 for k in range(bits)], ui_s, -3 * ui_s)
    times, _ = crossings(time_s, dqs_true - dqs_complement, 0.0)
    times = times[times > -ui_s / 2]
    if times.size < bits:
        raise EyeError(f"training_strobe: {times.size} DQS crossings for {bits} bits")
    return times


def sampling_edges(strobe_times_s, timing, bits, ui_s=UI_S):
    """Sampling edge (s, at strobe code 0) and sampler of every bit.

    Bit j of an even j is sampled by the rise sampler at DQS crossing j, and
    the next bit by the fall sampler half a period later with the duty error.
    Bits 0 and 1 take the first cycle's figures.
    """
    edges = []
    for j in range(bits):
        first = j < 2
        insertion = timing.insertion_first_s if first else timing.insertion_steady_s
        if j % 2 == 0:
            edges.append((strobe_times_s[j] + insertion, "rise"))
        else:
            duty = timing.duty_first_s if first else timing.duty_steady_s
            edges.append((strobe_times_s[j - 1] + ui_s + duty + insertion, "fall"))
    return edges


def training_window(time_s, pulse_v, dqs_pulse_v, vref_v, skew_s, timing, ui_s=UI_S, dj_s=DJ_S, bits=16):
    """Passing window (s) of strobe_delay - deskew_delay for one bit of the
    training pattern, with skew_s (s, positive is DQ late) at the pads.

    DQ is 0 in even bits and 1 in odd bits of the burst and 0 outside it.
    Sample j passes when the data holds its value from its sampler's setup
    before to its hold after the edge, with the offset and DJ/2 off each
    side. A bit starts at its crossing's latest delay and ends at the next
    crossing's earliest, each of its own direction. Returns (low_s, high_s),
    empty when low_s > high_s.
    """
    data = superpose(time_s, pulse_v, [0] + [k % 2 for k in range(bits)] + [0], ui_s, skew_s - ui_s)
    data_times, data_directions = crossings(time_s, data, vref_v)
    strobe_times = training_strobe(time_s, dqs_pulse_v, bits, ui_s)
    if data_times.size != bits:
        raise EyeError(f"training_window: {data_times.size} DQ crossings for {bits} bits "
                       f"(a runt bit or a pulse cut short)")
    if np.any(data_directions[0::2] < 0) or np.any(data_directions[1::2] > 0):
        raise EyeError("training_window: DQ crossings out of order")

    apertures = {"rise": timing.rise_aperture_s, "fall": timing.fall_aperture_s}
    guard = timing.offset_s + dj_s / 2
    low, high = -np.inf, np.inf
    for j, (clock, sampler) in enumerate(sampling_edges(strobe_times, timing, bits, ui_s)):
        setup, hold = apertures[sampler]
        if j % 2 == 0:
            start = -np.inf if j == 0 else data_times[j - 1] + timing.fall_delay_s[1]
            end = data_times[j] + timing.rise_delay_s[0]
        else:
            start = data_times[j - 1] + timing.rise_delay_s[1]
            end = data_times[j] + timing.fall_delay_s[0]
        low = max(low, start + setup + guard - clock)
        high = min(high, end - hold - guard - clock)
    return low, high


def burst_margins(time_s, dqs_pulse_v, left_s, right_s, skew_s, position_s, timing, ui_s=UI_S, bits=16):
    """Setup and hold margins (s) of each sampler over a burst of random data
    with the strobe at position_s (strobe_delay - deskew_delay).

    Every sampling edge is timed against the two edges of the eye of the bit
    it samples, [left_s, right_s] from the start of the bit at the DRAM,
    through the latest and the earliest data path delay, and the sampler's
    own setup or hold is subtracted. Returns {sampler: (setup_s, hold_s)}
    with the worst edge of each side.
    """
    strobe_times = training_strobe(time_s, dqs_pulse_v, bits, ui_s)
    apertures = {"rise": timing.rise_aperture_s, "fall": timing.fall_aperture_s}
    margins = {}
    for j, (clock, sampler) in enumerate(sampling_edges(strobe_times, timing, bits, ui_s)):
        clock += position_s
        start = j * ui_s + skew_s + left_s + timing.latest_s()
        end = j * ui_s + skew_s + right_s + timing.earliest_s()
        setup, hold = apertures[sampler]
        found = margins.get(sampler, (np.inf, np.inf))
        margins[sampler] = (min(found[0], clock - start - setup), min(found[1], end - clock - hold))
    return margins
