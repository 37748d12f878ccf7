import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

GM = 1.4e-6
SPAN = 0.16


def sweep(vlin=0.16, cubic=0.23, quintic=0.0, gm=GM):
    volts = np.linspace(-0.4, 0.4, 161)
    return volts, model_fit.transfer_law(volts, gm, vlin, cubic, quintic)


@pytest.mark.parametrize("vlin, cubic, quintic", [(0.16, 0.23, 0.0), (0.155, 0.20, 0.05), (0.08, 0.23, 0.1),
                                                  (0.15, 0.0, 0.3), (0.2, 0.1, 1.0)])
def test_transfer_known_law(vlin, cubic, quintic):
    result = model_fit.fit_transfer(*sweep(vlin, cubic, quintic), GM, SPAN)
    assert result["vlin"] == pytest.approx(vlin, rel=1e-4)
    assert result["cubic"] == pytest.approx(cubic, abs=1e-4)
    assert result["quintic"] == pytest.approx(quintic, abs=1e-4)
    assert result["rms_pct"] < 1e-3


def test_transfer_law_small_signal():
    volts = np.array([-1e-6, 1e-6])
    assert np.diff(model_fit.transfer_law(volts, GM, 0.15, 0.2, 0.05))[0] / 2e-6 == pytest.approx(GM, rel=1e-9)


def test_transfer_law_third_order():
    # tanh(u + c u^3) = u + (c - 1/3) u^3 + O(u^5)
    volts = np.array([1e-3])
    bend = model_fit.transfer_law(volts, GM, 0.15, 0.2, 0.05)[0] / (GM * volts[0]) - 1
    assert bend == pytest.approx((0.2 - 1 / 3) * (1e-3 / 0.15) ** 2, rel=1e-3)


def test_transfer_fit_ignores_points_beyond_the_span():
    volts, amperes = sweep(0.155, 0.20, 0.05)
    outside = np.abs(volts) > SPAN + 1e-9
    amperes[outside] = np.sign(volts[outside]) * 3e-7
    result = model_fit.fit_transfer(volts, amperes, GM, SPAN)
    assert result["vlin"] == pytest.approx(0.155, rel=1e-4)
    assert result["cubic"] == pytest.approx(0.20, abs=1e-4)
    assert result["quintic"] == pytest.approx(0.05, abs=1e-4)


def test_transfer_fit_matches_a_cubic_bend():
    # a pure third-order transfer, i = gm v (1 - a3 v^2), is matched by the
    # law's own third order to within the fit error
    volts = np.linspace(-0.2, 0.2, 81)
    amperes = GM * volts * (1 - 5.0 * volts ** 2)
    result = model_fit.fit_transfer(volts, amperes, GM, SPAN)
    bend = (result["cubic"] - 1 / 3) / result["vlin"] ** 2
    assert bend == pytest.approx(-5.0, rel=0.05)
    assert result["rms_pct"] < 0.5


def test_transfer_even_bend_misfit_is_reported():
    volts = np.linspace(-0.4, 0.4, 161)
    amperes = GM * volts * (1 + 2 * volts)
    assert model_fit.fit_transfer(volts, amperes, GM, SPAN)["rms_pct"] > 5


@pytest.mark.parametrize("garble", ["nan", "short", "reversed", "inverted", "narrow", "lengths", "span"])
def test_transfer_garbled_input_fails(garble):
    volts, amperes = sweep()
    span = SPAN
    if garble == "nan":
        amperes[70] = np.nan
    elif garble == "short":
        volts, amperes = volts[:3], amperes[:3]
    elif garble == "reversed":
        volts = volts[::-1]
    elif garble == "inverted":
        amperes = -amperes
    elif garble == "narrow":
        volts = volts / 4
    elif garble == "lengths":
        amperes = amperes[:-1]
    elif garble == "span":
        span = 0.0
    with pytest.raises(FitError):
        model_fit.fit_transfer(volts, amperes, GM, span)


def test_noise_known_densities():
    frequency = np.logspace(0, 5, 51)
    density = np.sqrt(4e-14 + 2e-12 / frequency)
    result = model_fit.fit_noise(frequency, density)
    assert result["white"] == pytest.approx(4e-14, rel=1e-6)
    assert result["flicker"] == pytest.approx(2e-12, rel=1e-6)


def test_noise_white_only():
    frequency = np.logspace(0, 5, 51)
    result = model_fit.fit_noise(frequency, np.full(51, 2e-7))
    assert result["white"] == pytest.approx(4e-14, rel=1e-6)
    assert result["flicker"] == pytest.approx(0, abs=1e-20)


@pytest.mark.parametrize("garble", ["negative", "narrow", "nan", "empty"])
def test_noise_garbled_input_fails(garble):
    frequency = np.logspace(0, 5, 51)
    density = np.sqrt(4e-14 + 2e-12 / frequency)
    if garble == "negative":
        density[10] = -density[10]
    elif garble == "narrow":
        frequency = np.linspace(1000, 2000, 51)
    elif garble == "nan":
        density[3] = np.nan
    elif garble == "empty":
        frequency, density = [], []
    with pytest.raises(FitError):
        model_fit.fit_noise(frequency, density)


def butterworth_db(frequency, corner, dc_db=0.0):
    return dc_db - 10 * np.log10(1 + (frequency / corner) ** 8)


@pytest.mark.parametrize("corner, dc_db", [(5000.0, 0.0), (5184.0, -0.2), (2500.0, 6.0)])
def test_f3db_of_butterworth(corner, dc_db):
    frequency = np.logspace(1, 5, 201)
    assert model_fit.f3db(frequency, butterworth_db(frequency, corner, dc_db)) == pytest.approx(corner, rel=2e-3)


def test_f3db_takes_the_first_falling_crossing():
    frequency = np.logspace(1, 5, 201)
    gain = butterworth_db(frequency, 5000.0)
    gain[frequency > 20000] = 0.0
    assert model_fit.f3db(frequency, gain) == pytest.approx(5000.0, rel=2e-3)


@pytest.mark.parametrize("garble", ["flat", "reversed", "no_reference", "nan"])
def test_f3db_garbled_input_fails(garble):
    frequency = np.logspace(1, 5, 201)
    gain = butterworth_db(frequency, 5000.0)
    if garble == "flat":
        gain = np.zeros_like(gain)
    elif garble == "reversed":
        frequency = frequency[::-1]
    elif garble == "no_reference":
        frequency = frequency * 10
    elif garble == "nan":
        gain[100] = np.nan
    with pytest.raises(FitError):
        model_fit.f3db(frequency, gain)


@pytest.mark.parametrize("model, reference", [(5.25, 5.0), (4.75, 5.0)])
def test_error_pct_both_orders(model, reference):
    assert model_fit.error_pct(model, reference) == pytest.approx(5.0, rel=1e-12)


def test_error_pct_refuses_zero():
    with pytest.raises(FitError):
        model_fit.error_pct(5.0, 0.0)


def test_offset_statistics_known():
    result = model_fit.offset_statistics([1e-3, 2e-3, 3e-3, 4e-3, 5e-3])
    assert result["mean"] == pytest.approx(3e-3)
    assert result["sigma"] == pytest.approx(math.sqrt(2.5) * 1e-3)
    assert result["high"] == pytest.approx(3e-3 + 3 * math.sqrt(2.5) * 1e-3)
    assert result["count"] == 5


@pytest.mark.parametrize("values", [[1e-3, 2e-3], [1e-3, float("nan"), 2e-3, 3e-3]])
def test_offset_statistics_garbled_fails(values):
    with pytest.raises(FitError):
        model_fit.offset_statistics(values)


def sine(second=0.005, third=0.01, periods=5, points=2000, fundamental=1000.0):
    times = np.arange(points) * periods / fundamental / points
    phase = 2 * math.pi * fundamental * times
    return times, np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase + 1.1) + 0.2


@pytest.mark.parametrize("second, third", [(0.005, 0.01), (0.01, 0.005), (0.0, 0.02)])
def test_thd_known(second, third):
    assert model_fit.thd(*sine(second, third), 1000.0) == pytest.approx(math.hypot(second, third), rel=1e-9)


@pytest.mark.parametrize("garble", ["part_period", "uneven", "few_points"])
def test_thd_garbled_fails(garble):
    times, values = sine()
    if garble == "part_period":
        times, values = times[:-150], values[:-150]
    elif garble == "uneven":
        times = times.copy()
        times[7] += 0.3 * (times[8] - times[7])
    elif garble == "few_points":
        times, values = sine(points=40)
    with pytest.raises(FitError):
        model_fit.thd(times, values, 1000.0)


def test_crossing_known():
    amplitudes = [10.0, 20.0, 40.0, 80.0]
    values = [0.1, 0.3, 0.9, 2.7]
    expected = 40 * 2 ** (math.log(1 / 0.9) / math.log(3))
    assert model_fit.crossing(amplitudes, values, 1.0) == pytest.approx(expected, rel=1e-12)


def test_crossing_never():
    assert model_fit.crossing([10.0, 20.0, 40.0], [0.1, 0.2, 0.4], 1.0) is None


@pytest.mark.parametrize("amplitudes, values", [([10.0, 20.0, 40.0], [1.5, 2.0, 3.0]),
                                                ([10.0, 40.0, 20.0], [0.1, 0.2, 2.0]),
                                                ([10.0, 20.0, 40.0], [0.1, 0.0, 2.0])])
def test_crossing_garbled_fails(amplitudes, values):
    with pytest.raises(FitError):
        model_fit.crossing(amplitudes, values, 1.0)


def front_sweep(gain=8.06, rout=751e3, cout=0.31e-12, load=2e-12, sign=1.0):
    frequency = np.logspace(1, 7, 121)
    lag = 1 + 1j * 2 * math.pi * frequency * rout * (cout + load) / 2
    return frequency, sign * gain / lag, rout / lag


@pytest.mark.parametrize("gain, rout, cout", [(8.06, 751e3, 0.31e-12), (7.9, 690e3, 0.0), (8.2, 820e3, 1.1e-12)])
def test_front_stage_known(gain, rout, cout):
    result = model_fit.front_stage(*front_sweep(gain, rout, cout), 2e-12)
    assert result["gain"] == pytest.approx(gain, rel=1e-6)
    assert result["rout"] == pytest.approx(rout, rel=1e-6)
    assert result["pole"] == pytest.approx(1 / (math.pi * rout * (cout + 2e-12)), rel=1e-6)
    assert result["cout"] == pytest.approx(cout, abs=1e-17)


def test_front_stage_without_load():
    result = model_fit.front_stage(*front_sweep(load=0.0), 0.0)
    assert result["cout"] == pytest.approx(0.31e-12, rel=1e-6)


def test_front_stage_pole_is_the_3db_frequency_of_two_poles():
    frequency, gain, impedance = front_sweep()
    second = 2e6
    gain = gain / (1 + 1j * frequency / second)
    first = 1 / (math.pi * 751e3 * 2.31e-12)
    exact = first * math.sqrt((math.sqrt((1 + (first / second) ** 2) ** 2 + 4 * (first / second) ** 2)
                               - 1 - (first / second) ** 2) / 2) / (first / second)
    result = model_fit.front_stage(frequency, gain, impedance, 2e-12)
    assert result["pole"] == pytest.approx(exact, rel=1e-3)
    assert result["pole"] < first


@pytest.mark.parametrize("garble", ["load_too_large", "negative_load", "negative_rout", "nan", "short", "flat"])
def test_front_stage_garbled_input_fails(garble):
    frequency, gain, impedance = front_sweep()
    load = 2e-12
    if garble == "load_too_large":
        load = 3e-12
    elif garble == "negative_load":
        load = -1e-12
    elif garble == "negative_rout":
        impedance = -impedance
    elif garble == "nan":
        gain[60] = np.nan
    elif garble == "short":
        frequency, gain, impedance = frequency[:2], gain[:2], impedance[:2]
    elif garble == "flat":
        gain = np.full_like(gain, 8.0)
    with pytest.raises(FitError):
        model_fit.front_stage(frequency, gain, impedance, load)


def bypass_divider(rbypass, roff, source):
    series = 2 * source + 2 * rbypass
    return roff / (roff + series), series * roff / (series + roff)


@pytest.mark.parametrize("rbypass, roff", [(182.0, 819e3), (1500.0, 750e3), (20.0, 10e6)])
def test_bypass_split_known(rbypass, roff):
    result = model_fit.bypass_split(*bypass_divider(rbypass, roff, 1e3), 1e3)
    assert result["rbypass"] == pytest.approx(rbypass, rel=1e-6)
    assert result["roff"] == pytest.approx(roff, rel=1e-6)


@pytest.mark.parametrize("gain, impedance", [(1.0, 2400.0), (0.0, 2400.0), (1.2, 2400.0), (0.99, 1900.0),
                                             (0.99, -2400.0)])
def test_bypass_split_garbled_fails(gain, impedance):
    with pytest.raises(FitError):
        model_fit.bypass_split(gain, impedance, 1e3)
