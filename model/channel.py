"""Channel ladder model"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf as rf

ROOT = Path(__file__).resolve().parent.parent
CHANNEL_NETLIST = ROOT / "spice" / "channel.sp"
PORT_IMPEDANCE = 40.0
PAD_CAPACITANCE = 200e-15

SKIN_BRANCHES = 3
DIELECTRIC_BRANCHES = 3
PARAMETERS = (
    ["channel_sections", "channel_r", "channel_l", "channel_c", "channel_dram_c"]
    + [f"channel_skin_{kind}{k}" for k in range(1, SKIN_BRANCHES + 1) for kind in ("r", "l")]
    + [f"channel_dielectric_{kind}{k}" for k in range(1, DIELECTRIC_BRANCHES + 1) for kind in ("r", "c")]
)

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
               "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class ChannelError(Exception):
    """A channel netlist or simulation that cannot be used."""


def parse_value(text):
    """Return the float of a SPICE number such as 71.1p, 16.3k or 2e-3."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ChannelError(f"garbled value {text!r}: expected a number with an optional SPICE suffix")
    scale = SPICE_SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_parameters(path=None):
    """Read the ladder's .param values from the channel netlist, in SI units.

    The section count is checked against the X lines of the channel subckt,
    so the model and the netlist describe the same ladder.
    """
    path = Path(CHANNEL_NETLIST if path is None else path)
    if not path.is_file():
        raise ChannelError(f"channel netlist {path} not found")
    values = {}
    series = shunts = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".param":
            match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
            if not match:
                raise ChannelError(f"{path}:{number}: garbled .param line {line.strip()!r}")
            name = match.group(1).lower()
            if name in values:
                raise ChannelError(f"{path}:{number}: {name} is set twice")
            try:
                values[name] = parse_value(match.group(2))
            except ChannelError as error:
                raise ChannelError(f"{path}:{number}: {name}: {error}") from None
        elif words[0].lower().startswith("x") and len(words) >= 3:
            cell = [w for w in words[1:] if "=" not in w][-1].lower()
            series += cell == "channel_series"
            shunts += cell == "channel_shunt"

    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ChannelError(f"{path}: missing .param {', '.join(missing)}")
    sections = values["channel_sections"]
    if sections != int(sections) or sections < 1:
        raise ChannelError(f"{path}: channel_sections must be a positive integer, got {sections}")
    if series != sections or shunts != sections + 1:
        raise ChannelError(f"{path}: {series} series and {shunts} shunt instances, "
                           f"expected {int(sections)} and {int(sections) + 1}")
    for name in PARAMETERS[1:]:
        if values[name] < 0:
            raise ChannelError(f"{path}: {name} is negative ({values[name]})")
    return {name: values[name] for name in PARAMETERS}


def series_impedance(parameters, freq_hz):
    """Series impedance of one section (ohm) at freq_hz (Hz).

    R + jwL of the lumped line element ("Microwave Engineering", Pozar,
    Sec. 2.1), with each skin branch a resistor in parallel with an inductor.
    """
    jw = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    z = parameters["channel_r"] + jw * parameters["channel_l"]
    for k in range(1, SKIN_BRANCHES + 1):
        r = parameters[f"channel_skin_r{k}"]
        l = parameters[f"channel_skin_l{k}"]
        z = z + np.divide(r * jw * l, r + jw * l, out=np.zeros_like(jw), where=(r + jw * l) != 0)
    return z


def shunt_admittance(parameters, freq_hz):
    """Shunt admittance of one section (S) at freq_hz (Hz).

    G + jwC of the lumped line element ("Microwave Engineering", Pozar,
    Sec. 2.1), with each dielectric branch a resistor in series with a capacitor.
    """
    jw = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    y = jw * parameters["channel_c"]
    for k in range(1, DIELECTRIC_BRANCHES + 1):
        r = parameters[f"channel_dielectric_r{k}"]
        c = parameters[f"channel_dielectric_c{k}"]
        y = y + jw * c / (1 + jw * r * c)
    return y


def propagation_constant(z, y):
    """Propagation constant gamma (Np and rad per section) and characteristic
    impedance (ohm) of a continuous line with z and y per section.

    gamma = sqrt((R + jwL)(G + jwC)) and Z0 = sqrt((R + jwL)/(G + jwC))
    ("Microwave Engineering", Pozar, Sec. 2.1).
    """
    gamma = np.sqrt(z * y)
    impedance = np.sqrt(z / y)
    return gamma, impedance


def image_parameters(abcd):
    """Image propagation constant (Np and rad) and image impedance (ohm) of a
    symmetric two-port given as ABCD matrices of shape (n, 2, 2).

    cosh(gamma) = sqrt(AD) and Zi = sqrt(AB/CD) ("Microwave Engineering",
    Pozar, Sec. 8.2). A lumped ladder terminated in Zi passes exp(-N gamma).
    """
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    gamma = np.arccosh(np.sqrt(a * d))
    impedance = np.sqrt(a * b / (c * d))
    return gamma, impedance


def pi_section(z, y):
    """ABCD matrices (n, 2, 2) of a pi section: y/2, series z, y/2.

    Product of the shunt and series elements of "Microwave Engineering",
    Pozar, Sec. 4.4, Table 4.1.
    """
    a = 1 + z * y / 2
    c = y * (1 + z * y / 4)
    return np.stack([np.stack([a, z], -1), np.stack([c, a], -1)], -2)


def shunt_element(y):
    """ABCD matrices (n, 2, 2) of a shunt admittance y (S), Pozar Table 4.1."""
    one = np.ones_like(y)
    return np.stack([np.stack([one, 0 * y], -1), np.stack([y, one], -1)], -2)


def ladder_abcd(freq_hz, parameters=None, pad_capacitance_f=PAD_CAPACITANCE):
    """ABCD matrices (n, 2, 2) from the dram node to the pad node, with the
    DRAM-end capacitance and pad_capacitance_f (F) on the pad."""
    parameters = read_parameters() if parameters is None else parameters
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    jw = 2j * np.pi * freq_hz
    section = pi_section(series_impedance(parameters, freq_hz), shunt_admittance(parameters, freq_hz))

    abcd = shunt_element(jw * parameters["channel_dram_c"])
    for _ in range(int(parameters["channel_sections"])):
        abcd = abcd @ section
    return abcd @ shunt_element(jw * pad_capacitance_f)


def abcd_to_s21(abcd, port_impedance=PORT_IMPEDANCE):
    """S21 of ABCD matrices between equal real ports (ohm).

    S21 = 2 / (A + B/Z0 + C Z0 + D) ("Microwave Engineering", Pozar,
    Sec. 4.4, Table 4.2).
    """
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 2 / (a + b / port_impedance + c * port_impedance + d)


def network(freq_hz, parameters=None, pad_capacitance_f=PAD_CAPACITANCE):
    """The channel as a scikit-rf Network between 40 ohm ports, port 1 at the
    DRAM and port 2 at the pad, with both end capacitances included."""
    abcd = ladder_abcd(freq_hz, parameters, pad_capacitance_f)
    frequency = rf.Frequency.from_f(np.atleast_1d(freq_hz), unit="hz")
    return rf.Network(frequency=frequency, s=rf.network.a2s(abcd, PORT_IMPEDANCE),
                      z0=PORT_IMPEDANCE, name="channel")


def s21(freq_hz, parameters=None, pad_capacitance_f=PAD_CAPACITANCE):
    """Complex S21 of the channel between 40 ohm ports at freq_hz (Hz)."""
    return abcd_to_s21(ladder_abcd(freq_hz, parameters, pad_capacitance_f))


def insertion_loss_db(freq_hz, parameters=None, pad_capacitance_f=PAD_CAPACITANCE):
    """Insertion loss (dB, positive) of the channel between 40 ohm ports."""
    return -20 * np.log10(np.abs(s21(freq_hz, parameters, pad_capacitance_f)))


def phase_delay_s(freq_hz, parameters=None, pad_capacitance_f=PAD_CAPACITANCE):
    """Phase delay (s) of S21 at freq_hz (Hz), unwrapped from 1 MHz upward."""
    freq_hz = float(freq_hz)
    grid = np.linspace(1e6, freq_hz, max(64, int(freq_hz / 50e6)))
    phase = np.unwrap(np.angle(s21(grid, parameters, pad_capacitance_f)))
    return -phase[-1] / (2 * np.pi * freq_hz)


def source_pulse(time_s, ui_s, edge_s):
    """Source pulse of 1 V (EMF) with linear ramps of edge_s (10 to 90 %),
    starting its rise at t = 0 and 1 UI wide between its 50 % points."""
    ramp = edge_s / 0.8
    rise = np.clip(time_s / ramp, 0, 1)
    fall = np.clip((time_s - ui_s) / ramp, 0, 1)
    return rise - fall


def pulse_response(ui_s, edge_s, dt_s, span_s=20e-9, parameters=None,
                   pad_capacitance_f=PAD_CAPACITANCE, amplitude_v=1.0):
    """Pad voltage (V) for a 1 UI pulse of amplitude_v (EMF) from a 40 ohm
    source into 40 ohm, by FFT. Returns (time_s, volts) on a grid of dt_s,
    with t = 0 where the source starts to rise.

    The load voltage is S21/2 of the source EMF between equal ports
    ("Microwave Engineering", Pozar, Sec. 4.3). span_s must hold the whole
    tail, because the FFT wraps it around.
    """
    if dt_s <= 0 or ui_s <= 0 or edge_s <= 0 or span_s <= ui_s:
        raise ChannelError(f"pulse_response: bad arguments ui={ui_s} edge={edge_s} dt={dt_s} span={span_s}")
    count = int(round(span_s / dt_s))
    time_s = np.arange(count) * dt_s
    source = amplitude_v * source_pulse(time_s, ui_s, edge_s)
    freq_hz = np.fft.rfftfreq(count, dt_s)
    transfer = s21(freq_hz, parameters, pad_capacitance_f) / 2
    return time_s, np.fft.irfft(np.fft.rfft(source) * transfer, count)


SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
"""
LOG_FAILURES = re.compile(r"abort|error|singular|timestep too small", re.IGNORECASE)


def write_pulse_deck(folder, ui_s=125e-12, edge_s=25e-12, dt_s=0.25e-12, stop_s=3e-9,
                     pad_capacitance_f=PAD_CAPACITANCE):
    """Write the ngspice deck of the ladder's pulse response into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    ramp = edge_s / 0.8
    deck = f"""* Channel pulse response
.include {CHANNEL_NETLIST}

* Bench source and load
Vsource source 0 PWL(0 0 {ramp:.6g} 1 {ui_s:.6g} 1 {ui_s + ramp:.6g} 0)
Rsource source dram {PORT_IMPEDANCE:g}
Xchannel dram pad channel
Cpad pad 0 {pad_capacitance_f:.6g}
Rload pad 0 {PORT_IMPEDANCE:g}

.tran {dt_s:.6g} {stop_s:.6g} 0 {dt_s:.6g}
.control
run
wrdata pulse.txt v(pad)
quit
.endc
.end
"""
    (folder / "channel_pulse.sp").write_text(deck)
    return folder / "channel_pulse.sp"


def simulate_pulse(folder, **settings):
    """Run ngspice on the pulse deck in folder. Returns (time_s, volts) at the
    pad, and fails on a missing simulator, an error in the log or no data."""
    deck = write_pulse_deck(folder, **settings)
    folder = deck.parent
    output = folder / "pulse.txt"
    output.unlink(missing_ok=True)
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                             text=True, timeout=600)
    except FileNotFoundError:
        raise ChannelError("ngspice not found on PATH") from None
    log = run.stdout + run.stderr
    (folder / "channel_pulse.log").write_text(log)
    bad = [line for line in log.splitlines() if LOG_FAILURES.search(line)]
    if run.returncode != 0 or bad:
        raise ChannelError(f"ngspice failed (exit {run.returncode}): {' | '.join(bad[:5])}")
    if not output.is_file():
        raise ChannelError(f"ngspice wrote no {output}")
    data = np.loadtxt(output, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] < 2:
        raise ChannelError(f"{output} holds {data.shape[0]} rows, too few for a pulse")
    return data[:, 0], data[:, 1]


def compare_pulse(folder, ui_s=125e-12, edge_s=25e-12, dt_s=0.25e-12, stop_s=3e-9):
    """Compare the ngspice pulse of the ladder with the FFT pulse of its S21.
    Returns a dict of figures (V, ps, % of the FFT peak)."""
    spice_time, spice_volts = simulate_pulse(folder, ui_s=ui_s, edge_s=edge_s, dt_s=dt_s, stop_s=stop_s)
    model_time, model_volts = pulse_response(ui_s, edge_s, dt_s)
    window = model_time <= spice_time[-1]
    model_time, model_volts = model_time[window], model_volts[window]
    spice_on_grid = np.interp(model_time, spice_time, spice_volts)

    model_peak = model_volts.max()
    spice_peak = spice_on_grid.max()
    return {
        "pulse_peak_fft_v": model_peak,
        "pulse_peak_spice_v": spice_peak,
        "pulse_peak_error_pct": 100 * (spice_peak - model_peak) / model_peak,
        "pulse_peak_time_fft_ps": 1e12 * model_time[model_volts.argmax()],
        "pulse_peak_time_spice_ps": 1e12 * model_time[spice_on_grid.argmax()],
        "pulse_shape_error_pct": 100 * np.abs(spice_on_grid - model_volts).max() / model_peak,
    }


def plot_insertion_loss(path, parameters=None):
    """Generate the insertion loss plot (0 to 16 GHz, 4 GHz marked) as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq_hz = np.linspace(0, 16e9, 321)
    loss = insertion_loss_db(freq_hz, parameters)
    nyquist = float(insertion_loss_db(4e9, parameters)[0])

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(freq_hz / 1e9, loss, color="tab:blue")
    axes.plot([4], [nyquist], "o", color="tab:red")
    axes.annotate(f"{nyquist:.2f} dB at 4 GHz", (4, nyquist), xytext=(6, nyquist - 1.5),
                  arrowprops={"arrowstyle": "-", "color": "tab:red"})
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Insertion loss (dB)")
    axes.set_xlim(0, 16)
    axes.set_ylim(0, None)
    axes.grid(True, alpha=0.4)
    axes.set_title("Channel with 200 fF at each end, 40 ohm ports", fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel ladder model")
    parser.add_argument("--plot", metavar="PNG", help="write the insertion loss plot")
    parser.add_argument("--compare", metavar="FOLDER", nargs="?", const="",
                        help="run the ngspice pulse in FOLDER ($SIGNOFF_DIR or build/channel/pulse) and compare")
    arguments = parser.parse_args(argv)

    try:
        parameters = read_parameters()
        nyquist = np.array([4e9])
        gamma, impedance = propagation_constant(series_impedance(parameters, nyquist),
                                                shunt_admittance(parameters, nyquist))
        print(f"channel_il_4ghz_db = {insertion_loss_db(nyquist, parameters)[0]:.4f}")
        print(f"channel_impedance_4ghz_ohm = {abs(impedance[0]):.2f}")
        print(f"channel_section_delay_4ghz_ps = {1e12 * gamma[0].imag / (2 * np.pi * 4e9):.4f}")
        print(f"channel_phase_delay_4ghz_ps = {1e12 * phase_delay_s(4e9, parameters):.3f}")
        if arguments.plot:
            print(f"writing {plot_insertion_loss(arguments.plot, parameters)}", file=sys.stderr)
        if arguments.compare is not None:
            folder = arguments.compare or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "channel" / "pulse"
            print(f"running ngspice in {folder}", file=sys.stderr)
            for name, value in compare_pulse(folder).items():
                print(f"{name} = {value:.4f}")
    except ChannelError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
