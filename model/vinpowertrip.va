// vinpowertrip behavioural model, event-free for OpenVAF, fitted per corner by benches/model.tcl

`include "disciplines.vams"
`include "constants.vams"

module vinpowertrip(vdd, vss, iref, ix, iy, code1, code0, flag, pmon);
    inout vdd, vss, iref, ix, iy, code1, code0, flag, pmon;
    electrical vdd, vss, iref, ix, iy, code1, code0, flag, pmon;
    electrical product, state;

    // scale: the pin current of the fit, and the product's gain against it
    parameter real ib = 10e-6 from (0:inf);
    parameter real alpha = 0.0;

    // input pins
    parameter real rin_x = 10e3 from (0:inf);
    parameter real vin_x = 1.6;
    parameter real rin_y = 10e3 from (0:inf);
    parameter real vin_y = 1.6;
    parameter real rin_ref = 10e3 from (0:inf);
    parameter real vin_ref = 1.0;
    parameter real rleak = 1e9 from (0:inf);

    // product in units of IB over u = Ix / ((1 + m) IB) and v = Iy / ((1 + m) IB),
    // fitted at code 3 (c3_ij) and at code 0 (c0_ij)
    parameter real c3_00 = 0.0, c3_01 = 0.0, c3_02 = 0.0, c3_03 = 0.0;
    parameter real c3_10 = 0.0, c3_11 = 1.0, c3_12 = 0.0, c3_13 = 0.0;
    parameter real c3_20 = 0.0, c3_21 = 0.0, c3_22 = 0.0, c3_23 = 0.0;
    parameter real c3_30 = 0.0, c3_31 = 0.0, c3_32 = 0.0, c3_33 = 0.0;
    parameter real c0_00 = 0.0, c0_01 = 0.0, c0_02 = 0.0, c0_03 = 0.0;
    parameter real c0_10 = 0.0, c0_11 = 1.0, c0_12 = 0.0, c0_13 = 0.0;
    parameter real c0_20 = 0.0, c0_21 = 0.0, c0_22 = 0.0, c0_23 = 0.0;
    parameter real c0_30 = 0.0, c0_31 = 0.0, c0_32 = 0.0, c0_33 = 0.0;
    parameter real tau_p = 10e-9 from (0:inf);
    parameter real pmon_ratio = 0.2;
    parameter real rpmon = 1e9 from (0:inf);

    // decision, in currents at IB = ib
    parameter real ilim = 5e-6;
    parameter real ihys = 0.55e-6 from [0:inf);
    parameter real k = 8e7 from (0:inf);
    parameter real tau_s = 100e-9 from (0:inf);
    parameter real rout = 2e3 from (0:inf);

    // the comparator's own rise as the reference falls, and the reference-good leg
    parameter real irise = 0.0 from [0:inf);
    parameter real wrise = 0.1e-6 from (0:inf);
    parameter real igood = 1.5e-6 from [0:inf);
    parameter real wgood = 0.1e-6 from (0:inf);

    // supply and code straps
    parameter real gdd = 75e-6 from [0:inf);
    parameter real vlogic = 0.05 from (0:inf);

    real supply, bit1, bit0, m, weight, current_ref, least, scale, full_scale;
    real current_x, current_y, u, v, product3, product0, gain, limit, good, s;

    // Identity up to full scale, within 0.05 % at FS, towards 2 FS beyond
    // twice full scale. Written without pow of a signed base, whose
    // derivative OpenVAF takes through a logarithm.
    analog function real limited;
        input x;
        real x, q;
        begin
            q = x * x / 4;
            limited = x / pow(1 + q * q * q * q, 0.125);
        end
    endfunction

    analog begin
        supply = V(vdd, vss);

        // Code straps read smoothly, m = 2 code1 + code0. Codes 1 and 2
        // interpolate the two fits linearly in 1/(1 + m), the buffers'
        // division, which follows the block closer than m itself does.
        bit1 = 0.5 * (1 + tanh((V(code1, vss) - supply / 2) / vlogic));
        bit0 = 0.5 * (1 + tanh((V(code0, vss) - supply / 2) / vlogic));
        m = 2 * bit1 + bit0;
        weight = 4 * m / (3 * (1 + m));

        // IB is the current into iref, floored smoothly at ib/10 so that an
        // open pin divides by nothing small
        current_ref = (V(iref, vss) - vin_ref) / rin_ref;
        least = ib / 10;
        scale = 0.5 * (current_ref + least + sqrt((current_ref - least) * (current_ref - least) + ib * ib / 1e4));
        full_scale = (1 + m) * scale;

        // inputs: each pin is a resistance to its own input voltage
        current_x = (V(ix, vss) - vin_x) / rin_x;
        current_y = (V(iy, vss) - vin_y) / rin_y;
        I(ix, vss) <+ current_x;
        I(iy, vss) <+ current_y;
        I(iref, vss) <+ current_ref;
        I(code1, vss) <+ V(code1, vss) / rleak;
        I(code0, vss) <+ V(code0, vss) / rleak;
        I(vdd, vss) <+ gdd * supply * scale / ib;

        // product behind one pole; V(product) holds Ip / IB
        u = limited(current_x / full_scale);
        v = limited(current_y / full_scale);
        product3 = c3_00 + v * (c3_01 + v * (c3_02 + v * c3_03))
            + u * (c3_10 + v * (c3_11 + v * (c3_12 + v * c3_13)))
            + u * u * (c3_20 + v * (c3_21 + v * (c3_22 + v * c3_23)))
            + u * u * u * (c3_30 + v * (c3_31 + v * (c3_32 + v * c3_33)));
        product0 = c0_00 + v * (c0_01 + v * (c0_02 + v * c0_03))
            + u * (c0_10 + v * (c0_11 + v * (c0_12 + v * c0_13)))
            + u * u * (c0_20 + v * (c0_21 + v * (c0_22 + v * c0_23)))
            + u * u * u * (c0_30 + v * (c0_31 + v * (c0_32 + v * c0_33)));
        gain = pow(scale / ib, -alpha);
        I(product) <+ V(product) - gain * (weight * product3 + (1 - weight) * product0);
        I(product) <+ ddt(tau_p * V(product));

        // The decision is bistable, and the hysteresis acts only in the
        // high state, as the comparator's switched leg does. The limit falls
        // to zero as IB falls to irise, where the comparator raises the flag
        // with zero inputs. V(state) holds s.
        limit = ilim / ib * (1 - exp((irise - scale) / wrise));
        s = V(state);
        I(state) <+ V(state) - tanh(k * ib * (V(product) - limit + ihys / ib * (1 + s) / 2));
        I(state) <+ ddt(tau_s * V(state));

        // reference good, from the pin current alone; below igood the flag
        // is held high whatever the product
        good = 0.5 * (1 + tanh((current_ref - igood) / wgood));

        // outputs
        I(pmon, vss) <+ pmon_ratio * scale * V(product) + (V(pmon, vss) - supply / 2) / rpmon;
        I(flag, vss) <+ (V(flag, vss) - supply * (1 - good * (1 - s) / 2)) / rout;
    end
endmodule
