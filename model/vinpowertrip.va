// vinpowertrip behavioural model, event-free for OpenVAF, fitted per corner by tools/model.tcl

`include "disciplines.vams"
`include "constants.vams"

module vinpowertrip(vdd, vss, iref, ix, iy, code1, code0, flag, pmon);
    inout vdd, vss, iref, ix, iy, code1, code0, flag, pmon;
    electrical vdd, vss, iref, ix, iy, code1, code0, flag, pmon;
    electrical product, state;

    // scale
    parameter real ib = 10e-6 from (0:inf);

    // input pins
    parameter real rin_x = 10e3 from (0:inf);
    parameter real vin_x = 1.6;
    parameter real rin_y = 10e3 from (0:inf);
    parameter real vin_y = 1.6;
    parameter real rin_ref = 10e3 from (0:inf);
    parameter real vin_ref = 1.0;
    parameter real rleak = 1e9 from (0:inf);

    // product, in units of ib, over u = Ix / ((1 + m) ib) and v = Iy / ((1 + m) ib)
    parameter real c00 = 0.0, c01 = 0.0, c02 = 0.0, c03 = 0.0;
    parameter real c10 = 0.0, c11 = 1.0, c12 = 0.0, c13 = 0.0;
    parameter real c20 = 0.0, c21 = 0.0, c22 = 0.0, c23 = 0.0;
    parameter real c30 = 0.0, c31 = 0.0, c32 = 0.0, c33 = 0.0;
    parameter real tau_p = 10e-9 from (0:inf);
    parameter real pmon_ratio = 0.2;
    parameter real rpmon = 1e9 from (0:inf);

    // decision
    parameter real ilim = 5e-6;
    parameter real ihys = 0.55e-6 from [0:inf);
    parameter real k = 8e7 from (0:inf);
    parameter real tau_s = 100e-9 from (0:inf);
    parameter real rout = 2e3 from (0:inf);

    // supply and code straps
    parameter real gdd = 75e-6 from [0:inf);
    parameter real vlogic = 0.05 from (0:inf);

    real supply, bit1, bit0, m, scale, current_x, current_y, u, v;
    real polynomial, ip, s;

    analog begin
        supply = V(vdd, vss);

        // code straps read smoothly, m = 2 code1 + code0
        bit1 = 0.5 * (1 + tanh((V(code1, vss) - supply / 2) / vlogic));
        bit0 = 0.5 * (1 + tanh((V(code0, vss) - supply / 2) / vlogic));
        m = 2 * bit1 + bit0;
        scale = (1 + m) * ib;

        // inputs: each pin is a resistance to its own input voltage
        current_x = (V(ix, vss) - vin_x) / rin_x;
        current_y = (V(iy, vss) - vin_y) / rin_y;
        I(ix, vss) <+ current_x;
        I(iy, vss) <+ current_y;
        I(iref, vss) <+ (V(iref, vss) - vin_ref) / rin_ref;
        I(code1, vss) <+ V(code1, vss) / rleak;
        I(code0, vss) <+ V(code0, vss) / rleak;
        I(vdd, vss) <+ gdd * supply;

        // product behind one pole; V(product) holds Ip / ib
        u = current_x / scale;
        v = current_y / scale;
        polynomial = c00 + v * (c01 + v * (c02 + v * c03))
            + u * (c10 + v * (c11 + v * (c12 + v * c13)))
            + u * u * (c20 + v * (c21 + v * (c22 + v * c23)))
            + u * u * u * (c30 + v * (c31 + v * (c32 + v * c33)));
        I(product) <+ V(product) - polynomial;
        I(product) <+ ddt(tau_p * V(product));
        ip = ib * V(product);

        // The decision is bistable, and the hysteresis acts only in the
        // high state, as the comparator's switched leg does. V(state) holds s.
        s = V(state);
        I(state) <+ V(state) - tanh(k * (ip - ilim + ihys * (1 + s) / 2));
        I(state) <+ ddt(tau_s * V(state));

        // outputs
        I(pmon, vss) <+ pmon_ratio * ip + (V(pmon, vss) - supply / 2) / rpmon;
        I(flag, vss) <+ (V(flag, vss) - supply * (1 + s) / 2) / rout;
    end
endmodule
