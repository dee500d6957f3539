"""Two-port model of the calibrated LNA: its parameters from block admittances and noise"""

from dataclasses import asdict, dataclass

import numpy as np
from scipy import optimize

from .measure import BOLTZMANN, T0, MeasurementError, band


class FitError(ValueError):
    """The model cannot be fitted to the data given."""


@dataclass
class Parameters:
    """Parameters of model/arona_lna.va, in SI units."""

    gin: float
    cin: float
    rcin: float
    gm: float
    fpole: float
    rout: float
    cout: float
    vnoise: float
    inoise: float

    def model_card(self, name="arona_lna_fit"):
        values = " ".join(f"{key}={value:.9g}" for key, value in asdict(self).items())
        return f".model {name} arona_lna {values}"

    def input_admittance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return self.gin + 1j * omega * self.cin / (1 + 1j * omega * self.cin * self.rcin)

    def figures(self):
        """The parameters in the units of the datasheet."""
        return {
            "gin_ms": self.gin * 1e3, "cin_ff": self.cin * 1e15, "rcin_ohm": self.rcin, "gm_ms": self.gm * 1e3,
            "fpole_ghz": self.fpole * 1e-9, "rout_ohm": self.rout, "cout_ff": self.cout * 1e15,
            "vnoise_nv": self.vnoise * 1e9, "inoise_pa": self.inoise * 1e12,
        }


def _columns(*arrays):
    arrays = [np.asarray(array, dtype=complex) for array in arrays]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size == 0:
        raise FitError("the port vectors differ in length or are empty")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError("a port vector is not finite")
    return arrays


def admittance(first, second):
    """Y-parameters from two drives, each a tuple (V1, V2, I1, I2) of port voltages and currents into the ports.

    Y = I V^-1 at each frequency, so the drives need only be independent, not ideal.
    """
    v1a, v2a, i1a, i2a, v1b, v2b, i1b, i2b = _columns(*first, *second)
    voltage = np.stack([np.stack([v1a, v1b], -1), np.stack([v2a, v2b], -1)], -2)
    current = np.stack([np.stack([i1a, i1b], -1), np.stack([i2a, i2b], -1)], -2)
    if np.any(np.abs(np.linalg.det(voltage)) < 1e-12 * np.max(np.abs(voltage)) ** 2):
        raise FitError("the two drives are not independent")
    return current @ np.linalg.inv(voltage)


def cascade(first, second):
    """Y-parameters of two two-ports in series, the inner node eliminated."""
    first, second = np.asarray(first, dtype=complex), np.asarray(second, dtype=complex)
    if first.shape != second.shape or first.shape[1:] != (2, 2):
        raise FitError("the two admittance sets differ in shape")
    inner = first[:, 1, 1] + second[:, 0, 0]
    if np.any(np.abs(inner) == 0):
        raise FitError("the inner node has no admittance")
    y = np.empty_like(first)
    y[:, 0, 0] = first[:, 0, 0] - first[:, 0, 1] * first[:, 1, 0] / inner
    y[:, 0, 1] = -first[:, 0, 1] * second[:, 0, 1] / inner
    y[:, 1, 0] = -second[:, 1, 0] * first[:, 1, 0] / inner
    y[:, 1, 1] = second[:, 1, 1] - second[:, 1, 0] * second[:, 0, 1] / inner
    return y


def fit_shunt(frequency, admittance_values, low, high):
    """Conductance and capacitance of G + jwC by least squares over [low, high]."""
    frequency, values = _inside(frequency, admittance_values, low, high, 2)
    omega = 2 * np.pi * frequency
    conductance = float(np.mean(values.real))
    capacitance = float(np.sum(values.imag * omega) / np.sum(omega ** 2))
    if conductance <= 0:
        raise FitError(f"the fitted conductance {conductance:g} S is not positive")
    return conductance, max(capacitance, 0.0)


def fit_input(frequency, admittance_values, low, high, tolerance=0.1):
    """gin, cin and rcin of gin + jwC / (1 + jwRC) fitted to Y11 over [low, high].

    The capacitance's series resistance stands for the gates' resistance and the
    phase of the Miller gain, which make the input conductance rise with frequency.
    """
    frequency, values = _inside(frequency, admittance_values, low, high, 3)
    omega = 2 * np.pi * frequency
    scale = np.max(np.abs(values))

    def shape(x):
        return x[0] * scale + 1j * omega * x[1] * 1e-12 / (1 + 1j * omega * x[1] * 1e-12 * x[2])

    def residual(x):
        error = (shape(x) - values) / scale
        return np.concatenate([error.real, error.imag])

    start = [values[0].real / scale, max(values[-1].imag / omega[-1] * 1e12, 0.01), 1.0]
    if start[0] <= 0:
        raise FitError(f"the input conductance {values[0].real:g} S is not positive")
    result = optimize.least_squares(residual, start, bounds=([1e-6, 1e-3, 1e-3], [1e3, 1e3, 1e4]), max_nfev=400)
    return _checked(result, shape, values, tolerance, "input"), result.x * [scale, 1e-12, 1]


def _inside(frequency, values, low, high, least):
    values = _columns(values)[0]
    if values.shape != np.shape(frequency):
        raise FitError("frequencies and values differ in length")
    try:
        frequency, values = band(frequency, values, low, high)
    except MeasurementError as error:
        raise FitError(str(error)) from None
    if frequency.size < least:
        raise FitError(f"fewer than {least} points between {low:g} and {high:g} Hz")
    return frequency, values


def _checked(result, shape, values, tolerance, what):
    if not result.success:
        raise FitError(f"the {what} fit did not converge: {result.message}")
    worst = float(np.max(np.abs(shape(result.x) - values) / np.abs(values)))
    if worst > tolerance:
        raise FitError(f"the {what} fit misses by {100 * worst:.1f}%, more than {100 * tolerance:.0f}%")
    return worst


def fit_transfer(frequency, transadmittance, low, high, tolerance=0.1):
    """gm and pole of gm / (1 + jf/fp) fitted to Y21 over [low, high].

    A positive gm draws current into the output port as the input rises, so the
    two-port inverts. The fit is made on the complex values, so magnitude and phase
    both count. It fails when the solver does not converge or the worst relative
    error exceeds `tolerance`.
    """
    frequency, values = _inside(frequency, transadmittance, low, high, 3)
    scale = np.max(np.abs(values))

    def shape(x):
        return x[0] * scale / (1 + 1j * frequency / (x[1] * high))

    def residual(x):
        error = (shape(x) - values) / scale
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, [np.abs(values[0]) / scale, 2.0], bounds=([1e-6, 1e-3], [1e3, 1e3]),
                                    max_nfev=200)
    _checked(result, shape, values, tolerance, "gain")
    return float(result.x[0] * scale), float(result.x[1] * high)


def source_network(frequency, resistance, dc_block, pad):
    """Thevenin impedance and voltage ratio, at the pad node, of a source resistance
    behind a DC block and loaded by the pad capacitance."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    series = resistance + 1 / (1j * omega * dc_block)
    shunt = 1 / (1j * omega * pad)
    return series * shunt / (series + shunt), shunt / (series + shunt)


def fit_noise(frequency, resistances, input_noise, input_admittance, dc_block, pad):
    """White vnoise and inoise, uncorrelated, from source-referred noise densities.

    input_noise[k] is the noise density (V/sqrt(Hz)) referred to the source voltage with
    source resistance resistances[k] at 290 K, at each frequency. The noise voltage sits
    behind the input admittance Yin, at the sensing gates, so the model's share is
    (vn^2 |1 + Zth Yin|^2 + in^2 |Zth|^2) / |H|^2 beside the source's own 4 k T0 Rs. The
    two squares are found by non-negative least squares, each equation weighted by its
    own total.
    """
    frequency = np.asarray(frequency, dtype=float)
    rows, targets = [], []
    if len(resistances) != len(input_noise) or not resistances:
        raise FitError("each source resistance needs its noise densities")
    for resistance, density in zip(resistances, input_noise):
        density = np.asarray(density, dtype=float)
        if density.shape != frequency.shape or not np.all(np.isfinite(density)) or np.any(density <= 0):
            raise FitError(f"the noise densities at {resistance:g} ohm are missing, garbled or not positive")
        impedance, ratio = source_network(frequency, resistance, dc_block, pad)
        excess = density ** 2 - 4 * BOLTZMANN * T0 * resistance
        weight = 1 / density ** 2
        voltage_share = np.abs(1 + impedance * input_admittance) ** 2
        rows.append(np.column_stack([weight * voltage_share, weight * np.abs(impedance) ** 2]) / np.abs(ratio)[:, None] ** 2)
        targets.append(weight * excess)
    squares, _ = optimize.nnls(np.vstack(rows) * 1e18, np.concatenate(targets))
    squares = squares * 1e18
    if not np.all(np.isfinite(squares)) or not np.any(squares > 0):
        raise FitError("the noise fit found no noise")
    return float(np.sqrt(squares[0])), float(np.sqrt(squares[1]))


def fit(frequency, y_core, y_buffer, noise_frequency, resistances, input_noise, dc_block, pad, band=(0.1e9, 1.6e9)):
    """Every parameter: core and buffer admittances in cascade, then the noise."""
    y = cascade(y_core, y_buffer)
    low, high = band
    _, (gin, cin, rcin) = fit_input(frequency, y[:, 0, 0], low, high)
    output_conductance, cout = fit_shunt(frequency, y[:, 1, 1], low, high)
    gm, fpole = fit_transfer(frequency, y[:, 1, 0], low, high)
    parameters = Parameters(gin=gin, cin=cin, rcin=rcin, gm=gm, fpole=fpole, rout=1 / output_conductance, cout=cout,
                            vnoise=0.0, inoise=0.0)
    parameters.vnoise, parameters.inoise = fit_noise(noise_frequency, resistances, input_noise,
                                                     parameters.input_admittance(noise_frequency), dc_block, pad)
    return parameters


def noise_parameters(parameters, frequency, z0=50.0):
    """Fmin (dB), optimum source reflection and Rn of the model at its own pins.

    In chain form the series source is vnoise and the shunt source is inoise plus
    Yin vnoise, so the correlation admittance is Yin itself.
    """
    four_kt = 4 * BOLTZMANN * T0
    rn = parameters.vnoise ** 2 / four_kt
    if rn <= 0:
        raise FitError("the model has no noise voltage, so its noise parameters are undefined")
    correlation = parameters.input_admittance(frequency)
    uncorrelated = parameters.inoise ** 2 / four_kt
    optimum = np.sqrt(uncorrelated / rn + correlation.real ** 2) - 1j * correlation.imag
    nfmin = 1 + 2 * rn * (optimum.real + correlation.real)
    gamma = (1 / z0 - optimum) / (1 / z0 + optimum)
    return 10 * np.log10(nfmin), gamma, np.full(np.shape(frequency), rn)
