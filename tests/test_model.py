"""Known answers of the model fit and of the compiled Verilog-A model"""

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from arona import bench, model
from arona.measure import BOLTZMANN, T0, noise_figure
from arona.model import FitError, Parameters
from arona.spice import run

OSDI = Path(__file__).resolve().parents[1] / "build" / "arona_lna.osdi"
FREQUENCY = np.linspace(0.1e9, 1.6e9, 16)
OMEGA = 2 * np.pi * FREQUENCY
KNOWN = Parameters(gin=21e-3, cin=1.7e-12, rcin=22.0, gm=0.95, fpole=1.3e9, rout=12.0, cout=0.4e-12,
                   vnoise=0.42e-9, inoise=9e-12)
DC_BLOCK, PAD = 1e-9, 150e-15


def known_y21():
    return KNOWN.gm / (1 + 1j * FREQUENCY / KNOWN.fpole)


def known_noise(resistance, frequency=FREQUENCY):
    """Source-referred density of the known model behind the bench's source network."""
    impedance, ratio = model.source_network(frequency, resistance, DC_BLOCK, PAD)
    admittance = KNOWN.input_admittance(frequency)
    excess = KNOWN.vnoise ** 2 * np.abs(1 + impedance * admittance) ** 2 + KNOWN.inoise ** 2 * np.abs(impedance) ** 2
    return np.sqrt(4 * BOLTZMANN * T0 * resistance + excess / np.abs(ratio) ** 2)


# block admittances

def test_admittance_from_two_unequal_drives():
    rng = np.random.default_rng(7)
    y = rng.normal(size=(16, 2, 2)) + 1j * rng.normal(size=(16, 2, 2))
    first_v = rng.normal(size=(16, 2)) + 1j * rng.normal(size=(16, 2))
    second_v = rng.normal(size=(16, 2)) + 1j * rng.normal(size=(16, 2))
    first_i, second_i = (np.einsum("fij,fj->fi", y, v) for v in (first_v, second_v))
    found = model.admittance((*first_v.T, *first_i.T), (*second_v.T, *second_i.T))
    assert np.allclose(found, y, rtol=1e-9)


def test_admittance_rejects_one_drive_twice():
    drive = (np.ones(3), np.zeros(3), np.ones(3), np.zeros(3))
    with pytest.raises(FitError, match="not independent"):
        model.admittance(drive, drive)


def series(resistance):
    return np.broadcast_to(np.array([[1, -1], [-1, 1]]) / resistance, (4, 2, 2)).astype(complex)


def test_cascade_of_two_series_resistors_is_their_sum():
    assert np.allclose(model.cascade(series(30.0), series(70.0)), series(100.0))


def test_cascade_keeps_direction():
    forward = np.zeros((4, 2, 2), dtype=complex)
    forward[:, 0, 0], forward[:, 1, 0], forward[:, 1, 1] = 0.02, 0.5, 0.01
    found = model.cascade(forward, series(50.0))
    assert np.allclose(found[:, 0, 1], 0)
    assert np.allclose(found[:, 1, 0], -0.5 * -0.02 / (0.01 + 0.02))


# parameters from a synthetic two-port

def test_fit_input_recovers_conductance_capacitance_and_loss():
    worst, (gin, cin, rcin) = model.fit_input(FREQUENCY, KNOWN.input_admittance(FREQUENCY), 0.1e9, 1.6e9)
    assert worst < 1e-6
    assert gin == pytest.approx(KNOWN.gin, rel=1e-4)
    assert cin == pytest.approx(KNOWN.cin, rel=1e-4)
    assert rcin == pytest.approx(KNOWN.rcin, rel=1e-3)


def test_fit_transfer_recovers_gm_and_pole():
    gm, fpole = model.fit_transfer(FREQUENCY, known_y21(), 0.1e9, 1.6e9)
    assert gm == pytest.approx(KNOWN.gm, rel=1e-5)
    assert fpole == pytest.approx(KNOWN.fpole, rel=1e-5)


def test_fit_shunt_recovers_output_admittance():
    conductance, capacitance = model.fit_shunt(FREQUENCY, 1 / KNOWN.rout + 1j * OMEGA * KNOWN.cout, 0.1e9, 1.6e9)
    assert 1 / conductance == pytest.approx(KNOWN.rout)
    assert capacitance == pytest.approx(KNOWN.cout)


def test_fit_noise_recovers_voltage_and_current():
    vnoise, inoise = model.fit_noise(FREQUENCY, [50.0, 100.0], [known_noise(50.0), known_noise(100.0)],
                                     KNOWN.input_admittance(FREQUENCY), DC_BLOCK, PAD)
    assert vnoise == pytest.approx(KNOWN.vnoise, rel=1e-4)
    assert inoise == pytest.approx(KNOWN.inoise, rel=1e-4)


def test_fit_noise_tells_voltage_from_current():
    # doubling only the current noise must show in inoise alone
    doubled = Parameters(**{**KNOWN.__dict__, "inoise": 2 * KNOWN.inoise})
    densities = []
    for resistance in (50.0, 100.0):
        impedance, ratio = model.source_network(FREQUENCY, resistance, DC_BLOCK, PAD)
        excess = (doubled.vnoise ** 2 * np.abs(1 + impedance * doubled.input_admittance(FREQUENCY)) ** 2
                  + doubled.inoise ** 2 * np.abs(impedance) ** 2)
        densities.append(np.sqrt(4 * BOLTZMANN * T0 * resistance + excess / np.abs(ratio) ** 2))
    vnoise, inoise = model.fit_noise(FREQUENCY, [50.0, 100.0], densities, doubled.input_admittance(FREQUENCY),
                                     DC_BLOCK, PAD)
    assert vnoise == pytest.approx(KNOWN.vnoise, rel=1e-4)
    assert inoise == pytest.approx(2 * KNOWN.inoise, rel=1e-4)


# fits that cannot match, and missing or garbled input

def test_transfer_that_rises_with_frequency_fails():
    rising = KNOWN.gm * (1 + 1j * FREQUENCY / 0.4e9)
    with pytest.raises(FitError, match="gain fit misses"):
        model.fit_transfer(FREQUENCY, rising, 0.1e9, 1.6e9)


def test_input_with_resonance_fails():
    resonant = KNOWN.gin + 1j * OMEGA * KNOWN.cin + 1 / (1j * OMEGA * 20e-9)
    with pytest.raises(FitError):
        model.fit_input(FREQUENCY, resonant, 0.1e9, 1.6e9)


@pytest.mark.parametrize("values", [np.array([]), np.full(16, np.nan), np.ones(5)])
def test_fit_rejects_missing_or_garbled_values(values):
    with pytest.raises(FitError):
        model.fit_transfer(FREQUENCY, values, 0.1e9, 1.6e9)


def test_fit_needs_points_inside_the_band():
    with pytest.raises(FitError, match="fewer than"):
        model.fit_transfer(FREQUENCY, known_y21(), 2e9, 3e9)


def test_fit_noise_rejects_a_missing_resistance():
    with pytest.raises(FitError, match="each source resistance"):
        model.fit_noise(FREQUENCY, [50.0, 100.0], [known_noise(50.0)], KNOWN.input_admittance(FREQUENCY),
                        DC_BLOCK, PAD)


def test_fit_noise_rejects_a_noiseless_source():
    with pytest.raises(FitError, match="not positive"):
        model.fit_noise(FREQUENCY, [50.0], [np.zeros(16)], KNOWN.input_admittance(FREQUENCY), DC_BLOCK, PAD)


def test_negative_input_conductance_fails():
    with pytest.raises(FitError, match="not positive"):
        model.fit_input(FREQUENCY, -KNOWN.input_admittance(FREQUENCY).conjugate(), 0.1e9, 1.6e9)


# the compiled model against its own equations

def hand_s21(parameters):
    """S21 of the model between the bench's ports, by nodal analysis."""
    source = 1 / (50 + 1 / (1j * OMEGA * DC_BLOCK))
    pad = source / (source + 1j * OMEGA * PAD + parameters.input_admittance(FREQUENCY))
    load = 1 / (50 + 1 / (1j * OMEGA * DC_BLOCK))
    output = 1 / parameters.rout + 1j * OMEGA * parameters.cout
    rfout = -parameters.gm / (1 + 1j * FREQUENCY / parameters.fpole) * pad / (output + load)
    return 2 * rfout * load * 50


def model_run(folder, pad=True):
    assert OSDI.is_file(), f"{OSDI} is missing: run make model first"
    corner = SimpleNamespace(includes=lambda: "", vdd=1.8, temp=27.0)
    device = f"{KNOWN.model_card()}\nNLNA pad rfout arona_lna_fit\n"
    run(bench.port_bench(corner, device, "lin 16 100meg 1.6g", osdi=OSDI, pad=pad), folder, "model")
    return bench.port_results(folder)


def test_compiled_model_follows_its_equations(tmp_path):
    frequency, network, nf = model_run(tmp_path)
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(network.s[:, 1, 0], hand_s21(KNOWN), rtol=1e-4)
    assert np.allclose(np.abs(network.s[:, 0, 1]), 0, atol=1e-9)
    assert np.allclose(nf, noise_figure(known_noise(50.0)), atol=0.01)


def test_noise_parameters_give_the_model_nf_at_its_pins(tmp_path):
    _, network, nf = model_run(tmp_path, pad=False)
    nfmin_db, gamma, rn = model.noise_parameters(KNOWN, FREQUENCY)
    source = 1 / 50
    optimum = source * (1 - gamma) / (1 + gamma)
    expected = 10 ** (nfmin_db / 10) + rn / source * np.abs(source - optimum) ** 2
    assert np.allclose(nf, 10 * np.log10(expected), atol=0.01)
    assert np.all(nfmin_db <= nf + 1e-9)


def test_noise_parameters_need_a_noise_voltage():
    with pytest.raises(FitError, match="no noise voltage"):
        model.noise_parameters(Parameters(**{**KNOWN.__dict__, "vnoise": 0.0}), FREQUENCY)
