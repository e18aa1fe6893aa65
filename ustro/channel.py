"""Package trace between the pads and the modulator, and its ngspice ladder."""

from functools import lru_cache
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "channel" / "trace.sp"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"
COMMAND = "python3 -m ustro.channel"

LIGHT_SPEED = 299792458.0
NYQUIST = 12.5e9
Z0 = 50.0

# line
LENGTH = 15e-3
LINE_LOSS_DB = 5.0
EPS_R = 3.5
TAN_DELTA = 0.015

# per metre
R_DC = 100.0
CAPACITANCE = np.sqrt(EPS_R) / (Z0 * LIGHT_SPEED)


def line_delay(length):
    return length * np.sqrt(EPS_R) / LIGHT_SPEED


DELAY = line_delay(LENGTH)

# Debye poles spread evenly in log frequency between these two
DEBYE_LOW = 1e6
DEBYE_HIGH = 1e12

# The constants are evaluated at 1 kHz for the DC point, where the line's
# characteristic impedance would otherwise be infinite.
DC_STANDIN = 1e3

# pads, driver and modulator
SOURCE_OHMS = 50.0
PAD_FARADS = 150e-15
MODULATOR_OHMS = 50.0
MODULATOR_FARADS = 100e-15

# ladder
SECTIONS = 10
LADDER_DELAY = 15e-12
SKIN_BRANCHES = 4
DIELECTRIC_BRANCHES = 3
FIT_LOW = 20e6
FIT_HIGH = 50e9
REFLECTION_WEIGHT = 0.3


def frequency_grid(step=10e6, stop=200e9):
    """Uniform grid from DC, as the inverse FFT wants it."""
    return skrf.Frequency(0.0, stop, int(round(stop / step)) + 1, unit="Hz")


def _f(f):
    return np.maximum(np.asarray(f, dtype=float), DC_STANDIN)


# Djordjevic-Sarkar permittivity, scaled to EPS_R and TAN_DELTA at Nyquist
def _debye_shape(f):
    f = np.asarray(f, dtype=float)
    return np.log((DEBYE_HIGH + 1j * f) / (DEBYE_LOW + 1j * f)) / np.log(DEBYE_HIGH / DEBYE_LOW)


_SHAPE_NYQUIST = _debye_shape(NYQUIST)
EPS_SPREAD = -TAN_DELTA * EPS_R / _SHAPE_NYQUIST.imag
EPS_INFINITY = EPS_R - EPS_SPREAD * _SHAPE_NYQUIST.real


def permittivity(f):
    return EPS_INFINITY + EPS_SPREAD * _debye_shape(f)


# series impedance and shunt admittance per metre
def conductor_impedance(f, skin):
    """R_DC at low frequency, skin * (1 + j) * sqrt(f) once the skin depth is thin."""
    return np.sqrt(R_DC**2 + 2j * skin**2 * _f(f))


def external_inductance(skin):
    # The skin effect's internal inductance is counted in Z0 and DELAY at
    # Nyquist, so the line is 50 ohm where it matters rather than at 1 THz.
    internal = conductor_impedance(NYQUIST, skin).imag / (2 * np.pi * NYQUIST)
    return Z0**2 * CAPACITANCE - internal


def series_impedance(f, skin):
    f = _f(f)
    return conductor_impedance(f, skin) + 2j * np.pi * f * external_inductance(skin)


def shunt_admittance(f):
    f = _f(f)
    return 2j * np.pi * f * CAPACITANCE * permittivity(f) / EPS_R


def line(frequency, skin=None, length=LENGTH):
    """One side of the pair, 50 ohm ports."""
    skin = skin_coefficient() if skin is None else skin
    impedance = series_impedance(frequency.f, skin)
    admittance = shunt_admittance(frequency.f)
    medium = skrf.media.DefinedGammaZ0(
        frequency,
        z0_port=Z0,
        z0=np.sqrt(impedance / admittance),
        gamma=np.sqrt(impedance * admittance),
    )
    return medium.line(length, unit="m", name="trace")


def loss_db(network, f=NYQUIST):
    s21 = network.s[:, 1, 0]
    return float(np.interp(f, network.f, -20 * np.log10(np.abs(s21))))


@lru_cache(maxsize=None)
def skin_coefficient():
    """Skin resistance in ohm per metre per root hertz, set for LINE_LOSS_DB at Nyquist."""
    nyquist = skrf.Frequency(NYQUIST, NYQUIST, 1, unit="Hz")
    return brentq(lambda skin: loss_db(line(nyquist, skin)) - LINE_LOSS_DB, 0.0, 1.0, xtol=1e-12)


def loss_split(f=NYQUIST, length=LENGTH):
    """Attenuation in dB at f from DC resistance, skin effect and dielectric."""
    to_db = 20 / np.log(10) * length
    resistance = conductor_impedance(f, skin_coefficient()).real
    conductance = shunt_admittance(f).real
    return (float(R_DC / (2 * Z0) * to_db),
            float((resistance - R_DC) / (2 * Z0) * to_db),
            float(conductance * Z0 / 2 * to_db))


def loaded(frequency, source_ohms=SOURCE_OHMS, pad_farads=PAD_FARADS,
           modulator_ohms=MODULATOR_OHMS, modulator_farads=MODULATOR_FARADS, length=LENGTH):
    """Pad, line and modulator.

    Port 1 is referred to the driver's back-termination and port 2 to the
    modulator's resistor, so S21 is the loss from the driver to the modulator.
    """
    medium = skrf.media.DefinedGammaZ0(frequency, z0_port=Z0, z0=Z0)
    network = (medium.shunt_capacitor(pad_farads)
               ** line(frequency, length=length)
               ** medium.shunt_capacitor(modulator_farads))
    network.renormalize([source_ohms, modulator_ohms])
    return network


def modulator_transfer(frequency, modulator_ohms=MODULATOR_OHMS, modulator_farads=MODULATOR_FARADS,
                       length=LENGTH):
    """Modulator voltage over pad voltage with the line in place."""
    abcd = line(frequency, length=length).a
    load = 1 / modulator_ohms + 2j * np.pi * frequency.f * modulator_farads
    return 1 / (abcd[:, 0, 0] + abcd[:, 0, 1] * load)


# stretched line
def _at_nyquist():
    return skrf.Frequency(NYQUIST, NYQUIST, 1, unit="Hz")


def line_loss_db(length):
    """Loss of the line alone at Nyquist between 50 ohm ports."""
    return loss_db(line(_at_nyquist(), length=length))


def loaded_loss_db(length):
    """Loss from the driver's 50 ohm through pad, line and modulator at Nyquist, as the stated 5.55 dB."""
    return loss_db(loaded(_at_nyquist(), length=length))


def _length_for(loss, target_db, name):
    if not np.isfinite(target_db):
        raise ValueError(f"{name} must be a finite number of dB, got {target_db!r}")
    shortest, longest = LENGTH / 100, LENGTH * 20
    if not loss(shortest) < target_db < loss(longest):
        raise ValueError(f"{name} of {target_db:g} dB lies outside {loss(shortest):.2f} to "
                         f"{loss(longest):.1f} dB, the line from {shortest * 1e3:g} to {longest * 1e3:g} mm")
    return brentq(lambda length: loss(length) - target_db, shortest, longest, xtol=1e-9)


def length_for_line_loss(target_db):
    """Line length in metres at which the line alone loses target_db at Nyquist."""
    return _length_for(line_loss_db, target_db, "line loss")


def length_for_loaded_loss(target_db):
    """Line length in metres at which pad, line and modulator lose target_db at Nyquist."""
    return _length_for(loaded_loss_db, target_db, "loaded loss")


# pulse response by inverse FFT
def trapezoid_spectrum(f, width, rise, start=0.0):
    """Unit pulse with linear edges, width at half height, first edge starting at start."""
    centre = start + rise / 2 + width / 2
    return width * np.sinc(f * width) * np.sinc(f * rise) * np.exp(-2j * np.pi * f * centre)


def pulse_response(frequency, s21, width=40e-12, rise=5e-12, start=100e-12, oversample=8):
    """Voltage across the far 50 ohm from a unit pulse behind the near 50 ohm."""
    step = frequency.f[1] - frequency.f[0]
    spectrum = trapezoid_spectrum(frequency.f, width, rise, start) * s21 / 2
    points = 2 * (len(spectrum) - 1) * oversample
    voltage = np.fft.irfft(spectrum, points) * points * step
    return np.arange(points) / (points * step), voltage


# ladder: bulk delay in a T line, then the lossy remainder in RLGC sections
def _branch_sum(f, corners, values):
    ratio = 1j * np.asarray(f)[:, None] / corners
    return (ratio / (1 + ratio)) @ values


def _fit_branches(f, target_real, target_imag, real_scale, imag_scale, count, start_corner, stop_corner,
                  extra=None):
    # Corners and values are fitted on a log scale. With extra, the fit also
    # adds j*omega times a capacitance, started from extra.
    def residual(x):
        offset = 0 if extra is None else 1
        fit = _branch_sum(f, np.exp(x[offset:offset + count]), np.exp(x[offset + count:]))
        if extra is not None:
            fit = fit + 2j * np.pi * f * np.exp(x[0])
        return np.concatenate([(fit.real - target_real) / real_scale, (fit.imag - target_imag) / imag_scale])

    corners = np.log(np.geomspace(start_corner, stop_corner, count))
    values = np.log(np.full(count, np.abs(target_real).max() / count))
    start = np.concatenate([corners, values] if extra is None else [[np.log(extra)], corners, values])
    return least_squares(residual, start).x


def _section(f, ladder):
    omega = 2 * np.pi * f
    series = (ladder["r_dc"] + 1j * omega * ladder["inductance"]
              + _branch_sum(f, ladder["skin_corners"], ladder["skin_ohms"]))
    shunt = (1j * omega * ladder["capacitance"]
             + _branch_sum(f, ladder["dielectric_corners"], ladder["dielectric_siemens"]))
    return series / SECTIONS, shunt / SECTIONS


def _abcd_series(impedance):
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.moveaxis(np.array([[one, impedance], [zero, one]]), -1, 0)


def _abcd_shunt(admittance):
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.moveaxis(np.array([[one, zero], [admittance, one]]), -1, 0)


def _abcd_delay(f, delay):
    phase = 2j * np.pi * f * delay
    return np.moveaxis(np.array([[np.cosh(phase), Z0 * np.sinh(phase)],
                                 [np.sinh(phase) / Z0, np.cosh(phase)]]), -1, 0)


def ladder_abcd(f, ladder):
    """T line, then half shunt, SECTIONS series arms with full shunts between, half shunt."""
    f = _f(f)
    series, shunt = _section(f, ladder)
    inner = _abcd_series(series) @ _abcd_shunt(shunt)
    body = np.linalg.matrix_power(inner, SECTIONS - 1) @ _abcd_series(series)
    half = _abcd_shunt(shunt / 2)
    return _abcd_delay(f, ladder["bulk_delay"]) @ half @ body @ half


def _s_from_abcd(abcd):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    denominator = a + b / Z0 + c * Z0 + d
    return 2 / denominator, (a + b / Z0 - c * Z0 - d) / denominator


def ladder_network(frequency, ladder=None):
    ladder = fit_ladder() if ladder is None else ladder
    return skrf.Network(frequency=frequency, a=ladder_abcd(frequency.f, ladder), z0=Z0, name="ladder")


@lru_cache(maxsize=None)
def _fit_ladder_cached(length):
    skin = skin_coefficient()
    delay = line_delay(length)
    if not delay > LADDER_DELAY:
        raise ValueError(f"a {length * 1e3:g} mm line has less delay than the ladder's {LADDER_DELAY * 1e12:g} ps")
    f = np.geomspace(FIT_LOW, 2 * FIT_HIGH, 300)
    impedance = series_impedance(f, skin) * length
    admittance = shunt_admittance(f) * length

    # skin branches against the conductor's excess over R_DC
    excess = (conductor_impedance(f, skin) - R_DC) * length
    x = _fit_branches(f, excess.real, excess.imag, impedance.real, np.abs(impedance),
                      SKIN_BRANCHES, 50e6, 100e9)
    skin_corners, skin_ohms = np.exp(x[:SKIN_BRANCHES]), np.exp(x[SKIN_BRANCHES:])

    # dielectric branches and the capacitance left at high frequency
    x = _fit_branches(f, admittance.real, admittance.imag, admittance.real, admittance.imag,
                      DIELECTRIC_BRANCHES, 300e6, 100e9, extra=CAPACITANCE * length)
    high_capacitance = np.exp(x[0])
    dielectric_corners = np.exp(x[1:1 + DIELECTRIC_BRANCHES])
    dielectric_siemens = np.exp(x[1 + DIELECTRIC_BRANCHES:])

    # the T line takes its share of L and C
    bulk_delay = delay - LADDER_DELAY
    bulk_share = bulk_delay / delay
    start = {
        "r_dc": R_DC * length,
        "inductance": external_inductance(skin) * length * (1 - bulk_share),
        "capacitance": high_capacitance - CAPACITANCE * length * bulk_share,
        "skin_corners": skin_corners,
        "skin_ohms": skin_ohms,
        "dielectric_corners": dielectric_corners,
        "dielectric_siemens": dielectric_siemens,
        "bulk_delay": bulk_delay,
    }

    # Refine against the line's own S21 and S11. Squeezing all the loss into
    # a sixth of the delay mismatches the ladder unless some loss moves into
    # the shunt arm, so the branch values end well away from the first fits.
    f = np.concatenate([np.geomspace(FIT_LOW, 1e9, 40, endpoint=False), np.linspace(1e9, FIT_HIGH, 200)])
    target = line(skrf.Frequency.from_f(f, unit="Hz"), skin, length)
    target_s21, target_s11 = target.s[:, 1, 0], target.s[:, 0, 0]
    scaled = ["skin_corners", "skin_ohms", "dielectric_corners", "dielectric_siemens"]
    sizes = [1, 1] + [len(start[key]) for key in scaled]
    splits = np.cumsum(sizes)[:-1]

    def unpack(x):
        parts = np.split(np.exp(x), splits)
        ladder = dict(start)
        for key, part in zip(["inductance", "capacitance", *scaled], parts):
            ladder[key] = start[key] * (part if np.ndim(start[key]) else part[0])
        return ladder

    def residual(x):
        s21, s11 = _s_from_abcd(ladder_abcd(f, unpack(x)))
        error = np.concatenate([s21 - target_s21, REFLECTION_WEIGHT * (s11 - target_s11)])
        return np.concatenate([error.real, error.imag])

    x = least_squares(residual, np.zeros(sum(sizes))).x
    return tuple(unpack(x).items())


def fit_ladder(length=LENGTH):
    return dict(_fit_ladder_cached(float(length)))


def ladder_loss_db(length=LENGTH):
    return loss_db(ladder_network(_at_nyquist(), fit_ladder(length)))


# netlist
_SUFFIXES = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k")]


def spice_value(value):
    """Four significant digits with an engineering suffix (m is milli)."""
    scale, suffix = _SUFFIXES[0]
    for candidate, candidate_suffix in _SUFFIXES:
        if abs(value) >= candidate:
            scale, suffix = candidate, candidate_suffix
    return f"{value / scale:.4g}{suffix}"


def netlist_text(ladder=None, length=LENGTH, command=COMMAND):
    ladder = fit_ladder(length) if ladder is None else ladder
    per_section = {
        "r_dc": ladder["r_dc"] / SECTIONS,
        "inductance": ladder["inductance"] / SECTIONS,
        "capacitance": ladder["capacitance"] / SECTIONS,
    }
    skin = [(ohms / SECTIONS, ohms / SECTIONS / (2 * np.pi * corner))
            for corner, ohms in zip(ladder["skin_corners"], ladder["skin_ohms"])]
    dielectric = [(SECTIONS / siemens, siemens / SECTIONS / (2 * np.pi * corner))
                  for corner, siemens in zip(ladder["dielectric_corners"], ladder["dielectric_siemens"])]
    dc_db, skin_db, dielectric_db = loss_split(length=length)

    lines = [
        f"* Generated by ustro/channel.py, do not edit by hand. Regenerate with: {command}",
        f"* One side of the package trace, {length * 1e3:.4g} mm long with {line_delay(length) * 1e12:.1f} ps of delay "
        f"and {line_loss_db(length):.3g} dB of loss at {NYQUIST / 1e9:g} GHz in 50 ohm "
        f"({dc_db:.2f} dB DC, {skin_db:.2f} dB skin, {dielectric_db:.2f} dB dielectric)",
        f"* The T line carries {ladder['bulk_delay'] * 1e12:.2f} ps of the delay "
        f"and {SECTIONS} RLGC sections carry the loss and the rest.",
        "* Values are the bench's own, so they take no rscale or cscale.",
        ".subckt trace a b vss",
        f"T1 a vss n0 vss z0={Z0:g} td={spice_value(ladder['bulk_delay'])} rel=10",
    ]

    def shunt(node, share, label):
        text = [f"C{label} {node} vss {spice_value(per_section['capacitance'] * share)}"]
        for index, (ohms, farads) in enumerate(dielectric):
            inner = f"d{label}_{index}"
            text.append(f"Rd{label}_{index} {node} {inner} {spice_value(ohms / share)}")
            text.append(f"Cd{label}_{index} {inner} vss {spice_value(farads * share)}")
        return text

    lines.append("")
    lines.append("* section 0 half shunt")
    lines += shunt("n0", 0.5, "0")
    for section in range(1, SECTIONS + 1):
        near, far = f"n{section - 1}", f"n{section}" if section < SECTIONS else "b"
        lines.append("")
        lines.append(f"* section {section}")
        lines.append(f"R{section} {near} s{section}_r {spice_value(per_section['r_dc'])}")
        lines.append(f"L{section} s{section}_r s{section}_0 {spice_value(per_section['inductance'])}")
        for index, (ohms, henries) in enumerate(skin):
            start = f"s{section}_{index}"
            end = far if index == len(skin) - 1 else f"s{section}_{index + 1}"
            lines.append(f"Rs{section}_{index} {start} {end} {spice_value(ohms)}")
            lines.append(f"Ls{section}_{index} {start} {end} {spice_value(henries)}")
        lines += shunt(far, 0.5 if section == SECTIONS else 1.0, str(section))
    lines.append(".ends trace")
    return "\n".join(lines) + "\n"


def write_netlist(path=NETLIST, length=LENGTH, command=COMMAND):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text(length=length, command=command))
    return path


# plot
def plot_loss(path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = skrf.Frequency(0.0, 40e9, 801, unit="Hz")
    curves = [("line alone", line(frequency)), ("with pads and modulator", loaded(frequency))]
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for label, network in curves:
        loss = -20 * np.log10(np.abs(network.s[:, 1, 0]))
        at_nyquist = loss_db(network)
        drawn = axes.plot(frequency.f / 1e9, loss, label=label)[0]
        axes.plot(NYQUIST / 1e9, at_nyquist, "o", color=drawn.get_color())
        above = label == "line alone"
        axes.annotate(f"{at_nyquist:.2f} dB at 12.5 GHz", (NYQUIST / 1e9, at_nyquist),
                      textcoords="offset points", xytext=(8, 6) if above else (-8, -20),
                      ha="left" if above else "right", color=drawn.get_color())
    axes.axvline(NYQUIST / 1e9, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 40)
    axes.invert_yaxis()
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Insertion loss (dB)")
    axes.set_title(f"Channel insertion loss, one side (model, made by {COMMAND})")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def main():
    write_netlist()
    plot_loss()
    nyquist = skrf.Frequency(NYQUIST, NYQUIST, 1, unit="Hz")
    print(f"line loss at 12.5 GHz (model) = {loss_db(line(nyquist)):.3f} dB")
    print(f"loaded loss at 12.5 GHz (model) = {loss_db(loaded(nyquist)):.3f} dB")
    print(f"ladder loss at 12.5 GHz (model) = {loss_db(ladder_network(nyquist)):.3f} dB")
    print(f"wrote {NETLIST.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
