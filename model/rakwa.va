// Behavioural model of the Rakwa phase shifter and image-reject combiner.
`include "constants.vams"
`include "disciplines.vams"

// RESISTOR WITH ITS OWN CAPACITANCE
// A poly resistor is a distributed RC line to the substrate. To first order in
// its capacitance cd it is a T of two halves with 2/3 cd in the middle and cd/6
// at each end.
`define resistor(a, mid, b, r) \
    I(a, mid) <+ V(a, mid) / (0.5 * (r)); \
    I(mid, b) <+ V(mid, b) / (0.5 * (r)); \
    I(mid, vss) <+ ddt(2.0 / 3.0 * cres * (r) / runit * V(mid, vss)); \
    I(a, vss) <+ ddt(cres * (r) / runit / 6.0 * V(a, vss)); \
    I(b, vss) <+ ddt(cres * (r) / runit / 6.0 * V(b, vss));

// TWO-POLE OP-AMP
// The poles are normalised nodes of 1 S, so V(p1) and V(p2) are volts. The
// output rests at vcm and is driven through rout, scaled by the enable level,
// so that with en low the output is high impedance. cin is the input pair's
// gate capacitance between the inputs.
`define opamp(inp, inn, outp, p1, p2, gbw, fp2) \
    I(p1, vss) <+ V(p1, vss) - a0 * V(inp, inn) + ddt(V(p1, vss)) * a0 / (`M_TWO_PI * (gbw)); \
    I(p2, vss) <+ V(p2, vss) - V(p1, vss) + ddt(V(p2, vss)) / (`M_TWO_PI * (fp2)); \
    I(outp, vss) <+ enable * (V(outp, vss) - V(vcm, vss) - V(p2, vss)) / rout; \
    I(inp, inn) <+ ddt(cin * V(inp, inn));

module rakwa(in_i, in_q, vcm, ibias, trim0, trim1, trim2, trim3, trim4, en, side, out, vdd, vss);
    inout in_i, in_q, vcm, ibias, trim0, trim1, trim2, trim3, trim4, en, side, out, vdd, vss;
    electrical in_i, in_q, vcm, ibias, trim0, trim1, trim2, trim3, trim4, en, side, out, vdd, vss;
    electrical ap_in, buf_in, ap_inp, ap_inn, ap_out, buf_inn, buf_out, sum_inn;
    electrical r1_mid, ra_mid, rb_mid, ri_mid, rf_mid, rp_mid, rq_mid, rs_mid;
    electrical ap_p1, ap_p2, buf_p1, buf_p2, sum_p1, sum_p2;

    // OP-AMPS
    // One open-loop gain for the three. Each has its own GBW (a0 times the
    // first pole) and second pole, because each sees its own load in place.
    parameter real a0 = 3000 from (1:inf);
    parameter real gbw_ap = 30e6 from (0:inf);
    parameter real fp2_ap = 60e6 from (0:inf);
    parameter real gbw_buf = 30e6 from (0:inf);
    parameter real fp2_buf = 60e6 from (0:inf);
    parameter real gbw_sum = 30e6 from (0:inf);
    parameter real fp2_sum = 60e6 from (0:inf);
    parameter real rout = 1 from (0:inf);
    parameter real cin = 0.4e-12 from [0:inf);

    // ALL-PASS
    parameter real r1 = 79.6e3 from (0:inf);
    parameter real c1_fixed = 1.6e-12 from [0:inf);   // C1 with every bit off, node capacitance included
    parameter real c1_bit0 = 30e-15 from [0:inf);
    parameter real c1_bit1 = 60e-15 from [0:inf);
    parameter real c1_bit2 = 120e-15 from [0:inf);
    parameter real c1_bit3 = 240e-15 from [0:inf);
    parameter real c1_bit4 = 480e-15 from [0:inf);
    // Coupling of two bits, which counts while exactly one of them is on
    parameter real c1_cross01 = 0;
    parameter real c1_cross02 = 0;
    parameter real c1_cross03 = 0;
    parameter real c1_cross04 = 0;
    parameter real c1_cross12 = 0;
    parameter real c1_cross13 = 0;
    parameter real c1_cross14 = 0;
    parameter real c1_cross23 = 0;
    parameter real c1_cross24 = 0;
    parameter real c1_cross34 = 0;
    parameter real ra = 100e3 from (0:inf);
    parameter real rb = 100e3 from (0:inf);
    parameter real ca = 0.8e-12 from [0:inf);
    parameter real cb = 0.75e-12 from [0:inf);
    parameter real cn_ap = 50e-15 from [0:inf);       // ap_inn to ground

    // BUFFER
    parameter real ri = 100.2e3 from (0:inf);
    parameter real rf = 100e3 from (0:inf);
    parameter real ci = 0.8e-12 from [0:inf);
    parameter real cf = 0.75e-12 from [0:inf);
    parameter real cn_buf = 50e-15 from [0:inf);      // buf_inn to ground

    // SUMMER
    parameter real rp = 100e3 from (0:inf);
    parameter real rq = 100e3 from (0:inf);
    parameter real rs = 100e3 from (0:inf);
    parameter real cl = 0.29e-12 from [0:inf);        // lead capacitor
    parameter real cn_sum = 50e-15 from [0:inf);      // sum_inn to ground

    // SIDE SELECT
    parameter real ron = 70 from (0:inf);             // each route that is on
    parameter real c_ap_in = 40e-15 from [0:inf);     // ap_in to ground
    parameter real c_buf_in = 40e-15 from [0:inf);    // buf_in to ground

    // PINS AND SUPPLY
    parameter real cres = 9e-15 from [0:inf);         // own capacitance of a runit resistor
    parameter real runit = 10e3 from (0:inf);
    parameter real c_in_i = 20e-15 from [0:inf);
    parameter real c_in_q = 20e-15 from [0:inf);
    parameter real rbias = 96e3 from (0:inf);         // bias input, volts over amps at 5 uA
    parameter real idd_ratio = 38 from [0:inf);       // supply current over bias current
    parameter real pin_width = 0.02 from (0:inf);     // volts, for the trim, en and side pins

    real bit0, bit1, bit2, bit3, bit4, c1;
    real enable, crossed, straight, bias_current;

    analog function real level;
        input v, supply, width;
        real v, supply, width;
        level = 1.0 / (1.0 + exp(-(v - 0.5 * supply) / width));
    endfunction

    // Smooth exclusive or of two bit levels
    analog function real differ;
        input first, second;
        real first, second;
        differ = first + second - 2.0 * first * second;
    endfunction

    analog begin
        // PIN LEVELS
        // Each CMOS pin is read through a logistic step at half the supply, so
        // that the operating point and AC see smooth conductances and capacitance.
        bit0 = level(V(trim0, vss), V(vdd, vss), pin_width);
        bit1 = level(V(trim1, vss), V(vdd, vss), pin_width);
        bit2 = level(V(trim2, vss), V(vdd, vss), pin_width);
        bit3 = level(V(trim3, vss), V(vdd, vss), pin_width);
        bit4 = level(V(trim4, vss), V(vdd, vss), pin_width);
        enable = level(V(en, vss), V(vdd, vss), pin_width);
        crossed = level(V(side, vss), V(vdd, vss), pin_width);
        straight = 1.0 - crossed;

        // TRIM CODE
        c1 = c1_fixed + c1_bit0 * bit0 + c1_bit1 * bit1 + c1_bit2 * bit2
            + c1_bit3 * bit3 + c1_bit4 * bit4
            + c1_cross01 * differ(bit0, bit1) + c1_cross02 * differ(bit0, bit2)
            + c1_cross03 * differ(bit0, bit3) + c1_cross04 * differ(bit0, bit4)
            + c1_cross12 * differ(bit1, bit2) + c1_cross13 * differ(bit1, bit3)
            + c1_cross14 * differ(bit1, bit4) + c1_cross23 * differ(bit2, bit3)
            + c1_cross24 * differ(bit2, bit4) + c1_cross34 * differ(bit3, bit4);

        // SIDE SELECT
        I(in_i, ap_in) <+ straight * V(in_i, ap_in) / ron;
        I(in_q, buf_in) <+ straight * V(in_q, buf_in) / ron;
        I(in_i, buf_in) <+ crossed * V(in_i, buf_in) / ron;
        I(in_q, ap_in) <+ crossed * V(in_q, ap_in) / ron;

        // ALL-PASS
        `resistor(ap_in, r1_mid, ap_inp, r1)
        I(ap_inp, vss) <+ ddt(c1 * V(ap_inp, vss));
        `resistor(ap_in, ra_mid, ap_inn, ra)
        I(ap_in, ap_inn) <+ ddt(ca * V(ap_in, ap_inn));
        `resistor(ap_inn, rb_mid, ap_out, rb)
        I(ap_inn, ap_out) <+ ddt(cb * V(ap_inn, ap_out));
        I(ap_inn, vss) <+ ddt(cn_ap * V(ap_inn, vss));
        `opamp(ap_inp, ap_inn, ap_out, ap_p1, ap_p2, gbw_ap, fp2_ap)

        // BUFFER
        `resistor(buf_in, ri_mid, buf_inn, ri)
        I(buf_in, buf_inn) <+ ddt(ci * V(buf_in, buf_inn));
        `resistor(buf_inn, rf_mid, buf_out, rf)
        I(buf_inn, buf_out) <+ ddt(cf * V(buf_inn, buf_out));
        I(buf_inn, vss) <+ ddt(cn_buf * V(buf_inn, vss));
        `opamp(vcm, buf_inn, buf_out, buf_p1, buf_p2, gbw_buf, fp2_buf)

        // SUMMER
        `resistor(ap_out, rp_mid, sum_inn, rp)
        `resistor(buf_out, rq_mid, sum_inn, rq)
        `resistor(sum_inn, rs_mid, out, rs)
        I(sum_inn, out) <+ ddt(cl * V(sum_inn, out));
        I(sum_inn, vss) <+ ddt(cn_sum * V(sum_inn, vss));
        `opamp(vcm, sum_inn, out, sum_p1, sum_p2, gbw_sum, fp2_sum)

        // NODE LOADS
        I(in_i, vss) <+ ddt(c_in_i * V(in_i, vss));
        I(in_q, vss) <+ ddt(c_in_q * V(in_q, vss));
        I(ap_in, vss) <+ ddt(c_ap_in * V(ap_in, vss));
        I(buf_in, vss) <+ ddt(c_buf_in * V(buf_in, vss));

        // BIAS AND SUPPLY
        // The supply current follows the bias current, as the mirrors do. With
        // en low the bias pin is open and neither current flows.
        bias_current = enable * V(ibias, vss) / rbias;
        I(ibias, vss) <+ bias_current;
        I(vdd, vss) <+ idd_ratio * bias_current;
    end
endmodule
