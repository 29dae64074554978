"""Parameters of the Verilog-A channel model from block runs, and the figures the model gives."""

import math

import numpy as np

from . import measure, rfi, spice

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


def _finite(name, *values):
    for value in values:
        if value is None or not math.isfinite(value):
            raise ValueError(f"{name} is missing or not finite")


# input pair

def ekv_gm_ratio(root):
    """(dgm/dI) / (gm/I) of an EKV device at sqrt(IC) = root.

    With I = I_spec x^2 and x = ln(1 + exp(v / 2)), gm / I = (1 - exp(-x)) / (x n U_T) and
    dgm / dI = (1 - exp(-x) + x exp(-x)) / (2 x n U_T), so the ratio needs neither n nor U_T.
    It falls from 1 in weak inversion to 1/2 in strong inversion."""
    decay = math.exp(-root)
    return (1 - decay + root * decay) / (2 * (1 - decay))


def ekv_from_pair(current, gm, gp, temperature_c):
    """Inversion coefficient and slope factor of one half from its current, g_m and dg_m/dI.

    The EKV form then matches the half's current and its first two derivatives at the
    operating point, which is what the product term needs."""
    _finite("the pair's operating point", current, gm, gp)
    if current <= 0 or gm <= 0:
        raise ValueError("the pair carries no current")
    ratio = gp * current / gm
    if not 0.5 < ratio < 1:
        raise ValueError(f"(dgm/dI)/(gm/I) = {ratio:.4f} lies outside the EKV range (0.5, 1)")
    low, high = 1e-6, 60.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if ekv_gm_ratio(middle) > ratio:
            low = middle
        else:
            high = middle
    root = 0.5 * (low + high)
    slope = (1 - math.exp(-root)) / root * current / (gm * thermal_voltage(temperature_c))
    return root * root, slope


def pair_operating_point(directory, gates, temperature_c):
    """The pair's current, g_m and capacitances from the first show tables, and g_p from the
    change of g_m against current between the two operating points."""
    elements = spice.read_listing(directory / "listing.txt")
    # an extracted core brings no diodes, and then show d writes no table
    shows = ["show_m.txt"] + (["show_d.txt"] if any(element.kind == "d" for element in elements) else [])
    bound = {}
    for name in shows:
        for table in spice.read_show(directory / name).values():
            bound.update(spice.bind_show(table, elements))
    pair = rfi.tail_network(rfi.find_pair(elements, gates), elements, bound)

    second = {}
    for table in spice.read_show(directory / "show_m2.txt").values():
        second.update(spice.bind_show(table, elements))

    halves = []
    for side in pair.sides:
        gm2 = sum(second[device.name]["values"]["gm"] for device in side.devices)
        current2 = sum(abs(second[device.name]["values"]["id"]) for device in side.devices)
        if current2 == side.current:
            raise ValueError("the second operating point did not move the pair's current")
        halves.append((side.current, side.gm, (gm2 - side.gm) / (current2 - side.current)))
    current = sum(half[0] for half in halves) / 2
    gm = sum(half[1] for half in halves) / 2
    gp = sum(half[2] for half in halves) / 2
    ic, slope = ekv_from_pair(current, gm, gp, temperature_c)

    source_gate = []
    gate_rest = 0.0
    for side in pair.sides:
        for device in side.devices:
            values = bound[device.name]["values"]
            reverse = rfi.reversed_mode(values)
            if not reverse:
                source_gate.append(values["vgs"])
            matrix = rfi.charge_matrix(values, reverse)
            on_tail = [index for index, node in enumerate(device.nodes) if node == pair.tail]
            gate_rest += matrix[1, 1] + matrix[1, on_tail].sum()
    if not source_gate:
        raise ValueError("no device of the pair runs in forward mode, so V_SG is not known")

    # with the wells off the tail, the tail's swing acts on the halves through gmbs as well
    on_tail = all(side.bulk_on_tail for side in pair.sides)
    body = 0.0 if on_tail else sum(side.gmbs for side in pair.sides) / sum(side.gm for side in pair.sides)

    return {
        "i_tail": 2 * current,
        "gm": gm,
        "gp": gp,
        "ic_pair": ic,
        "n_pair": slope,
        "v_sg": float(np.mean(source_gate)),
        "body": body,
        "c_gs1": pair.sides[0].cgs,
        "c_gs2": pair.sides[1].cgs,
        "c_t": pair.ct,
        "c_gate_rest": gate_rest / 2,
        "tail": pair.tail,
    }


def net_capacitors(elements, net, skip_prefixes=(), exclude_nodes=()):
    """Capacitance from net to ground and to each other node, from the listing's capacitors."""
    to_ground, to_nodes = 0.0, {}
    for element in elements:
        if element.kind != "c" or net not in element.nodes:
            continue
        if any(element.name.startswith(prefix) for prefix in skip_prefixes):
            continue
        other = element.nodes[1] if element.nodes[0] == net else element.nodes[0]
        if other in exclude_nodes:
            continue
        _finite(element.name, element.value)
        if other == "0":
            to_ground += element.value
        else:
            to_nodes[other] = to_nodes.get(other, 0.0) + element.value
    return to_ground, to_nodes


def element_value(elements, name):
    for element in elements:
        if element.name == name:
            _finite(name, element.value)
            return element.value
    raise ValueError(f"the listing has no {name}")


# switch, pseudo-resistor, output stage and noise

def fit_conductance(levels, conductance, center):
    """Conductance as g (1 + slope (v - center) + curve (v - center)^2), least squares."""
    levels = np.asarray(levels, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if levels.shape != conductance.shape or levels.size < 3:
        raise ValueError("the switch sweep needs three or more points")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(conductance))) or np.any(conductance <= 0):
        raise ValueError("the switch sweep holds a non-positive or non-finite conductance")
    curve, slope, value = np.polyfit(levels - center, conductance, 2)
    return {"g": value, "slope": slope / value, "curve": curve / value}


def gate_network(ratio, c_channel, frequency):
    """Driver output resistance and gate capacitance to ground from the gate's share of a carrier
    on the channel, ratio = jw R C_ch / (1 + jw R (C_ch + C_ground)).

    Then 1/ratio = 1 + C_ground / C_ch + 1 / (jw R C_ch), so the real part gives C_ground and
    the imaginary part R."""
    _finite("the gate ratio", ratio.real, ratio.imag, c_channel)
    if ratio == 0 or c_channel <= 0:
        raise ValueError("the gate does not follow the channel, or the channel has no gate capacitance")
    inverse = 1 / ratio
    omega = 2 * math.pi * frequency
    if inverse.imag >= 0:
        raise ValueError("the gate leads the channel in the wrong sense for a resistive driver")
    c_ground = c_channel * (inverse.real - 1)
    if c_ground < -0.05 * c_channel:
        raise ValueError(f"the gate ratio gives {c_ground:.3g} F to ground")
    return {"r_drive": -1 / (omega * c_channel * inverse.imag), "c_ground": max(c_ground, 0.0)}


def channel_gate_capacitance(directory, gate, channel, listing="switch_listing.txt", show="switch_show.txt"):
    """Capacitance from a switch's gate to its channel terminals (both sides, overlaps included),
    over every MOS device gated by gate whose drain and source are the two channel nets."""
    elements = spice.read_listing(directory / listing)
    bound = {}
    for table in spice.read_show(directory / show).values():
        bound.update(spice.bind_show(table, elements))
    total, count = 0.0, 0
    for element in elements:
        if element.kind != "m" or element.nodes[1] != gate or {element.nodes[0], element.nodes[2]} != set(channel):
            continue
        if element.name not in bound:
            raise ValueError(f"{element.name} is not in the show table")
        values = bound[element.name]["values"]
        # the sum over both channel terminals does not depend on which one the device takes as source
        matrix = rfi.charge_matrix(values)
        total -= matrix[1, 0] + matrix[1, 2]
        count += 1
    if count == 0:
        raise ValueError(f"no device gated by {gate} joins {' and '.join(channel)}")
    return total


def junction_capacitance(directory, net, listing="switch_listing.txt", show="switch_show.txt"):
    """Drain and source junction capacitance of every MOS device on net."""
    elements = spice.read_listing(directory / listing)
    bound = {}
    for table in spice.read_show(directory / show).values():
        bound.update(spice.bind_show(table, elements))
    total = 0.0
    for element in elements:
        if element.kind != "m":
            continue
        for index, key in ((0, "capbd"), (2, "capbs")):
            if element.nodes[index] == net:
                value = bound.get(element.name, {}).get("values", {}).get(key, math.nan)
                _finite(f"{key} of {element.name}", value)
                total += value
    return total


def fit_rps_element(inner, inner_current, outer, outer_current, level, temperature_c):
    """Specific current and slope factor of the input-side device,
    I = i_rps exp((v_a - level) / (n U_T)) (1 - exp(-(v_a - v_i) / U_T)).

    i_rps comes from the inner sweep at v_a = level, n from the outer sweep with the inner
    node held low, where the bracket is 1 and ln I rises as v_a / (n U_T)."""
    thermal = thermal_voltage(temperature_c)
    inner, inner_current = np.asarray(inner, dtype=float), np.asarray(inner_current, dtype=float)
    outer, outer_current = np.asarray(outer, dtype=float), np.asarray(outer_current, dtype=float)
    for name, array in (("inner sweep", inner_current), ("outer sweep", outer_current)):
        if array.size < 3 or not np.all(np.isfinite(array)):
            raise ValueError(f"the {name} is short or holds nan")
    bracket = 1 - np.exp(-(level - inner) / thermal)
    usable = np.abs(bracket) > 0.2
    if usable.sum() < 3:
        raise ValueError("the inner sweep does not reach 0.2 U_T from the level")
    i_rps = float(np.median(inner_current[usable] / bracket[usable]))
    if outer_current.min() <= 0:
        raise ValueError("the outer sweep must carry current one way only")
    slope_per_volt = np.polyfit(outer, np.log(outer_current), 1)[0]
    if slope_per_volt <= 0:
        raise ValueError("the outer sweep's current does not rise with the outer voltage")
    return {"i_rps": i_rps, "n_rps": 1 / (slope_per_volt * thermal)}


def bessel_i0(argument):
    return float(np.i0(argument))


def rps_battery(amplitude, slope, temperature_c):
    """Inner voltage, above the outer level, at which the input-side device's mean current
    vanishes under a carrier of that amplitude on its outer terminal."""
    thermal = thermal_voltage(temperature_c)
    if slope <= 1:
        raise ValueError("the slope factor must exceed 1")
    a = amplitude / thermal
    return thermal * math.log(bessel_i0(a / slope) / bessel_i0(a * (slope - 1) / slope))


def fit_compression(output, error, orders=range(1, 9)):
    """Output conductance g0 (1 + (v / v_knee)^(2 k)) of each side, v its output's deviation,
    fitted to the sweep of differential output against the input error it leaves.

    The input error is e = o g(o / 2) / g_m, so the incremental gain -do/de is
    a0 / (1 + (2 k + 1) ((o / 2) / v_knee)^(2 k)), which the input offset does not touch.
    The order k is the one of the listed ones with the least squared error in ln A."""
    output = np.asarray(output, dtype=float)
    error = np.asarray(error, dtype=float)
    if output.shape != error.shape or output.size < 5:
        raise ValueError("the output sweep needs five or more points")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(error))):
        raise ValueError("the output sweep holds nan")
    order_index = np.argsort(output)
    output, error = output[order_index], error[order_index]
    if np.any(np.diff(output) <= 0):
        raise ValueError("the output does not move monotonically with the offset")
    gain = -np.gradient(output, error)
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise ValueError("the sweep's error has the wrong sign somewhere: the loop is not negative feedback")
    side = np.abs(output) / 2
    a0 = float(np.max(gain))
    strong = (a0 / gain - 1) > 0.05
    if strong.sum() < 2:
        raise ValueError("the gain does not fall by 5 % anywhere over the sweep")
    best = None
    for order in orders:
        # ln((a0 / A - 1) / (2 k + 1)) = 2 k ln(side) - 2 k ln(v_knee)
        lows = (a0 / gain[strong] - 1) / (2 * order + 1)
        knee = float(np.exp(np.mean(np.log(side[strong]) - np.log(lows) / (2 * order))))
        model = a0 / (1 + (2 * order + 1) * (side / knee) ** (2 * order))
        residual = float(np.sum(np.log(model / gain) ** 2))
        if best is None or residual < best[0]:
            best = (residual, order, knee)
    return {"a0": a0, "v_knee": best[2], "knee_order": best[1]}


def fit_noise(frequency, density, low=0.5, high=5e3):
    """Input noise density as white + flicker / f + shaped / f^2, least squares weighted
    by the density itself, so every frequency counts alike. Returns V^2/Hz terms."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    keep = (frequency >= low) & (frequency <= high)
    if keep.sum() < 4 or not np.all(np.isfinite(power[keep])) or np.any(power[keep] <= 0):
        raise ValueError("the noise curve needs four or more positive points in the band")
    f, p = frequency[keep], power[keep]
    basis = np.stack([np.ones_like(f), 1 / f, 1 / f**2], axis=1) / p[:, None]
    terms, *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    return {"white": float(terms[0]), "flicker": float(terms[1]), "shaped": float(terms[2])}


def band_frequencies(start, stop, per_decade):
    if start <= 0 or stop <= start or per_decade < 1:
        raise ValueError("the band needs 0 < start < stop and one or more points a decade")
    decades = math.log10(stop / start)
    count = int(round(decades * per_decade)) + 1
    return [float(value) for value in np.logspace(math.log10(start), math.log10(stop), count)]


def band_shift(channel_mv, rps_mv):
    """Band figure at one frequency: the channel's shift (pair and switch) and the
    pseudo-resistor's, as magnitudes."""
    return measure.rfi_shift(channel_mv, rps_mv)


def relative_error_percent(model, transistor):
    _finite("a shift", model, transistor)
    if transistor == 0:
        raise ValueError("the transistor figure is zero")
    return 100 * abs(model - transistor) / abs(transistor)


def dynamic_range_db(range_mvpp, noise_uvrms):
    """Input range at 1 % THD, as the rms of its sine, over the in-band input noise."""
    _finite("the range or the noise", range_mvpp, noise_uvrms)
    if range_mvpp <= 0 or noise_uvrms <= 0:
        raise ValueError("range and noise must be positive")
    return 20 * math.log10(range_mvpp * 1e-3 / (2 * math.sqrt(2)) / (noise_uvrms * 1e-6))
