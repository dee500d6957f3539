"""RF figures from ngspice vectors"""

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasurementError(ValueError):
    """A figure cannot be taken from the data given."""


def reflection(port_voltage, source=1.0):
    """S11 of a port driven through 50 ohm by a source of amplitude `source`: 2 V1 / Vs - 1."""
    return 2 * np.asarray(port_voltage, dtype=complex) / source - 1


def two_port(frequency, v1_drive1, v2_drive1, v1_drive2, v2_drive2, source=1.0):
    """S-parameters of a two-port driven in turn from each 50 ohm port.

    The port voltages are taken at the port node, behind the 50 ohm source resistor,
    with an AC source of amplitude `source`: S11 = 2 V1 / Vs - 1 and S21 = 2 V2 / Vs.
    """
    arrays = [np.asarray(values, dtype=complex) for values in (v1_drive1, v2_drive1, v1_drive2, v2_drive2)]
    frequency = np.asarray(frequency, dtype=float)
    if any(array.shape != frequency.shape for array in arrays) or frequency.size < 2:
        raise MeasurementError("port voltages and frequencies differ in length")
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = reflection(arrays[0], source)
    s[:, 1, 0] = 2 * arrays[1] / source
    s[:, 0, 1] = 2 * arrays[2] / source
    s[:, 1, 1] = reflection(arrays[3], source)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def rollett(network):
    """Rollett K and |Delta| at each frequency."""
    s = network.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    return np.real(network.stability), delta


def db20(values):
    return 20 * np.log10(np.abs(values))


def band(frequency, values, low, high):
    """The values whose frequency lies within [low, high]; the band must hold at least two points."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two points between {low:g} and {high:g} Hz")
    return frequency[inside], values[inside]


def worst(labels, values, sense):
    """The worst of unequal values and its label: sense 'min' takes the lowest, 'max' the highest."""
    values = np.asarray(values, dtype=float)
    if len(labels) != values.size or values.size == 0:
        raise MeasurementError("labels and values differ in length, or are empty")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value is not finite")
    if sense == "min":
        index = int(np.argmin(values))
    elif sense == "max":
        index = int(np.argmax(values))
    else:
        raise MeasurementError(f"sense must be 'min' or 'max', not {sense!r}")
    return labels[index], float(values[index])


def band_worst(frequency, values, low, high, sense):
    """The worst value within [low, high] and the frequency where it falls."""
    band_frequency, band_values = band(frequency, values, low, high)
    return worst(list(band_frequency), band_values, sense)


def noise_figure(input_noise, source_resistance=50.0, source_temperature=T0):
    """NF in dB from the input-referred noise voltage density (V/sqrt(Hz)) of .noise.

    The source resistor must itself be simulated at source_temperature, so that its own
    share of the input-referred noise is exactly 4 k T0 R.
    """
    density = np.asarray(input_noise, dtype=float)
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("input noise must be positive and finite")
    return 10 * np.log10(density ** 2 / (4 * BOLTZMANN * source_temperature * source_resistance))


def phasor(time, signal, frequency, cycles):
    """Complex amplitude of one tone over the last `cycles` whole periods of a transient.

    The waveform is resampled uniformly and fitted with a mean, a cosine and a sine,
    so a tone peak A at phase p returns A exp(j p), referred to cos(2 pi f t).
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 8:
        raise MeasurementError("time and signal differ in length, or are too short")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    span = cycles / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasurementError(f"the transient is shorter than {cycles} periods at {frequency:g} Hz")
    samples = max(64 * cycles, 256)
    grid = time[-1] - span + (np.arange(samples) + 0.5) * span / samples
    values = np.interp(grid, time, signal)
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(angle), np.sin(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(coefficients[1], -coefficients[2])


def input_p1db(input_dbm, output_dbm):
    """Input 1 dB compression point, interpolated where the gain first falls 1 dB below
    its small-signal value (the gain at the lowest input power)."""
    input_dbm, output_dbm = np.asarray(input_dbm, dtype=float), np.asarray(output_dbm, dtype=float)
    if input_dbm.size != output_dbm.size or input_dbm.size < 3:
        raise MeasurementError("need at least three input powers, each with its output")
    order = np.argsort(input_dbm)
    input_dbm, output_dbm = input_dbm[order], output_dbm[order]
    gain = output_dbm - input_dbm
    drop = gain[0] - gain
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        raise MeasurementError(f"the gain never fell 1 dB up to {input_dbm[-1]:g} dBm")
    upper = beyond[0]
    if upper == 0:
        raise MeasurementError("the gain is already compressed at the lowest power")
    lower = upper - 1
    share = (1.0 - drop[lower]) / (drop[upper] - drop[lower])
    return float(input_dbm[lower] + share * (input_dbm[upper] - input_dbm[lower]))


def dbm(amplitude, resistance=50.0):
    """Power in dBm of a sine of peak amplitude across a resistance."""
    return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * resistance) / 1e-3)
