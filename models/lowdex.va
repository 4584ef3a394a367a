// Lowdex behavioural model

`include "constants.vams"
`include "disciplines.vams"

module lowdex_model(vdd, vss, inp, inn, rssi);
    inout vdd, vss, inp, inn, rssi;
    electrical vdd, vss, inp, inn, rssi;
    electrical s1, s2, s3, s4, s5, s6, loop, sum, out;

    // trim codes
    parameter integer slope_code = 8 from [0:15];
    parameter integer intercept_code = 16 from [0:31];

    // input coupling, pins to S1 and R0
    parameter real input_gain = 1.0 from (0:inf);

    // limiting stages: gain, differential limit level, input offset, pole
    parameter real gain1 = 3.16 from (0:inf);
    parameter real gain2 = 3.16 from (0:inf);
    parameter real gain3 = 3.16 from (0:inf);
    parameter real gain4 = 3.16 from (0:inf);
    parameter real gain5 = 3.16 from (0:inf);
    parameter real gain6 = 3.16 from (0:inf);
    parameter real limit1 = 0.25 from (0:inf);
    parameter real limit2 = 0.25 from (0:inf);
    parameter real limit3 = 0.25 from (0:inf);
    parameter real limit4 = 0.25 from (0:inf);
    parameter real limit5 = 0.25 from (0:inf);
    parameter real limit6 = 0.25 from (0:inf);
    parameter real offset1 = 0.0;
    parameter real offset2 = 0.0;
    parameter real offset3 = 0.0;
    parameter real offset4 = 0.0;
    parameter real offset5 = 0.0;
    parameter real offset6 = 0.0;
    parameter real pole1 = 20e6 from (0:inf);
    parameter real pole2 = 20e6 from (0:inf);
    parameter real pole3 = 20e6 from (0:inf);
    parameter real pole4 = 20e6 from (0:inf);
    parameter real pole5 = 20e6 from (0:inf);
    parameter real pole6 = 20e6 from (0:inf);

    // offset loop: correction range at S1's output, sense offset at S6, crossover
    parameter real loop_range = 0.05 from (0:inf);
    parameter real loop_sense_offset = 0.0;
    parameter real loop_gain = 1e3 from (0:inf);
    parameter real loop_crossover = 80e3 from (0:inf);

    // rectifiers: tail current at mid slope code, K ratio, knee voltage
    parameter real weight0 = 0.85e-6 from [0:inf);
    parameter real weight1 = 0.85e-6 from [0:inf);
    parameter real weight2 = 0.85e-6 from [0:inf);
    parameter real weight3 = 0.85e-6 from [0:inf);
    parameter real weight4 = 0.85e-6 from [0:inf);
    parameter real weight5 = 0.85e-6 from [0:inf);
    parameter real weight6 = 0.85e-6 from [0:inf);
    parameter real ratio_in = 12 from (0:inf);
    parameter real knee_in = 0.04 from (0:inf);
    parameter real ratio = 4 from (0:inf);
    parameter real knee = 0.04 from (0:inf);

    // replica pedestal at mid code
    parameter real replica = 2.0e-6 from [0:inf);

    // sum diode in weak inversion: rest current, n Ut; early voltage of the rectifiers' small devices; mirror gain at rest
    parameter real sum_rest = 0.4e-6 from (0:inf);
    parameter real sum_knee = 0.033 from (0:inf);
    parameter real sum_early = 1.5 from (0:inf);
    parameter real mirror = 1.0 from (0:inf);
    // fall of the mirror's gain with current, as a copy term in the square of the diode's rise over rest (1/A)
    parameter real mirror_curve = 0.0;

    // slope DAC: unit current over its mid-code value, base and each bit
    parameter real dac_base = 0.78;
    parameter real dac_bit0 = 0.0275;
    parameter real dac_bit1 = 0.055;
    parameter real dac_bit2 = 0.11;
    parameter real dac_bit3 = 0.22;

    // output: transimpedance, fixed current net of Iptat, tap string
    parameter real rf = 200e3 from (0:inf);
    parameter real cf = 16e-12 from (0:inf);
    parameter real fixed = 1.75e-6;
    parameter real vref_bottom = 0.3;
    parameter real vref_step = 0.1 / 31;

    real unit, vref, tau_loop, vin, correction, out1, out2, out3, out4, out5, out6, isum, shared, diode;

    analog function real rectify;
        input v, k, vk;
        real v, k, vk, x;
        begin
            x = v / vk;
            if (x > 80) x = 80;
            if (x < -80) x = -80;
            rectify = 1 / (1 + k * exp(x)) + 1 / (1 + k * exp(-x));
        end
    endfunction

    // a small device's drain voltage moves its current only while its pair splits the tail
    analog function real sharing;
        input v, k, vk;
        real v, k, vk, x, a, b;
        begin
            x = v / vk;
            if (x > 80) x = 80;
            if (x < -80) x = -80;
            a = 1 / (1 + k * exp(x));
            b = 1 / (1 + k * exp(-x));
            sharing = a * (1 - a) + b * (1 - b);
        end
    endfunction

    analog function real saturate;
        input x;
        real x;
        begin
            saturate = x / pow(1 + pow(x, 4), 0.25);
        end
    endfunction

    analog begin
        @(initial_step) begin
            unit = dac_base + dac_bit0 * (slope_code % 2) + dac_bit1 * ((slope_code / 2) % 2)
                 + dac_bit2 * ((slope_code / 4) % 2) + dac_bit3 * ((slope_code / 8) % 2);
            vref = vref_bottom + intercept_code * vref_step;
            tau_loop = loop_gain * gain2 * gain3 * gain4 * gain5 * gain6 / (`M_TWO_PI * loop_crossover);
        end

        // input network
        vin = input_gain * V(inp, inn);

        // offset loop correction, limited to its range
        correction = loop_range * saturate(V(loop) / loop_range);

        // limiting stages
        // Each pole sits ahead of its limit, so a limited stage keeps sharp edges. With the pole on the
        // output the rectifiers averaged 1 to 2% less than on transistors and the top of the law read 1 dB low.
        I(s1) <+ V(s1) - (vin + offset1);
        I(s1) <+ ddt(V(s1)) / (`M_TWO_PI * pole1);
        out1 = limit1 * tanh(gain1 * V(s1) / limit1) + correction;
        I(s2) <+ V(s2) - (out1 + offset2);
        I(s2) <+ ddt(V(s2)) / (`M_TWO_PI * pole2);
        out2 = limit2 * tanh(gain2 * V(s2) / limit2);
        I(s3) <+ V(s3) - (out2 + offset3);
        I(s3) <+ ddt(V(s3)) / (`M_TWO_PI * pole3);
        out3 = limit3 * tanh(gain3 * V(s3) / limit3);
        I(s4) <+ V(s4) - (out3 + offset4);
        I(s4) <+ ddt(V(s4)) / (`M_TWO_PI * pole4);
        out4 = limit4 * tanh(gain4 * V(s4) / limit4);
        I(s5) <+ V(s5) - (out4 + offset5);
        I(s5) <+ ddt(V(s5)) / (`M_TWO_PI * pole5);
        out5 = limit5 * tanh(gain5 * V(s5) / limit5);
        I(s6) <+ V(s6) - (out5 + offset6);
        I(s6) <+ ddt(V(s6)) / (`M_TWO_PI * pole6);
        out6 = limit6 * tanh(gain6 * V(s6) / limit6);

        // offset loop, a lossy integrator on S6
        I(loop) <+ V(loop) + loop_gain * (out6 - loop_sense_offset);
        I(loop) <+ ddt(tau_loop * V(loop));

        // rectifiers summed, replica subtracted
        isum = unit * (weight0 * rectify(vin, ratio_in, knee_in)
                     + weight1 * rectify(out1, ratio, knee) + weight2 * rectify(out2, ratio, knee)
                     + weight3 * rectify(out3, ratio, knee) + weight4 * rectify(out4, ratio, knee)
                     + weight5 * rectify(out5, ratio, knee) + weight6 * rectify(out6, ratio, knee));

        // pairs still splitting their tails
        shared = unit * (weight0 * sharing(vin, ratio_in, knee_in)
                      + weight1 * sharing(out1, ratio, knee) + weight2 * sharing(out2, ratio, knee)
                      + weight3 * sharing(out3, ratio, knee) + weight4 * sharing(out4, ratio, knee)
                      + weight5 * sharing(out5, ratio, knee) + weight6 * sharing(out6, ratio, knee));

        // sum diode, its voltage taken from rest, whose rise lowers the rectifiers' drains
        diode = sum_rest * limexp(V(sum) / sum_knee);
        I(sum) <+ diode + shared * V(sum) / sum_early - (isum - unit * replica);

        // transimpedance with its pole, referred to the tap
        I(out) <+ (V(out) - vref) / rf - (mirror * diode + mirror_curve * (diode - sum_rest) * (diode - sum_rest) - fixed);
        I(out) <+ ddt(cf * V(out));
        V(rssi, vss) <+ V(out);
    end
endmodule
