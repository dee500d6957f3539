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
    return n_port(frequency, [[v1_drive1, v2_drive1], [v1_drive2, v2_drive2]], source)


def n_port(frequency, voltages, source=1.0):
    """S-parameters of an N-port driven in turn from each 50 ohm port.

    voltages[k][j] is the voltage at port j's node while port k is driven through 50 ohm
    by an AC source of amplitude `source`, the other ports ending in 50 ohm:
    Skk = 2 Vk / Vs - 1 and Sjk = 2 Vj / Vs.
    """
    frequency = np.asarray(frequency, dtype=float)
    count = len(voltages)
    if count == 0 or any(len(drive) != count for drive in voltages):
        raise MeasurementError(f"need the voltages of every port for each of {count} drives")
    arrays = [[np.asarray(values, dtype=complex) for values in drive] for drive in voltages]
    shapes = {array.shape for drive in arrays for array in drive}
    if frequency.ndim != 1 or frequency.size < 2 or shapes != {frequency.shape}:
        raise MeasurementError("port voltages and frequencies differ in length")
    if not np.isfinite(source) or source == 0:
        raise MeasurementError(f"source amplitude {source!r} is not usable")
    s = 2 * np.stack([np.stack(drive, axis=-1) for drive in arrays], axis=-1) / source
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(frequency))):
        raise MeasurementError("a port voltage or frequency is not finite")
    s[:, range(count), range(count)] -= 1
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def rollett(network):
    """Rollett K and |Delta| at each frequency."""
    s = network.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    return np.real(network.stability), delta


def mixed_mode(network):
    """Mixed-mode three-port of a single-ended input and a differential output pair.

    The caller's ports are ordered input, OUTP, OUTN. The result's ports are the input
    (single-ended, z0 of the input), the differential output (D = OUTP - OUTN, twice the
    outputs' z0) and the common-mode output (half the outputs' z0).
    """
    if not isinstance(network, skrf.Network) or network.nports != 3:
        raise MeasurementError("need a three-port network: input, OUTP, OUTN")
    if network.frequency.npoints == 0 or not np.all(np.isfinite(network.s)):
        raise MeasurementError("the three-port is empty or not finite")
    if not np.allclose(network.z0[:, 1], network.z0[:, 2]):
        raise MeasurementError("OUTP and OUTN have different reference impedances")

    # Move the outputs to ports 0 and 1 first, because se2gmm(p=1) pairs ports 0 and 1
    # as D = port 0 - port 1 and keeps the last port single-ended.
    converted = network.copy()
    converted.renumber([0, 1, 2], [2, 0, 1])
    converted.se2gmm(p=1)
    return converted.subnetwork([2, 0, 1])


def differential_two_port(network):
    """Two-port from the single-ended input to the differential output of a three-port
    ordered input, OUTP, OUTN (50 and 100 ohm for 50 ohm ports)."""
    return mixed_mode(network).subnetwork([0, 1])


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


def band_worst_magnitude(frequency, values, low, high):
    """The value of largest magnitude within [low, high], with its sign, and the frequency where it falls."""
    band_frequency, band_values = band(frequency, values, low, high)
    index, _ = worst(list(range(band_values.size)), np.abs(band_values), "max")
    return band_frequency[index], float(band_values[index])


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


def settled_phasor(time, signal, frequency, cycles, end, tolerance_db):
    """Complex amplitude of one tone over the `cycles` whole periods that end at `end`.

    The window of as many periods just before is fitted too, and a magnitude that moved by
    more than tolerance_db between the two windows raises MeasurementError: the circuit's
    operating point has not settled under the tone.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.size != signal.size:
        raise MeasurementError("time and signal differ in length")
    span = cycles / frequency
    if time.size < 2 or time[-1] < end - span * 1e-6:
        raise MeasurementError(f"the transient ends before {end:.6g} s")
    values = []
    for stop in (end - span, end):
        inside = (time >= stop - span * 1.01) & (time < stop)
        window = np.append(time[inside], stop)
        values.append(phasor(window, np.append(signal[inside], np.interp(stop, time, signal)), frequency, cycles))
    previous, last = values
    if previous == 0 or last == 0:
        raise MeasurementError(f"no tone in the windows before {end:.6g} s")
    change = float(db20(last / previous))
    if abs(change) > tolerance_db:
        raise MeasurementError(f"the tone moved {change:+.3f} dB between the two windows before {end:.6g} s, "
                               f"more than {tolerance_db:g} dB: not settled")
    return last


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


def output_pair(v_p, v_n, nonzero=False):
    """The OUTP and OUTN phasors as complex arrays of one shape, checked; nonzero also rejects a zero phasor."""
    v_p, v_n = np.asarray(v_p, dtype=complex), np.asarray(v_n, dtype=complex)
    if v_p.shape != v_n.shape or v_p.size == 0:
        raise MeasurementError("OUTP and OUTN phasors differ in shape, or are empty")
    if not (np.all(np.isfinite(v_p)) and np.all(np.isfinite(v_n))):
        raise MeasurementError("an output phasor is not finite")
    if nonzero and (np.any(v_p == 0) or np.any(v_n == 0)):
        raise MeasurementError("an output phasor is zero")
    return v_p, v_n


def differential_gain(v_p, v_n, source=1.0):
    """Voltage gain in dB from the available source voltage (Vs / 2 of a 50 ohm source)
    to OUTP - OUTN."""
    v_p, v_n = output_pair(v_p, v_n)
    if not np.isfinite(source) or source <= 0:
        raise MeasurementError(f"source amplitude {source!r} is not usable")
    if np.any(v_p == v_n):
        raise MeasurementError("the differential output is zero")
    return db20((v_p - v_n) / (source / 2))


def amplitude_imbalance(v_p, v_n):
    """20 log10(|OUTP| / |OUTN|) in dB, positive when OUTP is larger."""
    v_p, v_n = output_pair(v_p, v_n, nonzero=True)
    return db20(v_p / v_n)


def phase_error(v_p, v_n):
    """Phase of OUTP / OUTN less 180 degrees, in degrees within (-180, 180]."""
    v_p, v_n = output_pair(v_p, v_n, nonzero=True)
    error = np.degrees(np.angle(v_p / v_n)) - 180
    return 180 - np.mod(180 - error, 360)


def worst_balance(frequency, v_p, v_n, low, high):
    """The worst amplitude imbalance (dB) and phase error (degrees) within [low, high],
    each as (frequency, signed value) at its largest magnitude."""
    return (band_worst_magnitude(frequency, amplitude_imbalance(v_p, v_n), low, high),
            band_worst_magnitude(frequency, phase_error(v_p, v_n), low, high))


def differential_dbm(v_p, v_n, resistance=100.0):
    """Power in dBm of the tone OUTP - OUTN across a differential load (100 ohm for two 50 ohm ports)."""
    v_p, v_n = output_pair(v_p, v_n)
    return dbm(v_p - v_n, resistance)
