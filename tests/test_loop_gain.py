#-------------------------------------------------------------------------------
# test_loop_gain.py  PI loop bandwidth and peaking checks
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from model.loop_gain import (bandwidth, closed_loop, first_order, loop_fractions,
                             noise_bandwidth, peaking, phase_step, read_localparams,
                             settle_cycles)

FREF = 50e6
PACKAGE_NAMES = ["KP_DEFAULT", "KI_DEFAULT", "KDCO_NOMINAL_HZ", "FREF_HZ"]
GEAR_NAMES = ["GEAR_KP_SHIFT", "GEAR_KI_SHIFT", "GEAR_CYCLES"]
KDCO_SCALES = [0.5, 0.7, 1.0, 1.4, 2.0]

PACKAGE_TEXT = """
    localparam int unsigned KP_DEFAULT = 4654;  // Q6.10 proportional gain
    localparam int unsigned KI_DEFAULT = 582;   // Q4.12 integral gain
    localparam real KDCO_NOMINAL_HZ = 110.0e3;
    localparam real FREF_HZ = 50.0e6;
"""


#-------------------------------------------------------------------------------
# Parameter reader
#-------------------------------------------------------------------------------
def test_reader_known_text():
    values = read_localparams(PACKAGE_TEXT, PACKAGE_NAMES)
    assert values == {"KP_DEFAULT": 4654.0, "KI_DEFAULT": 582.0,
                      "KDCO_NOMINAL_HZ": 110e3, "FREF_HZ": 50e6}


@pytest.mark.parametrize("old, new", [
    ("KP_DEFAULT = 4654;", "KP_DEFAULT = 46x4;"),
    ("KP_DEFAULT = 4654;", "KP_DEFAULT = ;"),
    ("KP_DEFAULT = 4654;", "KP_DEFAULT 4654;"),
    ("KP_DEFAULT = 4654;", "KP_DEFAULT = 4654"),
    ("KI_DEFAULT = 582;", "KI_DEFAULT = KP_DEFAULT / 8;"),
    ("KDCO_NOMINAL_HZ = 110.0e3;", "KDCO_NOMINAL_HZ = 110.0e;"),
    ("localparam real FREF_HZ", "localparam real FREF"),
    ("localparam int unsigned KI_DEFAULT = 582;", ""),
])
def test_reader_rejects_missing_or_garbled_lines(old, new):
    assert old in PACKAGE_TEXT
    with pytest.raises(ValueError):
        read_localparams(PACKAGE_TEXT.replace(old, new), PACKAGE_NAMES)


def test_reader_rejects_duplicates():
    text = PACKAGE_TEXT + "    localparam int unsigned KP_DEFAULT = 4000;\n"
    with pytest.raises(ValueError):
        read_localparams(text, PACKAGE_NAMES)


#-------------------------------------------------------------------------------
# Figure functions
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("pole", [0.5, 0.9, 0.99])
def test_first_order_bandwidth(pole):
    # |H|^2 = 1/2 where cos(w) = (1 + p^2 - 2(1 - p)^2) / (2p)
    gain = 1.0 - pole
    omega = np.arccos((1.0 + pole ** 2 - 2.0 * gain ** 2) / (2.0 * pole))
    expected = omega / (2.0 * np.pi) * FREF
    assert bandwidth(first_order(pole), FREF) == pytest.approx(expected, rel=1e-9)
    assert peaking(first_order(pole), FREF) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("pole", [0.5, 0.9, 0.99])
def test_first_order_noise_bandwidth(pole):
    expected = FREF / 2.0 * (1.0 - pole) / (1.0 + pole)
    assert noise_bandwidth(first_order(pole), FREF) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("coefficient", [0.05, 0.1, 0.3])
def test_known_peaking(coefficient):
    # (1 + g) / (1 + g/z) peaks at fref/2 with gain (1 + g) / (1 - g)
    transfer = (np.array([1.0 + coefficient]), np.array([1.0, coefficient]))
    expected = 20.0 * np.log10((1.0 + coefficient) / (1.0 - coefficient))
    assert peaking(transfer, FREF) == pytest.approx(expected, abs=1e-9)


def test_resonance_peaking():
    # a pole pair at radius r and angle t has a largest 1/|D| of 1 / ((1 - r^2) sin t)
    radius, angle = 0.95, 0.3
    den = np.array([1.0, -2.0 * radius * np.cos(angle), radius ** 2])
    transfer = (np.array([den.sum()]), den)
    expected = 20.0 * np.log10(den.sum() / ((1.0 - radius ** 2) * np.sin(angle)))
    assert peaking(transfer, FREF) == pytest.approx(expected, abs=1e-9)
    assert expected > 9.0


def test_flat_transfer_has_no_bandwidth():
    with pytest.raises(ValueError):
        bandwidth((np.array([0.0, 0.0, 1.0]), np.array([1.0])), FREF)


#-------------------------------------------------------------------------------
# Loop transfer
#-------------------------------------------------------------------------------
def simulate_loop(alpha, beta, reference, latency, integrator_lag):
    """Cycle-by-cycle loop: e[n] at REF edge n, its code runs latency periods later."""
    phase = np.zeros(len(reference) + 1)
    codes = []
    integral = 0.0
    for n, target in enumerate(reference):
        error = phase[n] - target
        if integrator_lag == 0:
            integral -= beta * error
            codes.append(integral - alpha * error)
        else:
            codes.append(integral - alpha * error)
            integral -= beta * error
        applied = codes[n - latency] if n >= latency else 0.0
        phase[n + 1] = phase[n] + applied
    return phase[:-1]


def filter_transfer(transfer, signal):
    num, den = transfer
    output = np.zeros(len(signal))
    for n in range(len(signal)):
        acc = sum(num[k] * signal[n - k] for k in range(len(num)) if n >= k)
        acc -= sum(den[k] * output[n - k] for k in range(1, len(den)) if n >= k)
        output[n] = acc / den[0]
    return output


@pytest.mark.parametrize("latency", [0, 1, 2])
@pytest.mark.parametrize("integrator_lag", [0, 1])
def test_transfer_matches_cycle_simulation(latency, integrator_lag):
    reference = np.concatenate((np.zeros(5), np.full(395, 16.0)))
    alpha, beta = 0.08, 0.0025
    simulated = simulate_loop(alpha, beta, reference, latency, integrator_lag)
    filtered = filter_transfer(closed_loop(alpha, beta, latency, integrator_lag), reference)
    assert np.max(np.abs(simulated - filtered)) < 1e-9


def test_figures_at_nominal_gain():
    # loop_filter.sv forms the fine code from the integrator it is about to store
    transfer = closed_loop(0.080, 0.0025, latency=1, integrator_lag=0)
    assert bandwidth(transfer, FREF) == pytest.approx(1.00e6, abs=0.01e6)
    assert peaking(transfer, FREF) == pytest.approx(1.9, abs=0.05)
    assert noise_bandwidth(transfer, FREF) == pytest.approx(1.6e6, abs=0.02e6)


@pytest.mark.parametrize("latency", [1, 2])
def test_phase_step_matches_transfer(latency):
    # a unit phase step leaves 1 - (step response of the closed loop) as error
    alpha, beta = 0.08, 0.0025
    error = phase_step(np.full(300, alpha), np.full(300, beta), latency)
    response = filter_transfer(closed_loop(alpha, beta, latency, 0), np.ones(300))
    assert np.max(np.abs(error - (1.0 - response))) < 1e-9


def test_settle_known_answer():
    # without latency or integral the error halves each cycle: 1, 0.5, .., 0.125, 0.0625
    error = phase_step(np.full(20, 0.5), np.zeros(20), latency=0)
    assert np.allclose(error[:5], [1.0, 0.5, 0.25, 0.125, 0.0625])
    assert settle_cycles(error, 0.1) == 4
    assert settle_cycles(error, 0.2) == 3
    assert settle_cycles([0.05, 0.3, 0.05], 0.1) == 2


@pytest.mark.parametrize("error", [[], [0.0, float("nan")], [0.0, 0.5]])
def test_settle_rejects_bad_or_unsettled_input(error):
    with pytest.raises(ValueError):
        settle_cycles(error, 0.1)


def test_phase_step_rejects_bad_gains():
    with pytest.raises(ValueError):
        phase_step([0.1, 0.1], [0.01])
    with pytest.raises(ValueError):
        phase_step([], [])


def test_gear_of_the_first_loop():
    # four times kp and sixteen times ki: 6.7 MHz and 3.3 dB, 11.3 dB at twice KDCO
    alpha, beta = loop_fractions(4654, 582, 110e3, FREF, 2, 4)
    transfer = closed_loop(alpha, beta, latency=1)
    assert bandwidth(transfer, FREF) == pytest.approx(6.7e6, abs=0.1e6)
    assert peaking(transfer, FREF) == pytest.approx(3.3, abs=0.1)
    alpha, beta = loop_fractions(4654, 582, 220e3, FREF, 2, 4)
    assert peaking(closed_loop(alpha, beta, latency=1), FREF) == pytest.approx(11.3, abs=0.2)


#-------------------------------------------------------------------------------
# RTL gains
#-------------------------------------------------------------------------------
def read_package(repo, names):
    path = repo / "rtl" / "semra_pkg.sv"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    try:
        return read_localparams(path.read_text(), names)
    except ValueError as error:
        pytest.fail(f"{path}: {error}")


@pytest.fixture(scope="module")
def package(repo):
    return read_package(repo, PACKAGE_NAMES)


@pytest.fixture(scope="module")
def gear(repo):
    values = read_package(repo, GEAR_NAMES)
    return int(values["GEAR_KP_SHIFT"]), int(values["GEAR_KI_SHIFT"]), int(values["GEAR_CYCLES"])


@pytest.mark.parametrize("integrator_lag", [0, 1])
@pytest.mark.parametrize("kdco_scale", [0.9, 1.0, 1.1])
def test_rtl_gains(package, kdco_scale, integrator_lag):
    fref = package["FREF_HZ"]
    alpha, beta = loop_fractions(package["KP_DEFAULT"], package["KI_DEFAULT"],
                                 package["KDCO_NOMINAL_HZ"] * kdco_scale, fref)
    transfer = closed_loop(alpha, beta, latency=1, integrator_lag=integrator_lag)
    assert 0.65e6 <= bandwidth(transfer, fref) <= 1.35e6
    assert peaking(transfer, fref) < 2.5


#-------------------------------------------------------------------------------
# RTL acquisition gear
#-------------------------------------------------------------------------------
# The gear serves the pull-in only, but the loop must stay well damped under
# it for any KDCO that gain normalisation could leave, taken as half to twice
# the nominal value.
@pytest.mark.parametrize("kdco_scale", KDCO_SCALES)
def test_rtl_gear_peaking(package, gear, kdco_scale):
    kp_shift, ki_shift, _ = gear
    alpha, beta = loop_fractions(package["KP_DEFAULT"], package["KI_DEFAULT"],
                                 package["KDCO_NOMINAL_HZ"] * kdco_scale, package["FREF_HZ"],
                                 kp_shift, ki_shift)
    assert peaking(closed_loop(alpha, beta, latency=1), package["FREF_HZ"]) < 3.5


@pytest.mark.parametrize("kdco_scale", KDCO_SCALES)
def test_rtl_gear_shortens_pull_in(package, gear, kdco_scale):
    # a 16-step phase error settles within 2 steps in at most 60% of the
    # cycles it takes without the gear
    kp_shift, ki_shift, cycles = gear
    fref = package["FREF_HZ"]
    kdco = package["KDCO_NOMINAL_HZ"] * kdco_scale
    alpha, beta = loop_fractions(package["KP_DEFAULT"], package["KI_DEFAULT"], kdco, fref)
    gear_alpha, gear_beta = loop_fractions(package["KP_DEFAULT"], package["KI_DEFAULT"], kdco,
                                           fref, kp_shift, ki_shift)
    length = 1000
    geared = phase_step(np.r_[np.full(cycles, gear_alpha), np.full(length - cycles, alpha)],
                        np.r_[np.full(cycles, gear_beta), np.full(length - cycles, beta)])
    plain = phase_step(np.full(length, alpha), np.full(length, beta))
    assert settle_cycles(geared, 2 / 16) <= 0.6 * settle_cycles(plain, 2 / 16)
