import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ishex import measure, model, spice

CASE = Path(__file__).parent / "cases" / "model_pair"
TEMP = 27.0


def ekv_device(ic, slope, current, temperature_c=TEMP):
    """Current, g_m and dg_m/dI of an EKV device written out by hand."""
    thermal = model.thermal_voltage(temperature_c)
    root = math.sqrt(ic)
    gm = current * (1 - math.exp(-root)) / (root * slope * thermal)
    gp = (1 - math.exp(-root) + root * math.exp(-root)) / (2 * root * slope * thermal)
    return current, gm, gp


# input pair

def test_ekv_ratio_limits():
    assert model.ekv_gm_ratio(1e-4) == pytest.approx(1.0, abs=1e-4)
    assert model.ekv_gm_ratio(40.0) == pytest.approx(0.5, abs=0.02)
    assert model.ekv_gm_ratio(1.0) == pytest.approx((1 - math.exp(-1) + math.exp(-1)) / (2 * (1 - math.exp(-1))))


@pytest.mark.parametrize("ic, slope", [(0.5, 1.7), (2.0, 1.35), (8.0, 1.2)])
def test_ekv_from_pair_recovers_the_device(ic, slope):
    found_ic, found_slope = model.ekv_from_pair(*ekv_device(ic, slope, 6.8e-6), TEMP)
    assert found_ic == pytest.approx(ic, rel=1e-6)
    assert found_slope == pytest.approx(slope, rel=1e-6)


def test_ekv_from_pair_tells_a_doubled_gp():
    current, gm, gp = ekv_device(2.0, 1.35, 6.8e-6)
    found_ic, _ = model.ekv_from_pair(current, gm, 1.2 * gp, TEMP)
    assert found_ic < 1.0
    with pytest.raises(ValueError):
        model.ekv_from_pair(current, gm, 2 * gp, TEMP)


def test_ekv_from_pair_refuses_a_swapped_sign_or_no_current():
    current, gm, gp = ekv_device(2.0, 1.35, 6.8e-6)
    with pytest.raises(ValueError):
        model.ekv_from_pair(current, gm, -gp, TEMP)
    with pytest.raises(ValueError):
        model.ekv_from_pair(0.0, gm, gp, TEMP)
    with pytest.raises(ValueError):
        model.ekv_from_pair(current, math.nan, gp, TEMP)


def test_pair_operating_point_of_the_case():
    point = model.pair_operating_point(CASE, ("gp", "gn"), TEMP)
    elements = spice.read_listing(CASE / "listing.txt")
    first = {}
    for table in spice.read_show(CASE / "show_m.txt").values():
        first.update(spice.bind_show(table, elements))
    second = {}
    for table in spice.read_show(CASE / "show_m2.txt").values():
        second.update(spice.bind_show(table, elements))
    name = "m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt"
    gp = ((second[name]["values"]["gm"] - first[name]["values"]["gm"])
          / (abs(second[name]["values"]["id"]) - abs(first[name]["values"]["id"])))
    assert point["gp"] == pytest.approx(gp, rel=1e-9)
    assert point["i_tail"] == pytest.approx(2 * abs(first[name]["values"]["id"]), rel=1e-9)
    # 2 % more bias current into a 2:1 mirror: the tail moves by about that share
    assert 5e-6 < point["i_tail"] < 20e-6
    assert 0 < point["ic_pair"] < 50 and 1 < point["n_pair"] < 2.5
    assert point["v_sg"] > 0
    assert point["c_gs1"] == pytest.approx(point["c_gs2"], rel=1e-3)
    assert 0 < point["c_t"] < point["c_gs1"] + point["c_gs2"]


def test_pair_operating_point_needs_its_second_table(tmp_path):
    for name in ("listing.txt", "show_m.txt", "show_d.txt"):
        shutil.copy(CASE / name, tmp_path / name)
    with pytest.raises(FileNotFoundError):
        model.pair_operating_point(tmp_path, ("gp", "gn"), TEMP)
    (tmp_path / "show_m2.txt").write_text("BSIM4v5\n device nothing here\n")
    with pytest.raises((ValueError, KeyError)):
        model.pair_operating_point(tmp_path, ("gp", "gn"), TEMP)


# switch, pseudo-resistor, output stage, noise

def test_fit_conductance_known_curve():
    levels = np.linspace(0.71, 0.91, 41)
    conductance = 0.05 * (1 - 6.5 * (levels - 0.81) + 12 * (levels - 0.81) ** 2)
    fit = model.fit_conductance(levels, conductance, 0.81)
    assert fit["g"] == pytest.approx(0.05)
    assert fit["slope"] == pytest.approx(-6.5)
    assert fit["curve"] == pytest.approx(12)
    rising = model.fit_conductance(levels, 0.05 * (1 + 6.5 * (levels - 0.81)), 0.81)
    assert rising["slope"] == pytest.approx(6.5)


def test_fit_conductance_refuses_garbage():
    with pytest.raises(ValueError):
        model.fit_conductance([0.8, 0.9, 1.0], [0.05, -0.01, 0.05], 0.9)
    with pytest.raises(ValueError):
        model.fit_conductance([0.8, 0.9], [0.05, 0.05], 0.9)
    with pytest.raises(ValueError):
        model.fit_conductance([0.8, 0.9, 1.0], [0.05, math.nan, 0.05], 0.9)


def test_gate_network_known_driver():
    frequency, resistance, c_channel, c_ground = 100e6, 2.5e3, 800e-15, 60e-15
    jw = 2j * math.pi * frequency
    ratio = jw * resistance * c_channel / (1 + jw * resistance * (c_channel + c_ground))
    network = model.gate_network(ratio, c_channel, frequency)
    assert network["r_drive"] == pytest.approx(resistance)
    assert network["c_ground"] == pytest.approx(c_ground)
    doubled = model.gate_network(ratio, c_channel, 2 * frequency)
    assert doubled["r_drive"] == pytest.approx(resistance / 2)


def test_gate_network_refuses_a_lagging_gate():
    frequency, resistance, c_channel = 100e6, 2.5e3, 800e-15
    jw = 2j * math.pi * frequency
    ratio = jw * resistance * c_channel / (1 + jw * resistance * c_channel)
    with pytest.raises(ValueError):
        model.gate_network(ratio.conjugate(), c_channel, frequency)
    with pytest.raises(ValueError):
        model.gate_network(0j, c_channel, frequency)
    with pytest.raises(ValueError):
        model.gate_network(complex(math.nan, 0.1), c_channel, frequency)


def element_current(outer, inner, level, i_rps, slope, temperature_c=TEMP):
    thermal = model.thermal_voltage(temperature_c)
    return i_rps * np.exp((outer - level) / (slope * thermal)) * (1 - np.exp(-(outer - inner) / thermal))


def test_fit_rps_element_known_device():
    level = 0.536
    inner = np.arange(level - 0.05, level + 0.05 + 1e-9, 0.002)
    outer = np.arange(level - 0.03, level + 0.03 + 1e-9, 0.002)
    fit = model.fit_rps_element(inner, element_current(level, inner, level, 4.8e-14, 1.39),
                                outer, element_current(outer, level - 0.2, level, 4.8e-14, 1.39), level, TEMP)
    assert fit["i_rps"] == pytest.approx(4.8e-14, rel=1e-6)
    assert fit["n_rps"] == pytest.approx(1.39, rel=1e-3)


def test_fit_rps_element_refuses_reversed_current():
    level = 0.5
    inner = np.linspace(0.45, 0.55, 51)
    outer = np.linspace(0.47, 0.53, 31)
    with pytest.raises(ValueError):
        model.fit_rps_element(inner, element_current(level, inner, level, 5e-14, 1.4),
                              outer, -element_current(outer, 0.3, level, 5e-14, 1.4), level, TEMP)


def test_rps_battery_small_carrier_and_sign():
    thermal = model.thermal_voltage(TEMP)
    amplitude, slope = 1e-3, 1.4
    expected = amplitude**2 * (2 - slope) / (4 * thermal * slope)
    assert model.rps_battery(amplitude, slope, TEMP) == pytest.approx(expected, rel=0.01)
    assert model.rps_battery(2 * amplitude, slope, TEMP) == pytest.approx(4 * expected, rel=0.02)
    with pytest.raises(ValueError):
        model.rps_battery(amplitude, 0.9, TEMP)


def compression_sweep(a0, knee, order, offset=50e-6):
    output = np.linspace(-0.8, 0.8, 161)
    error = offset - output * (1 + (np.abs(output) / 2 / knee) ** (2 * order)) / a0
    return output, error


def test_fit_compression_known_stage():
    fit = model.fit_compression(*compression_sweep(6000, 0.33, 4))
    assert fit["a0"] == pytest.approx(6000, rel=0.01)
    assert fit["v_knee"] == pytest.approx(0.33, rel=0.03)
    assert fit["knee_order"] == 4
    softer = model.fit_compression(*compression_sweep(6000, 0.33, 2))
    assert softer["knee_order"] == 2


def test_fit_compression_refuses_positive_feedback_and_no_knee():
    output, error = compression_sweep(6000, 0.33, 4)
    with pytest.raises(ValueError):
        model.fit_compression(output, -error)
    with pytest.raises(ValueError):
        model.fit_compression(output, 50e-6 - output / 6000)
    with pytest.raises(ValueError):
        model.fit_compression(output[:3], error[:3])


def test_fit_noise_known_terms():
    frequency = np.logspace(math.log10(0.5), math.log10(5e3), 41)
    density = np.sqrt(1.2e-15 + 7e-13 / frequency + 3e-14 / frequency**2)
    terms = model.fit_noise(frequency, density)
    assert terms["white"] == pytest.approx(1.2e-15, rel=1e-6)
    assert terms["flicker"] == pytest.approx(7e-13, rel=1e-6)
    assert terms["shaped"] == pytest.approx(3e-14, rel=1e-6)


def test_fit_noise_refuses_garbage():
    frequency = np.logspace(0, 3, 10)
    with pytest.raises(ValueError):
        model.fit_noise(frequency, np.full(10, math.nan))
    with pytest.raises(ValueError):
        model.fit_noise(frequency[:3], np.ones(3))


# figures

def test_band_frequencies():
    band = model.band_frequencies(10e6, 1e9, 5)
    assert len(band) == 11
    assert band[0] == pytest.approx(10e6) and band[-1] == pytest.approx(1e9)
    assert band[1] / band[0] == pytest.approx(10 ** 0.2)
    with pytest.raises(ValueError):
        model.band_frequencies(1e9, 10e6, 5)


def test_band_worst_in_both_orders():
    shifts = {"1e+07": model.band_shift(-0.73, 0.02), "3.98e+08": model.band_shift(-0.89, -0.001)}
    assert measure.largest_magnitude(shifts) == ("3.98e+08", pytest.approx(0.891))
    reordered = dict(reversed(list(shifts.items())))
    assert measure.largest_magnitude(reordered) == ("3.98e+08", pytest.approx(0.891))
    assert model.band_shift(0.5, -0.25) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        model.band_shift(math.nan, 0.0)


def test_relative_error_percent():
    assert model.relative_error_percent(0.9, 0.75) == pytest.approx(20)
    assert model.relative_error_percent(-0.6, 0.75) == pytest.approx(180)
    with pytest.raises(ValueError):
        model.relative_error_percent(0.9, 0.0)
    with pytest.raises(ValueError):
        model.relative_error_percent(None, 0.75)


def test_dynamic_range():
    assert model.dynamic_range_db(10 * 2 * math.sqrt(2), 10.0) == pytest.approx(60.0)
    assert model.dynamic_range_db(20 * 2 * math.sqrt(2), 10.0) == pytest.approx(66.0206, rel=1e-5)
    with pytest.raises(ValueError):
        model.dynamic_range_db(14.0, 0.0)


def test_junction_capacitance_of_the_case():
    elements = spice.read_listing(CASE / "listing.txt")
    bound = {}
    for table in spice.read_show(CASE / "show_m.txt").values():
        bound.update(spice.bind_show(table, elements))
    drains = sum(bound[element.name]["values"]["capbd"] for element in elements
                 if element.kind == "m" and element.nodes[0] == "dp")
    found = model.junction_capacitance(CASE, "dp", "listing.txt", "show_m.txt")
    assert found == pytest.approx(drains) and found > 0
    assert model.junction_capacitance(CASE, "nothing", "listing.txt", "show_m.txt") == 0
    with pytest.raises(FileNotFoundError):
        model.junction_capacitance(CASE, "dp", "listing.txt", "missing.txt")
