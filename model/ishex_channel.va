`include "constants.vams"
`include "disciplines.vams"

// Bessel I0 by its series, enough terms for the arguments a few millivolt carriers give
`define BESSEL_I0(result, argument) \
    begin \
        term = 1.0; \
        result = 1.0; \
        for (k = 1; k <= 12; k = k + 1) begin \
            term = term * (argument) * (argument) / (4.0 * k * k); \
            result = result + term; \
        end \
    end

// smooth switch drive: 0 below the logic threshold, 1 above
`define DRIVE(control) (1.0 / (1.0 + exp(-(V(control, vss) - 0.5 * V(vdd, vss)) / switch_edge)))

module ishex_channel(vdd, vss, inp, inn, vref_e, iref, vtest, outp, outn, el, sh, fs, tp);
    inout vdd, vss, inp, inn, vref_e, iref, vtest, outp, outn, el, sh, fs, tp;
    electrical vdd, vss, inp, inn, vref_e, iref, vtest, outp, outn, el, sh, fs, tp;
    electrical ep, en, xp, xn, tpl, tnl, qp, qn, rp, rn, op, on, tail, noise;
    electrical gate_np, gate_pp, gate_nn, gate_pn;
    electrical qp_dc, qn_dc, qp_ms, qn_ms;

    // capacitors
    parameter real cu = 200e-15 from (0:inf);
    parameter real units_in = 100 from (0:inf);
    parameter real c_x = 50e-15 from [0:inf);
    parameter real c_xx = 15e-15 from [0:inf);
    parameter real c_pin = 0 from [0:inf);
    parameter real c_plate = 0 from [0:inf);
    parameter real c_out = 1.5e-12 from (0:inf);

    // electrode switch: each device's conductance against its channel voltage, gates held by the
    // drivers' output resistance and coupled to the channel
    parameter real g_n = 0.03 from [0:inf);
    parameter real g_n_slope = 0;
    parameter real g_n_curve = 0;
    parameter real g_p = 0.02 from [0:inf);
    parameter real g_p_slope = 0;
    parameter real g_p_curve = 0;
    parameter real v_el = 0.9;
    parameter real c_gate_n = 200e-15 from [0:inf);
    parameter real c_gate_p = 800e-15 from [0:inf);
    parameter real c_ground_n = 10e-15 from [0:inf);
    parameter real c_ground_p = 10e-15 from [0:inf);
    parameter real r_drive_n = 2e3 from (0:inf);
    parameter real r_drive_p = 2e3 from (0:inf);

    // the other switches
    parameter real r_sh = 1e3 from (0:inf);
    parameter real r_fs = 1e4 from (0:inf);
    parameter real r_tp = 1e3 from (0:inf);
    parameter real g_off = 1e-18 from [0:inf);
    parameter real switch_edge = 0.02 from (0:inf);

    // input pair in EKV form, its tail and the tail's Y network
    parameter real i_tail = 13.6e-6 from (0:inf);
    parameter real ic_pair = 1.86 from (0:inf);
    parameter real n_pair = 1.3 from (1:inf);
    parameter real v_sg = 0.7;
    parameter real v_tail = 1.2;
    parameter real body = 0 from [0:inf);
    parameter real c_gs1 = 3.2e-12 from (0:inf);
    parameter real c_gs2 = 3.2e-12 from (0:inf);
    parameter real c_t = 230e-15 from (0:inf);

    // folded cascode output: open-loop gain, compression at the output swing, common mode
    parameter real a0 = 5600 from (0:inf);
    parameter real v_knee = 0.3 from (0:inf);
    parameter real knee_order = 3 from [1:20];
    parameter real g_cm = 1e-4 from (0:inf);
    parameter real v_cm = 0.53;

    // pseudo-resistor: RC ahead of it, input-side element, the rest of the string
    parameter real r_filter = 100e3 from (0:inf);
    parameter real i_rps = 2e-14 from (0:inf);
    parameter real n_rps = 1.3 from (1:inf);
    parameter real r_rest = 3.6e12 from (0:inf);
    parameter real t_average = 1e-6 from (0:inf);

    // followers and supply
    parameter real a_sf = 0.995 from (0:inf);
    parameter real v_shift = 0.6;
    parameter real g_sf = 1e-4 from (0:inf);
    parameter real i_supply = 43e-6 from [0:inf);
    parameter real r_iref = 6e5 from (0:inf);

    // input noise at the pair: white and flicker densities
    parameter real noise_white = 1e-16 from [0:inf);
    parameter real noise_flicker = 1e-14 from [0:inf);

    // shot noise of the junctions at each input node (A^2/Hz), which carry no dc here
    parameter real noise_junction = 0 from [0:inf);

    (*desc="pseudo-resistor offset pulled by the carrier, p side", units="V"*) real rps_battery_p;
    (*desc="pseudo-resistor offset pulled by the carrier, n side", units="V"*) real rps_battery_n;
    (*desc="carrier amplitude at the p string", units="V"*) real rps_carrier_p;
    (*desc="electrode switch drop, p side", units="V"*) real switch_drop_p;
    (*desc="electrode switch drop, n side", units="V"*) real switch_drop_n;

    real thermal, k, term, i_half, i_spec, offset, u1, u2, i1, i2, gm, g_out;
    real drive_el, drive_sh, drive_fs, drive_tp, mid, rise_n, rise_p, u_n, u_p, g_on;
    real amplitude, bessel_in, bessel_out, i_edge, g_rest, g_average;

    analog begin
        thermal = $vt;
        g_average = 1e-6;

        drive_el = `DRIVE(el);
        drive_sh = `DRIVE(sh);
        drive_fs = `DRIVE(fs);
        drive_tp = `DRIVE(tp);

        // electrode switch gates: driven to their rails, dragged along by the channel at rf
        I(gate_np, vss) <+ (V(gate_np, vss) - drive_el * V(vdd, vss)) / r_drive_n + c_ground_n * ddt(V(gate_np, vss));
        I(gate_pp, vss) <+ (V(gate_pp, vss) - (1 - drive_el) * V(vdd, vss)) / r_drive_p + c_ground_p * ddt(V(gate_pp, vss));
        I(gate_nn, vss) <+ (V(gate_nn, vss) - drive_el * V(vdd, vss)) / r_drive_n + c_ground_n * ddt(V(gate_nn, vss));
        I(gate_pn, vss) <+ (V(gate_pn, vss) - (1 - drive_el) * V(vdd, vss)) / r_drive_p + c_ground_p * ddt(V(gate_pn, vss));
        I(inp, gate_np) <+ 0.5 * c_gate_n * ddt(V(inp, gate_np));
        I(ep, gate_np) <+ 0.5 * c_gate_n * ddt(V(ep, gate_np));
        I(inp, gate_pp) <+ 0.5 * c_gate_p * ddt(V(inp, gate_pp));
        I(ep, gate_pp) <+ 0.5 * c_gate_p * ddt(V(ep, gate_pp));
        I(inn, gate_nn) <+ 0.5 * c_gate_n * ddt(V(inn, gate_nn));
        I(en, gate_nn) <+ 0.5 * c_gate_n * ddt(V(en, gate_nn));
        I(inn, gate_pn) <+ 0.5 * c_gate_p * ddt(V(inn, gate_pn));
        I(en, gate_pn) <+ 0.5 * c_gate_p * ddt(V(en, gate_pn));

        // electrode switches: each device's conductance follows its channel voltage less its gate's
        // excursion, so the carrier rectifies
        mid = 0.5 * (V(inp, vss) + V(ep, vss)) - v_el;
        rise_n = V(gate_np, vss) - drive_el * V(vdd, vss);
        rise_p = V(gate_pp, vss) - (1 - drive_el) * V(vdd, vss);
        u_n = mid - rise_n;
        u_p = mid - rise_p;
        g_on = g_n * (1 + g_n_slope * u_n + g_n_curve * u_n * u_n) + g_p * (1 + g_p_slope * u_p + g_p_curve * u_p * u_p);
        I(inp, ep) <+ V(inp, ep) * (drive_el * g_on + g_off);
        switch_drop_p = V(ep, inp);
        mid = 0.5 * (V(inn, vss) + V(en, vss)) - v_el;
        rise_n = V(gate_nn, vss) - drive_el * V(vdd, vss);
        rise_p = V(gate_pn, vss) - (1 - drive_el) * V(vdd, vss);
        u_n = mid - rise_n;
        u_p = mid - rise_p;
        g_on = g_n * (1 + g_n_slope * u_n + g_n_curve * u_n * u_n) + g_p * (1 + g_p_slope * u_p + g_p_curve * u_p * u_p);
        I(inn, en) <+ V(inn, en) * (drive_el * g_on + g_off);
        switch_drop_n = V(en, inn);
        I(inp, vss) <+ c_pin * ddt(V(inp, vss));
        I(inn, vss) <+ c_pin * ddt(V(inn, vss));
        I(ep, vss) <+ c_plate * ddt(V(ep, vss));
        I(en, vss) <+ c_plate * ddt(V(en, vss));

        // shorting switches and the test capacitor drive
        I(ep, vref_e) <+ V(ep, vref_e) * (drive_sh / r_sh + g_off);
        I(en, vref_e) <+ V(en, vref_e) * (drive_sh / r_sh + g_off);
        I(tpl, vss) <+ (V(tpl, vss) - drive_tp * V(vtest, vss)) / r_tp;
        I(tnl, vss) <+ V(tnl, vss) / r_tp;

        // capacitor network
        I(ep, xp) <+ units_in * cu * ddt(V(ep, xp));
        I(en, xn) <+ units_in * cu * ddt(V(en, xn));
        I(xp, op) <+ cu * ddt(V(xp, op));
        I(xn, on) <+ cu * ddt(V(xn, on));
        I(xp, tpl) <+ cu * ddt(V(xp, tpl));
        I(xn, tnl) <+ cu * ddt(V(xn, tnl));
        I(xp, vss) <+ c_x * ddt(V(xp, vss));
        I(xn, vss) <+ c_x * ddt(V(xn, vss));
        I(xp, xn) <+ c_xx * ddt(V(xp, xn));

        // feedback reset switches
        I(xp, op) <+ V(xp, op) * (drive_fs / r_fs + g_off);
        I(xn, on) <+ V(xn, on) * (drive_fs / r_fs + g_off);

        // input pair: each half's current from its source-gate voltage, the tail fed by a constant current.
        // body is gmbs/gm where the wells are not on the tail, so the tail's own swing also steers the halves
        i_half = 0.5 * i_tail;
        i_spec = i_half / ic_pair;
        offset = ln(exp(sqrt(ic_pair)) - 1);
        u1 = (V(tail, xp) + body * (V(tail, vss) - v_tail) - V(noise, vss) - v_sg) / (2 * n_pair * thermal) + offset;
        u2 = (V(tail, xn) + body * (V(tail, vss) - v_tail) - v_sg) / (2 * n_pair * thermal) + offset;
        i1 = i_spec * pow(ln(1 + limexp(u1)), 2);
        i2 = i_spec * pow(ln(1 + limexp(u2)), 2);
        I(tail, vss) <+ i1 + i2 - i_tail;

        // the tail node's own capacitance and the two gate-source capacitances form Y
        I(tail, vss) <+ c_t * ddt(V(tail, vss));
        I(xp, tail) <+ c_gs1 * ddt(V(xp, tail));
        I(xn, tail) <+ c_gs2 * ddt(V(xn, tail));

        // folded cascode outputs; the output conductance rises as an output nears its headroom
        gm = i_half * (1 - exp(-sqrt(ic_pair))) / (sqrt(ic_pair) * n_pair * thermal);
        g_out = gm / a0;
        I(op, vss) <+ -(i1 - i_half) + g_out * (1 + pow(pow((V(op, vss) - v_cm) / v_knee, 2), knee_order)) * (V(op, vss) - v_cm);
        I(on, vss) <+ -(i2 - i_half) + g_out * (1 + pow(pow((V(on, vss) - v_cm) / v_knee, 2), knee_order)) * (V(on, vss) - v_cm);
        I(op, vss) <+ g_cm * (0.5 * (V(op, vss) + V(on, vss)) - v_cm) + c_out * ddt(V(op, vss));
        I(on, vss) <+ g_cm * (0.5 * (V(op, vss) + V(on, vss)) - v_cm) + c_out * ddt(V(on, vss));

        // pseudo-resistor feed: 100 kohm and one unit capacitor
        I(xp, qp) <+ V(xp, qp) / r_filter;
        I(xn, qn) <+ V(xn, qn) / r_filter;
        I(qp, vss) <+ cu * ddt(V(qp, vss));
        I(qn, vss) <+ cu * ddt(V(qn, vss));

        // carrier at each string's input: its mean and mean square over t_average
        I(qp_dc, vss) <+ g_average * (V(qp_dc, vss) - V(qp, vss) + t_average * ddt(V(qp_dc, vss)));
        I(qn_dc, vss) <+ g_average * (V(qn_dc, vss) - V(qn, vss) + t_average * ddt(V(qn_dc, vss)));
        I(qp_ms, vss) <+ g_average * (V(qp_ms, vss) - pow(V(qp, qp_dc), 2) + t_average * ddt(V(qp_ms, vss)));
        I(qn_ms, vss) <+ g_average * (V(qn_ms, vss) - pow(V(qn, qn_dc), 2) + t_average * ddt(V(qn_ms, vss)));

        // input-side element, subthreshold with its well on the input side, averaged over the carrier:
        // I = I_s exp(v_q / n U_T) (I0(a / n) - exp(-(v_q - v_r) / U_T) I0(a (n - 1) / n)), a = carrier / U_T
        amplitude = sqrt(2 * max(V(qp_ms, vss), 0) + 1e-18) / thermal;
        rps_carrier_p = amplitude * thermal;
        `BESSEL_I0(bessel_in, amplitude / n_rps)
        `BESSEL_I0(bessel_out, amplitude * (n_rps - 1) / n_rps)
        rps_battery_p = thermal * ln(bessel_in / bessel_out);
        i_edge = i_rps * limexp((V(qp_dc, vss) - v_cm) / (n_rps * thermal));
        I(qp, rp) <+ i_edge * (bessel_in - limexp(-V(qp_dc, rp) / thermal) * bessel_out);

        amplitude = sqrt(2 * max(V(qn_ms, vss), 0) + 1e-18) / thermal;
        `BESSEL_I0(bessel_in, amplitude / n_rps)
        `BESSEL_I0(bessel_out, amplitude * (n_rps - 1) / n_rps)
        rps_battery_n = thermal * ln(bessel_in / bessel_out);
        i_edge = i_rps * limexp((V(qn_dc, vss) - v_cm) / (n_rps * thermal));
        I(qn, rn) <+ i_edge * (bessel_in - limexp(-V(qn_dc, rn) / thermal) * bessel_out);

        // rest of each string, linear, with its thermal noise and the input element's
        g_rest = 1 / r_rest;
        I(rp, op) <+ g_rest * V(rp, op);
        I(rn, on) <+ g_rest * V(rn, on);
        I(rp, op) <+ white_noise(4 * `P_K * $temperature * g_rest, "rps");
        I(rn, on) <+ white_noise(4 * `P_K * $temperature * g_rest, "rps");
        I(qp, rp) <+ white_noise(4 * `P_K * $temperature * i_rps / thermal, "rps");
        I(qn, rn) <+ white_noise(4 * `P_K * $temperature * i_rps / thermal, "rps");

        // junctions at the input nodes, to ac ground
        I(xp, vss) <+ white_noise(noise_junction, "junction");
        I(xn, vss) <+ white_noise(noise_junction, "junction");

        // input noise as a voltage in series with the p gate: a 1 ohm node driven by noise currents
        I(noise, vss) <+ V(noise, vss);
        I(noise, vss) <+ white_noise(noise_white, "white");
        I(noise, vss) <+ flicker_noise(noise_flicker, 1, "flicker");

        // source followers into the ADC load
        I(outp, vss) <+ g_sf * (V(outp, vss) - (v_cm + v_shift + a_sf * (V(op, vss) - v_cm)));
        I(outn, vss) <+ g_sf * (V(outn, vss) - (v_cm + v_shift + a_sf * (V(on, vss) - v_cm)));

        // supply and reference current
        I(vdd, vss) <+ i_supply;
        I(iref, vss) <+ V(iref, vss) / r_iref;
    end
endmodule
