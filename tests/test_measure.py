"""Known answers of the RF figures"""

from pathlib import Path

import numpy as np
import pytest
import skrf

from arona.measure import (BOLTZMANN, T0, MeasurementError, amplitude_imbalance, band, band_worst, dbm,
                           differential_dbm, differential_gain, differential_two_port, input_p1db, mixed_mode, n_port,
                           noise_figure, phase_error, phasor, rollett, settled_phasor, two_port, worst, worst_balance)
from arona.spice import read_raw, run, vector

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.array([1e8, 4e8, 1.6e9])


def port_voltages(s, source):
    """Port node voltages of a two-port between 50 ohm ports, driven from each port in turn."""
    s11, s21, s12, s22 = (np.broadcast_to(s[key], FREQUENCY.shape) for key in ("11", "21", "12", "22"))
    return source * (1 + s11) / 2, source * s21 / 2, source * s12 / 2, source * (1 + s22) / 2


def textbook_k(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


# attenuator noise figure in ngspice

def t_pad(loss_db):
    ratio = 10 ** (loss_db / 20)
    series = 50 * (ratio - 1) / (ratio + 1)
    shunt = 2 * 50 * ratio / (ratio ** 2 - 1)
    return f"Rseries1 a m {series:.12g}\nRshunt m 0 {shunt:.12g}\nRseries2 m out {series:.12g}\n"


def pi_pad(loss_db):
    ratio = 10 ** (loss_db / 20)
    shunt = 50 * (ratio + 1) / (ratio - 1)
    series = 50 * (ratio ** 2 - 1) / (2 * ratio)
    return f"Rshunt1 a 0 {shunt:.12g}\nRseries a out {series:.12g}\nRshunt2 out 0 {shunt:.12g}\n"


def pad_deck(title, pad):
    # Set 290 K with .temp only, because ngspice 45 gives wrong resistor noise for an instance temp=.
    # Keep the load noiseless, as the noise figure excludes the load's own noise.
    return f"""{title}
.temp 16.85
V1 in 0 dc 0 ac 1
Rsource in a 50
{pad}Rload out 0 50 noisy=0
.noise v(out) V1 dec 10 1e8 2e9

.control
set num_threads=1
run
set filetype=ascii
setplot noise1
write pad_noise.raw inoise_spectrum
.endc
.end
"""


@pytest.mark.parametrize("shape, loss_db", [("T", 3.0), ("pi", 10.0)])
def test_matched_pad_noise_figure_equals_loss(tmp_path, shape, loss_db):
    pad = t_pad(loss_db) if shape == "T" else pi_pad(loss_db)
    print(f"running {loss_db:g} dB {shape} pad noise in {tmp_path}")
    log = run(pad_deck(f"Matched {loss_db:g} dB {shape} pad noise", pad), tmp_path, "pad_noise")
    assert "TEMP = 16.850000" in log

    plot, = read_raw(tmp_path / "pad_noise.raw")
    figure = noise_figure(vector(plot, "inoise_spectrum"))
    print(f"NF {figure.min():.4f} to {figure.max():.4f} dB over {figure.size} points")
    assert figure.size >= 10
    assert np.all(np.abs(figure - loss_db) < 0.02)


# two-port S-parameters in ngspice

@pytest.mark.parametrize("deck, expected", [
    ("series_two_port", {"11": 1 / 3, "21": 2 / 3, "12": 2 / 3, "22": 1 / 3}),
    ("lpad_two_port", {"11": 0.25, "21": 0.5, "12": 0.5, "22": 0.0}),
])
def test_resistive_two_port_from_ngspice(tmp_path, deck, expected):
    print(f"running {deck}.sp in {tmp_path}")
    run((CASES / f"{deck}.sp").read_text(), tmp_path, deck)
    drive1, drive2 = read_raw(tmp_path / f"{deck}.raw")
    frequency = np.real(vector(drive1, "frequency"))

    network = two_port(frequency, vector(drive1, "v(p1)"), vector(drive1, "v(p2)"),
                       vector(drive2, "v(p1)"), vector(drive2, "v(p2)"))
    for row, column, key in ((0, 0, "11"), (1, 0, "21"), (0, 1, "12"), (1, 1, "22")):
        np.testing.assert_allclose(network.s[:, row, column], expected[key], atol=1e-6, err_msg=f"S{key}")


# two-port S-parameters and stability by hand

def test_lpad_port_voltages_give_hand_s_parameters():
    # Solve a series 50 ohm, shunt 100 ohm L-pad between 50 ohm ports, with a 2 V source.
    source = 2.0
    input_port1 = 50 + 1 / (1 / 100 + 1 / 50)
    v1_drive1 = source * input_port1 / (input_port1 + 50)
    v2_drive1 = v1_drive1 * (100 / 3) / input_port1
    input_port2 = 1 / (1 / 100 + 1 / 100)
    v2_drive2 = source * input_port2 / (input_port2 + 50)
    v1_drive2 = v2_drive2 * 50 / 100
    voltages = [np.full(FREQUENCY.shape, value) for value in (v1_drive1, v2_drive1, v1_drive2, v2_drive2)]

    network = two_port(FREQUENCY, *voltages, source=source)
    np.testing.assert_allclose(network.s[:, 0, 0], 0.25, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 1, 0], 0.5, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 0, 1], 0.5, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 1, 1], 0.0, atol=1e-12)

    k, delta = rollett(network)
    np.testing.assert_allclose(k, 2.0, rtol=1e-12)
    np.testing.assert_allclose(delta, 0.25, rtol=1e-12)

    # check that the port order matters
    swapped = two_port(FREQUENCY, voltages[3], voltages[2], voltages[1], voltages[0], source=source)
    assert np.all(np.abs(swapped.s[:, 0, 0] - network.s[:, 0, 0]) > 0.2)


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_matched_attenuator_stability(loss_db):
    power_ratio = 10 ** (loss_db / 10)
    through = 1 / np.sqrt(power_ratio)
    network = two_port(FREQUENCY, *port_voltages({"11": 0, "21": through, "12": through, "22": 0}, 1.0))
    np.testing.assert_allclose(np.abs(network.s[:, 1, 0]), through, rtol=1e-12)

    k, delta = rollett(network)
    np.testing.assert_allclose(k, (power_ratio ** 2 + 1) / (2 * power_ratio), rtol=1e-12)
    np.testing.assert_allclose(delta, 1 / power_ratio, rtol=1e-12)
    print(f"{loss_db:g} dB pad: K {k[0]:.4f}, |Delta| {delta[0]:.4f}")


def test_amplifier_two_port_keeps_direction_and_phase():
    s = {"11": 0.5 * np.exp(-1j * np.pi / 3), "21": 4.0 * np.exp(1j * 100 / 180 * np.pi),
         "12": 0.05 * np.exp(1j * np.pi / 6), "22": 0.4 * np.exp(-1j * np.pi / 6)}
    source = 0.5
    network = two_port(FREQUENCY, *port_voltages(s, source), source=source)
    for row, column, key in ((0, 0, "11"), (1, 0, "21"), (0, 1, "12"), (1, 1, "22")):
        np.testing.assert_allclose(network.s[:, row, column], s[key], rtol=1e-12, err_msg=f"S{key}")

    k, delta = rollett(network)
    hand_k, hand_delta = textbook_k(s["11"], s["21"], s["12"], s["22"])
    np.testing.assert_allclose(k, hand_k, rtol=1e-12)
    np.testing.assert_allclose(delta, hand_delta, rtol=1e-12)
    print(f"amplifier: K {k[0]:.4f}, |Delta| {delta[0]:.4f}")
    assert k[0] == pytest.approx(1.8282, abs=1e-4)
    assert delta[0] == pytest.approx(0.3759, abs=1e-4)


def test_two_port_rejects_unequal_lengths():
    voltages = [np.ones(3), np.ones(3), np.ones(2), np.ones(3)]
    with pytest.raises(MeasurementError):
        two_port(FREQUENCY, *voltages)


# tone phasor

def tone_case(seed):
    frequency, amplitude, phase = 1e9, 0.3, 0.7
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.0, 2000) / frequency / 200
    time = 3.1e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    signal = (0.9 + amplitude * np.cos(2 * np.pi * frequency * time + phase)
              + 0.1 * np.cos(2 * np.pi * 3 * frequency * time - 1.2))
    return time, signal, frequency, amplitude, phase


def test_phasor_amplitude_and_phase():
    time, signal, frequency, amplitude, phase = tone_case(seed=1)
    print(f"{time.size} non-uniform points over {(time[-1] - time[0]) * frequency:.2f} periods")
    value = phasor(time, signal, frequency, cycles=4)
    print(f"phasor {abs(value):.6f} at {np.angle(value):.6f} rad")
    assert abs(value) == pytest.approx(amplitude, abs=1e-3)
    assert np.angle(value) == pytest.approx(phase, abs=1e-3)


def test_phasor_of_inverted_tone_turns_by_pi():
    time, signal, frequency, amplitude, phase = tone_case(seed=2)
    value = phasor(time, 1.8 - signal, frequency, cycles=4)
    assert abs(value) == pytest.approx(amplitude, abs=1e-3)
    assert abs(np.angle(value / np.exp(1j * (phase + np.pi)))) < 1e-3


def test_phasor_rejects_short_transient():
    time, signal, frequency, *_ = tone_case(seed=3)
    with pytest.raises(MeasurementError, match="shorter than 20 periods"):
        phasor(time, signal, frequency, cycles=20)


# settled tone

def drifting_tone(drift_db_per_period, seed=5):
    """A 1 GHz tone of 0.3 V peak at phase 0.7 whose magnitude moves by drift_db_per_period each period."""
    frequency = 1e9
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(0.2, 1.0, 12000) / frequency / 120)])
    amplitude = 0.3 * 10 ** (drift_db_per_period * (time * frequency - 30) / 20)
    return time, 0.9 + amplitude * np.cos(2 * np.pi * frequency * time + 0.7), frequency


def test_settled_phasor_of_steady_tone():
    time, signal, frequency = drifting_tone(0.0)
    end = 30.37e-9
    print(f"window end {end:g} s between samples, last sample {time[-1]:g} s")
    value = settled_phasor(time, signal, frequency, 9, end, 0.01)
    assert abs(value) == pytest.approx(0.3, abs=1e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-3)


def test_settled_phasor_rejects_drift_either_way():
    for drift in (0.002, -0.002):
        time, signal, frequency = drifting_tone(drift)
        with pytest.raises(MeasurementError, match="not settled"):
            settled_phasor(time, signal, frequency, 9, 30e-9, 0.01)

    # 0.0005 dB a period moves 0.0045 dB from one window of 9 periods to the next
    time, signal, frequency = drifting_tone(0.0005)
    value = settled_phasor(time, signal, frequency, 9, 30e-9, 0.01)
    assert abs(value) == pytest.approx(0.3, rel=2e-3)


def test_settled_phasor_needs_both_windows():
    time, signal, frequency = drifting_tone(0.0)
    with pytest.raises(MeasurementError, match="ends before"):
        settled_phasor(time, signal, frequency, 9, time[-1] + 1e-9, 0.01)
    with pytest.raises(MeasurementError, match="shorter than 9 periods"):
        settled_phasor(time, signal, frequency, 9, 12e-9, 0.01)


# noise figure

def test_noise_figure_of_source_alone_is_zero():
    for resistance in (50.0, 75.0):
        density = np.sqrt(4 * BOLTZMANN * T0 * resistance) * np.ones(3)
        np.testing.assert_allclose(noise_figure(density, resistance), 0.0, atol=1e-12)


def test_noise_figure_of_double_power_is_3db():
    density = np.sqrt(2 * 4 * BOLTZMANN * T0 * 50)
    assert noise_figure([density], 50.0)[0] == pytest.approx(3.0103, abs=1e-4)


def test_noise_figure_rejects_zero_density():
    with pytest.raises(MeasurementError):
        noise_figure([1e-9, 0.0])


# input 1 dB compression

def cubic_amplifier(input_dbm, gain=10.0, cubic=4e3):
    """Fundamental output of y = gain x - cubic x^3 for a sine input, in dBm."""
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (input_dbm / 10))
    return dbm(gain * amplitude - 0.75 * cubic * amplitude ** 3)


def test_input_p1db_of_cubic_amplifier():
    gain, cubic = 10.0, 4e3
    amplitude = np.sqrt(4 / 3 * gain / cubic * (1 - 10 ** (-1 / 20)))
    expected = 10 * np.log10(amplitude ** 2 / 100 / 1e-3)
    print(f"analytic input P1dB {expected:.3f} dBm")

    rng = np.random.default_rng(4)
    input_dbm = rng.permutation(np.arange(-60.0, expected + 2.0, 0.5))
    found = input_p1db(input_dbm, cubic_amplifier(input_dbm, gain, cubic))
    print(f"interpolated input P1dB {found:.3f} dBm")
    assert found == pytest.approx(expected, abs=0.1)


def test_input_p1db_raises_without_compression():
    input_dbm = np.arange(-40.0, 0.0, 1.0)
    with pytest.raises(MeasurementError, match="never fell 1 dB"):
        input_p1db(input_dbm, input_dbm + 20.0)

    # only 0.9 dB of compression at the top
    with pytest.raises(MeasurementError, match="never fell 1 dB"):
        input_p1db(input_dbm, input_dbm + 20.0 - np.linspace(0, 0.9, input_dbm.size))


# power and band

def test_dbm_of_one_volt_peak_in_50_ohm():
    assert dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert dbm(-1j) == pytest.approx(10.0, abs=1e-12)
    assert dbm(1.0, 100.0) == pytest.approx(10 * np.log10(5), abs=1e-12)


def test_band_keeps_edges():
    frequency = np.array([0.05e9, 0.1e9, 0.4e9, 1.0e9, 1.6e9, 2.0e9])
    kept, values = band(frequency, np.arange(6), 0.1e9, 1.6e9)
    np.testing.assert_array_equal(kept, [0.1e9, 0.4e9, 1.0e9, 1.6e9])
    np.testing.assert_array_equal(values, [1, 2, 3, 4])

    # edges a rounding error inside the end points
    kept, _ = band(frequency, np.arange(6), 0.1e9 * (1 + 1e-12), 1.6e9 * (1 - 1e-12))
    assert kept[0] == 0.1e9 and kept[-1] == 1.6e9


def test_band_needs_two_points():
    frequency = np.array([0.1e9, 0.4e9, 1.0e9])
    with pytest.raises(MeasurementError, match="fewer than two points"):
        band(frequency, np.arange(3), 0.3e9, 0.5e9)


# worst case

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_label_and_value(order):
    labels = ["ss_cold", "tt_room", "ff_hot"][::order]
    values = [3.9, 4.1, 4.6][::order]
    assert worst(labels, values, "max") == ("ff_hot", 4.6)
    assert worst(labels, values, "min") == ("ss_cold", 3.9)


def test_worst_rejects_bad_input():
    for values in ([3.9, np.nan, 4.1], [3.9, np.inf, 4.1], [3.9, -np.inf, 4.1]):
        with pytest.raises(MeasurementError, match="not finite"):
            worst(["a", "b", "c"], values, "max")
    with pytest.raises(MeasurementError, match="differ in length"):
        worst(["a", "b"], [1.0, 2.0, 3.0], "min")
    with pytest.raises(MeasurementError, match="differ in length"):
        worst([], [], "min")
    with pytest.raises(MeasurementError, match="sense"):
        worst(["a"], [1.0], "worst")


def test_band_worst_takes_the_worst_inside_the_band_only():
    frequency = [1e8, 2e8, 3e8, 4e8, 5e8]
    values = [9.0, 1.0, 7.0, 3.0, -9.0]
    print("band_worst on 0.2 to 0.4 GHz, both senses, both orders")
    assert band_worst(frequency, values, 2e8, 4e8, "max") == (3e8, 7.0)
    assert band_worst(frequency, values, 2e8, 4e8, "min") == (2e8, 1.0)
    assert band_worst(frequency[::-1], values[::-1], 2e8, 4e8, "max") == (3e8, 7.0)
    assert band_worst(frequency[::-1], values[::-1], 2e8, 4e8, "min") == (2e8, 1.0)


# three-port S-parameters from port voltages

def star_three_port():
    """S of the star in star_three_port.sp: arms of 10, 30 and 75 ohm to a 100 ohm centre, and 5 mS from p1 to p2."""
    impedance = 100 * np.ones((3, 3)) + np.diag([10.0, 30.0, 75.0])
    admittance = np.linalg.inv(impedance)
    admittance[1, 0] += 5e-3
    return (np.eye(3) - 50 * admittance) @ np.linalg.inv(np.eye(3) + 50 * admittance)


def test_three_port_from_ngspice(tmp_path):
    print(f"running star_three_port.sp in {tmp_path}")
    run((CASES / "star_three_port.sp").read_text(), tmp_path, "star_three_port")
    drives = read_raw(tmp_path / "star_three_port.raw")
    assert len(drives) == 3
    frequency = np.real(vector(drives[0], "frequency"))

    network = n_port(frequency, [[vector(drive, f"v(p{port})") for port in (1, 2, 3)] for drive in drives])
    expected = star_three_port()
    print(f"S21 {network.s[0, 1, 0].real:.6f}, S12 {network.s[0, 0, 1].real:.6f}")
    assert abs(expected[1, 0] - expected[0, 1]) > 0.05
    for row in range(3):
        for column in range(3):
            np.testing.assert_allclose(network.s[:, row, column], expected[row, column], atol=1e-6,
                                       err_msg=f"S{row + 1}{column + 1}")


def test_n_port_keeps_direction_phase_and_source():
    s = np.array([[0.2j, 0.05, -0.1],
                  [3.0 * np.exp(1j), 0.3, 0.02j],
                  [-0.4, 2.0j, -0.25]])
    source = 0.5
    voltages = [[np.full(FREQUENCY.shape, source * ((row == drive) + s[row, drive]) / 2) for row in range(3)]
                for drive in range(3)]
    network = n_port(FREQUENCY, voltages, source=source)
    np.testing.assert_allclose(network.s, np.broadcast_to(s, network.s.shape), atol=1e-12)
    assert network.z0.shape == (FREQUENCY.size, 3)
    np.testing.assert_allclose(network.z0, 50)


# mixed-mode conversion

GAIN = 4.0 * np.exp(1j * np.radians(100))
REVERSE = 0.05 * np.exp(1j * np.radians(30))
INPUT_MATCH = 0.2 * np.exp(-1j * np.radians(40))
OUTPUT_MATCH = 0.3 * np.exp(-1j * np.radians(20))


def balanced_three_port(swap=False):
    """Input, OUTP, OUTN of an ideal balanced stage: Sds21 = GAIN, Sds12 = REVERSE, Sdd22 = OUTPUT_MATCH."""
    s = np.zeros((FREQUENCY.size, 3, 3), dtype=complex)
    s[:, 0, 0] = INPUT_MATCH
    s[:, 1, 0], s[:, 2, 0] = GAIN / np.sqrt(2), -GAIN / np.sqrt(2)
    s[:, 0, 1], s[:, 0, 2] = REVERSE / np.sqrt(2), -REVERSE / np.sqrt(2)
    s[:, 1, 1] = s[:, 2, 2] = OUTPUT_MATCH
    if swap:
        s = s[:, [0, 2, 1]][:, :, [0, 2, 1]]
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=s, z0=50)


def test_mixed_mode_of_balanced_stage():
    modes = mixed_mode(balanced_three_port())
    np.testing.assert_allclose(modes.z0, np.broadcast_to([50, 100, 25], modes.z0.shape))
    np.testing.assert_allclose(np.abs(modes.s[:, 1, 0]), abs(GAIN), atol=1e-9)
    np.testing.assert_allclose(np.angle(modes.s[:, 1, 0], deg=True), 100.0, atol=1e-9)
    np.testing.assert_allclose(modes.s[:, 2, 0], 0, atol=1e-9, err_msg="common mode from the input")
    np.testing.assert_allclose(modes.s[:, 2, 1], 0, atol=1e-9, err_msg="common mode from differential")

    network = differential_two_port(balanced_three_port())
    assert network.nports == 2
    np.testing.assert_allclose(network.z0, np.broadcast_to([50, 100], network.z0.shape))
    for row, column, expected in ((0, 0, INPUT_MATCH), (1, 0, GAIN), (0, 1, REVERSE), (1, 1, OUTPUT_MATCH)):
        np.testing.assert_allclose(network.s[:, row, column], expected, atol=1e-9, err_msg=f"S{row + 1}{column + 1}")

    k, delta = rollett(network)
    hand_k, hand_delta = textbook_k(INPUT_MATCH, GAIN, REVERSE, OUTPUT_MATCH)
    print(f"balanced stage: K {k[0]:.4f}, |Delta| {delta[0]:.4f}")
    np.testing.assert_allclose(k, hand_k, rtol=1e-9)
    np.testing.assert_allclose(delta, hand_delta, rtol=1e-9)
    assert k[0] == pytest.approx(2.3431, abs=1e-4)
    assert delta[0] == pytest.approx(0.2593, abs=1e-4)


def test_swapped_outputs_flip_the_differential_sign():
    straight = differential_two_port(balanced_three_port())
    swapped = differential_two_port(balanced_three_port(swap=True))
    np.testing.assert_allclose(swapped.s[:, 1, 0], -GAIN, atol=1e-9)
    np.testing.assert_allclose(swapped.s[:, 0, 1], -REVERSE, atol=1e-9)
    np.testing.assert_allclose(swapped.s[:, 0, 0], straight.s[:, 0, 0], atol=1e-12)
    np.testing.assert_allclose(rollett(swapped), rollett(straight), rtol=1e-9)


# differential output figures

def output_phasors(imbalance_db, phase_deg):
    """OUTP and OUTN over FREQUENCY, with OUTN turning and OUTP set from it."""
    v_n = 0.2 * np.exp(1j * np.array([0.3, -1.2, 2.9]))
    v_p = -v_n * 10 ** (imbalance_db / 20) * np.exp(1j * np.radians(phase_deg))
    return v_p, v_n


@pytest.mark.parametrize("sign", [1, -1])
def test_imbalance_and_phase_error_keep_sign(sign):
    v_p, v_n = output_phasors(sign * 1.0, sign * 5.0)
    imbalance, phase = amplitude_imbalance(v_p, v_n), phase_error(v_p, v_n)
    print(f"imbalance {imbalance[0]:+.6f} dB, phase error {phase[0]:+.6f} degrees")
    np.testing.assert_allclose(imbalance, sign * 1.0, atol=1e-9)
    np.testing.assert_allclose(phase, sign * 5.0, atol=1e-9)


def test_imbalance_of_double_amplitude_and_phase_wrap():
    v_p, v_n = output_phasors(0.0, 0.0)
    np.testing.assert_allclose(amplitude_imbalance(2 * v_p, v_n), 6.0206, atol=1e-4)
    np.testing.assert_allclose(phase_error(2 * v_p, v_n), 0.0, atol=1e-9)

    # in-phase outputs sit at +180 degrees, the closed end of the range
    np.testing.assert_allclose(phase_error(-v_p, v_n), 180.0, atol=1e-9)
    np.testing.assert_allclose(phase_error(*output_phasors(0.0, -179.0)), -179.0, atol=1e-9)


@pytest.mark.parametrize("v_p, v_n, expected", [
    (0.6, -0.6, 20 * np.log10(1.2 / 0.25)),
    (0.6, -0.3j, 20 * np.log10(np.sqrt(0.45) / 0.25)),
])
def test_differential_gain_from_available_voltage(v_p, v_n, expected):
    turn = np.exp(1j * np.array([0.0, 1.0, -2.5]))
    gain = differential_gain(v_p * turn, v_n * turn, source=0.5)
    print(f"differential gain {gain[0]:.4f} dB")
    np.testing.assert_allclose(gain, expected, atol=1e-12)


def test_differential_power_across_100_ohm():
    assert differential_dbm(0.5, -0.5) == pytest.approx(10 * np.log10(5), abs=1e-12)
    assert differential_dbm(0.5j, 0.5) == pytest.approx(10 * np.log10(5) - 10 * np.log10(2), abs=1e-12)
    assert differential_dbm(0.5, -0.5, 50.0) == pytest.approx(10.0, abs=1e-12)
    assert differential_dbm(1.0, 0.0) == pytest.approx(10 * np.log10(5), abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_balance_keeps_sign_in_both_orders(order):
    frequency = np.array([1e8, 2e8, 4e8, 8e8, 1.6e9])
    imbalance_db = np.array([-0.8, 0.3, 0.5, 0.2, 3.0])
    phase_deg = np.array([2.0, -1.0, 0.5, -7.0, 20.0])
    v_p, v_n = output_phasors(0.0, 0.0)
    v_n = np.resize(v_n, frequency.size)
    v_p = -v_n * 10 ** (imbalance_db / 20) * np.exp(1j * np.radians(phase_deg))

    worst_imbalance, worst_phase = worst_balance(frequency[::order], v_p[::order], v_n[::order], 1e8, 8e8)
    print(f"worst imbalance {worst_imbalance[1]:+.3f} dB at {worst_imbalance[0]:g} Hz, "
          f"phase error {worst_phase[1]:+.3f} degrees at {worst_phase[0]:g} Hz")
    assert worst_imbalance[0] == 1e8 and worst_imbalance[1] == pytest.approx(-0.8, abs=1e-9)
    assert worst_phase[0] == 8e8 and worst_phase[1] == pytest.approx(-7.0, abs=1e-9)


# missing and garbled input

def garbled_three_port():
    network = balanced_three_port()
    network.s[1, 1, 0] = np.nan
    return network


GARBLED = {
    "two-port for mixed mode": (lambda: mixed_mode(differential_two_port(balanced_three_port())), "three-port"),
    "NaN in the three-port": (lambda: differential_two_port(garbled_three_port()), "not finite"),
    "drive missing a port": (lambda: n_port(FREQUENCY, [[np.ones(3)] * 3, [np.ones(3)] * 2, [np.ones(3)] * 3]),
                             "every port"),
    "no drives": (lambda: n_port(FREQUENCY, []), "every port"),
    "short voltage": (lambda: n_port(FREQUENCY, [[np.ones(3), np.ones(2)], [np.ones(3), np.ones(3)]]),
                      "differ in length"),
    "empty sweep": (lambda: n_port([], [[[], []], [[], []]]), "differ in length"),
    "NaN voltage": (lambda: n_port(FREQUENCY, [[np.ones(3), np.ones(3)], [np.ones(3), np.full(3, np.nan)]]),
                    "not finite"),
    "phasors of unequal shape": (lambda: amplitude_imbalance(np.ones(3), np.ones(2)), "differ in shape"),
    "empty phasors": (lambda: phase_error([], []), "empty"),
    "NaN phasor": (lambda: phase_error([1.0, np.nan], [-1.0, -1.0]), "not finite"),
    "zero phasor": (lambda: amplitude_imbalance([1.0, 1.0], [-1.0, 0.0]), "zero"),
    "zero differential output": (lambda: differential_gain([1.0, 0.5], [-1.0, 0.5]), "differential output is zero"),
    "zero source": (lambda: differential_gain([1.0, 1.0], [-1.0, -1.0], source=0.0), "source"),
    "one point in band": (lambda: worst_balance(FREQUENCY, *output_phasors(1.0, 5.0), 3e8, 5e8), "fewer than two"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_input_raises(case):
    call, message = GARBLED[case]
    with pytest.raises(MeasurementError, match=message) as caught:
        call()
    print(f"{case}: {caught.value}")
