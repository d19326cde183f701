// hlw_cell: behavioural model of the 8-bit multiplying M-2M weight cell, for OpenVAF.
// Same pins as the transistor cell (ip/hlw_cell.sp). Its parameters come from runs of the
// transistor cell at one corner (hlw.model_bench, hlw.model_fit; cards in model/params_<corner>.sp);
// defaults are the ideal cell at 10 uA.
//
//   input:      the cell sources the input current out of pin iin; the pin sits at vin0 and
//               gives way by rin:            i_in = (vin0 - V(iin)) / rin
//   pole:       the signal reaches the lines through one pole at fp:
//                                            i_f + ddt(i_f) / (2 pi fp) = i_in
//   bits:       bit k is a smooth step of its pin about half the supply (OpenVAF has no
//               transition()):               b_k = (1 + tanh((V(bk) - V(vdd)/2) / vbw)) / 2
//   weights:    G = sum_k w_k b_k (w_k: fraction of Iin that bit k steers to iout)
//   terms:      F = 1 + a2 x + a3 x^2,   x = (i_f - inom) / inom
//   outputs:    both sink into the cell:  Iout  = i0o + G i_f F
//                                         Ioutb = i0b + (gsum - G) i_f F
//   reference:  iref is a resistance rref to vss; the supply draws idd0 from vdd.
// Iout and Ioutb are the currents that flow into pins iout and ioutb from their loads.
`include "constants.vams"
`include "disciplines.vams"

module hlw_cell(iin, iout, ioutb, iref, b7, b6, b5, b4, b3, b2, b1, b0, vdd, vss);
    inout iin, iout, ioutb, iref, b7, b6, b5, b4, b3, b2, b1, b0, vdd, vss;
    electrical iin, iout, ioutb, iref, b7, b6, b5, b4, b3, b2, b1, b0, vdd, vss;
    electrical nf;   // the pole's state: V(nf) = kf * i_f

    parameter real w7 = 0.5 from (-1:1);          // MSB
    parameter real w6 = 0.25 from (-1:1);
    parameter real w5 = 0.125 from (-1:1);
    parameter real w4 = 0.0625 from (-1:1);
    parameter real w3 = 0.03125 from (-1:1);
    parameter real w2 = 0.015625 from (-1:1);
    parameter real w1 = 0.0078125 from (-1:1);
    parameter real w0 = 0.00390625 from (-1:1);    // LSB
    parameter real gsum = 1.0 from (0:2);          // (Iout + Ioutb - i0o - i0b) / (Iin F) at code 0
    parameter real i0o = 0.0;                      // A, Iout at code 0 (no bit steers Iin to iout)
    parameter real i0b = 0.0;                      // A, Ioutb at code 255 at no input current
    parameter real vin0 = 0.14 from (0:1.2);       // V, input pin potential at no current
    parameter real rin = 100.0 from (0:inf);       // Ohm, input resistance at DC
    parameter real fp = 10e6 from (0:inf);         // Hz, pole from Iin to Iout
    parameter real inom = 10e-6 from (0:inf);      // A, input current about which F is taken
    parameter real a2 = 0.0;                       // second-order term of F
    parameter real a3 = 0.0;                       // third-order term of F
    parameter real vbw = 0.02 from (0:inf);        // V, width of a bit's step
    parameter real rref = 60e3 from (0:inf);       // Ohm, reference input
    parameter real idd0 = 55e-6 from [0:inf);      // A, supply current
    parameter real kf = 1e5 from (0:inf);          // V per A on node nf (10 uA reads 1 V)

    real i_in, i_f, x, f, g, half, bw7, bw6, bw5, bw4, bw3, bw2, bw1, bw0;

    analog begin
        i_in = (vin0 - V(iin, vss)) / rin;
        I(iin, vss) <+ -i_in;

        I(nf, vss) <+ V(nf, vss) - kf * i_in;
        I(nf, vss) <+ ddt(V(nf, vss)) / (2 * `M_PI * fp);
        i_f = V(nf, vss) / kf;

        half = V(vdd, vss) / 2;
        bw7 = w7 * (1 + tanh((V(b7, vss) - half) / vbw)) / 2;
        bw6 = w6 * (1 + tanh((V(b6, vss) - half) / vbw)) / 2;
        bw5 = w5 * (1 + tanh((V(b5, vss) - half) / vbw)) / 2;
        bw4 = w4 * (1 + tanh((V(b4, vss) - half) / vbw)) / 2;
        bw3 = w3 * (1 + tanh((V(b3, vss) - half) / vbw)) / 2;
        bw2 = w2 * (1 + tanh((V(b2, vss) - half) / vbw)) / 2;
        bw1 = w1 * (1 + tanh((V(b1, vss) - half) / vbw)) / 2;
        bw0 = w0 * (1 + tanh((V(b0, vss) - half) / vbw)) / 2;
        g = bw7 + bw6 + bw5 + bw4 + bw3 + bw2 + bw1 + bw0;

        x = (i_f - inom) / inom;
        f = 1 + a2 * x + a3 * x * x;
        I(iout, vss) <+ i0o + g * i_f * f;
        I(ioutb, vss) <+ i0b + (gsum - g) * i_f * f;

        I(iref, vss) <+ V(iref, vss) / rref;
        I(vdd, vss) <+ idd0;
    end
endmodule
