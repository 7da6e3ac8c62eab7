# ------------------------------------------------------------------------------
# test_blockruns.py  integrator fits of the block runs
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from masbpres import blockruns
from masbpres.blockruns import BlockRunError, fit_int1, fit_int2

INT1 = {"p1": 0.9994, "a_dac": 0.2512, "a_in": 0.2487, "g1": 0.9871}
INT2 = {"p2": 0.9991, "b": 1.9873}
OFFSET = 2e-4


def int1_record(count=10, seed=5, p1=INT1["p1"], a_dac=INT1["a_dac"], a_in=INT1["a_in"],
                g1=INT1["g1"]):
    """A[0..N] from U[1..N], D[0..N-1] and B[1..N] of the bench stimulus."""
    levels = blockruns.stimulus(count, seed)
    a = [0.02]
    for n in range(count):
        a.append(p1 * a[-1] + a_dac * blockruns.VREF * levels.d[n] - a_in * levels.u[n]
                 - g1 * levels.b_drive[n] + OFFSET)
    return np.array(a), levels.u, levels.d, levels.b_drive


def int2_record(count=10, seed=5, p2=INT2["p2"], b=INT2["b"]):
    """B[0..N] from A[0..N-1] of the bench stimulus."""
    levels = blockruns.stimulus(count, seed)
    states = [-0.03]
    for n in range(count):
        states.append(p2 * states[-1] + b * levels.a_drive[n] + OFFSET)
    return np.array(states), levels.a_drive


# ------------------------------------------------------------------------------
# Known coefficients come back
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [1, 5, 9])
def test_int1_coefficients(seed):
    fit = fit_int1(*int1_record(seed=seed))
    for name, value in INT1.items():
        assert fit.coefficients[name] == pytest.approx(value, rel=1e-9)
    assert fit.offset == pytest.approx(OFFSET, rel=1e-6)
    assert fit.residual < 1e-9


@pytest.mark.parametrize("seed", [1, 5, 9])
def test_int2_coefficients(seed):
    fit = fit_int2(*int2_record(seed=seed))
    for name, value in INT2.items():
        assert fit.coefficients[name] == pytest.approx(value, rel=1e-9)
    assert fit.offset == pytest.approx(OFFSET, rel=1e-6)


def test_small_misfit_passes():
    a, u, d, b = int1_record()
    a = a + np.random.default_rng(2).normal(0, 3e-6, len(a))
    fit = fit_int1(a, u, d, b)
    assert fit.coefficients["a_in"] == pytest.approx(INT1["a_in"], rel=1e-3)


# ------------------------------------------------------------------------------
# Scale, sign and slip
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["a_dac", "a_in", "g1"])
def test_int1_factor_of_two_comes_back(name):
    fit = fit_int1(*int1_record(**{name: 2 * INT1[name]}))
    assert fit.coefficients[name] == pytest.approx(2 * INT1[name], rel=1e-6)


@pytest.mark.parametrize("name", ["a_dac", "a_in", "g1"])
def test_int1_tenfold_fails(name):
    with pytest.raises(BlockRunError, match="outside"):
        fit_int1(*int1_record(**{name: 10 * INT1[name]}))


def test_int2_factor_of_two_comes_back():
    fit = fit_int2(*int2_record(b=2 * INT2["b"]))
    assert fit.coefficients["b"] == pytest.approx(2 * INT2["b"], rel=1e-6)


def test_int2_tenfold_fails():
    with pytest.raises(BlockRunError, match="outside"):
        fit_int2(*int2_record(b=10 * INT2["b"]))


@pytest.mark.parametrize("name", ["a_dac", "a_in", "g1"])
def test_int1_swapped_sign_fails(name):
    with pytest.raises(BlockRunError, match="sign"):
        fit_int1(*int1_record(**{name: -INT1[name]}))


def test_int2_swapped_sign_fails():
    with pytest.raises(BlockRunError, match="sign"):
        fit_int2(*int2_record(b=-INT2["b"]))


def test_int1_slip_fails():
    a, u, d, b = int1_record(count=11)
    with pytest.raises(BlockRunError):
        fit_int1(a[1:], u[:-1], d[:-1], b[:-1])
    with pytest.raises(BlockRunError):
        fit_int1(a[:-1], u[1:], d[1:], b[1:])


def test_int2_slip_fails():
    states, a = int2_record(count=11)
    with pytest.raises(BlockRunError):
        fit_int2(states[1:], a[:-1])
    with pytest.raises(BlockRunError):
        fit_int2(states[:-1], a[1:])


def test_leak_outside_window_fails():
    with pytest.raises(BlockRunError, match="p1"):
        fit_int1(*int1_record(p1=0.85))


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

def test_nan_fails():
    a, u, d, b = int1_record()
    a[4] = np.nan
    with pytest.raises(BlockRunError, match="non-numbers"):
        fit_int1(a, u, d, b)
    states, drive = int2_record()
    drive = drive.copy()
    drive[2] = np.nan
    with pytest.raises(BlockRunError, match="non-numbers"):
        fit_int2(states, drive)


def test_short_record_fails():
    count = blockruns.MIN_EQUATIONS - 1
    with pytest.raises(BlockRunError, match="equations"):
        fit_int1(*int1_record(count=count))
    with pytest.raises(BlockRunError, match="equations"):
        fit_int2(*int2_record(count=count))


def test_mismatched_lengths_fail():
    a, u, d, b = int1_record()
    with pytest.raises(BlockRunError):
        fit_int1(a[:-1], u, d, b)
    with pytest.raises(BlockRunError):
        fit_int1(a, u, d[:-1], b)


def test_constant_dac_is_rank_deficient():
    a, u, d, b = int1_record()
    with pytest.raises(BlockRunError, match="rank"):
        fit_int1(a, u, np.ones_like(d), b)


def test_collinear_columns_are_rank_deficient():
    a, u, d, b = int1_record()
    with pytest.raises(BlockRunError, match="rank"):
        fit_int1(a, u, d, 3.0 * u)


def test_idle_int2_is_rank_deficient():
    states, drive = int2_record()
    with pytest.raises(BlockRunError, match="rank"):
        fit_int2(states, np.zeros_like(drive))


# ------------------------------------------------------------------------------
# Stimulus and deck levels
# ------------------------------------------------------------------------------

def test_stimulus_keeps_nominal_states_in_swing():
    levels = blockruns.stimulus()
    a, u, d, b = int1_record(count=len(levels.u), seed=blockruns.SEED, p1=1.0, a_dac=0.25,
                             a_in=0.25, g1=1.0)
    states, _ = int2_record(count=len(levels.u), seed=blockruns.SEED, p2=1.0, b=2.0)
    assert np.max(np.abs(a)) < 0.4
    assert np.max(np.abs(states)) < 0.5
    assert np.max(np.abs(levels.b_drive)) <= blockruns.B_LIMIT
    assert np.max(np.abs(levels.a_drive)) <= blockruns.A_LIMIT
    assert set(levels.d) == {-1.0, 1.0}


def test_levels_change_in_phase_2():
    text = blockruns.level_points([0.1, -0.2, 0.3], base=0.6, scale=0.5)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert levels[1] == pytest.approx(0.65)
    assert levels[-1] == pytest.approx(0.75)
    period = blockruns.waveform.PERIOD
    for time in times[2::2]:
        phase = (time - blockruns.waveform.START) % period / period
        assert 0.5 < phase < 1.0


# ------------------------------------------------------------------------------
# Noise and loop gain
# ------------------------------------------------------------------------------

def test_unity_frequency():
    frequency = np.logspace(4, 9, 101)
    loop = 9e6 / frequency
    assert blockruns.unity_frequency(frequency, loop) == pytest.approx(9e6, rel=1e-6)


def test_loop_without_crossing_fails():
    frequency = np.logspace(4, 9, 101)
    with pytest.raises(BlockRunError, match="unity"):
        blockruns.unity_frequency(frequency, np.full(101, 0.5))


def test_white_density():
    frequency = np.logspace(4, 8, 81)
    density = 24e-9 * np.sqrt(1 + 3e5 / frequency)
    assert blockruns.white_density(frequency, density) == pytest.approx(
        24e-9 * np.sqrt(1 + 3e5 / blockruns.NOISE_HZ), rel=1e-3)


def test_sloped_density_fails():
    frequency = np.logspace(4, 8, 81)
    with pytest.raises(BlockRunError, match="white"):
        blockruns.white_density(frequency, 24e-9 * np.sqrt(1 + 5e6 / frequency))


@pytest.mark.parametrize("bad", [np.nan, 0.0, -1e-9])
def test_bad_density_fails(bad):
    frequency = np.logspace(4, 8, 81)
    density = np.full(81, 24e-9)
    density[40] = bad
    with pytest.raises(BlockRunError, match="finite and positive"):
        blockruns.white_density(frequency, density)


def test_temperature_of_every_analysis():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    blockruns.check_temperature(log * 2, 27.0)
    with pytest.raises(BlockRunError):
        blockruns.check_temperature(log + log.replace("27.0", "125.0", 1), 27.0)
    with pytest.raises(BlockRunError):
        blockruns.check_temperature("", 27.0)
