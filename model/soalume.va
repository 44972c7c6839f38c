// Soalume behavioural model: eight photocurrents, each compared with their trimmed mean
`include "disciplines.vams"

module soalume_model(in, out, vss);
    inout [0:7] in;
    inout [0:7] out;
    inout vss;
    electrical [0:7] in;
    electrical [0:7] out;
    electrical vss;

    // copy gains of the photocurrent mirror
    parameter real gain1 = 1.0 from (0:inf);
    parameter real gain2 = 1.0 from (0:inf);
    // one threshold unit against an eighth of the averaging diode, at code 7
    parameter real average = 1.0 from (0:inf);
    // relative threshold change for each trim code
    parameter real step = 0.01 from [0:0.1];
    parameter integer code = 7 from [0:15];
    // extra sink while an output is low, as a share of the threshold
    parameter real hysteresis = 0.0065 from [0:0.1];
    // comparator offset, as a share of the threshold
    parameter real offset = 0.0 from (-0.1:0.1);
    // decision time constant
    parameter real tau = 0.3e-6 from (0:inf);
    parameter real vdd = 1.8 from (0:inf);
    // pin level and the conductance that holds it
    parameter real vpin = 0.35;
    parameter real gpin = 1e-3 from (0:inf);

    real light[0:7];
    real total, threshold, decision, target;
    genvar k;

    analog begin
        // photocurrent sourced into each pin
        total = 0.0;
        for (k = 0; k < 8; k = k + 1) begin
            light[k] = gpin * (vpin - V(in[k], vss));
            total = total + light[k];
        end

        // copy 2 summed on the averaging diode and mirrored back as the trimmed mean
        threshold = average * gain2 * total / 8.0 / (1.0 + step * (code - 7));

        for (k = 0; k < 8; k = k + 1) begin
            I(in[k], vss) <+ -light[k];

            // copy 1 against the threshold, hysteresis while the output is low
            decision = gain1 * light[k]
                       - threshold * (1.0 + offset + hysteresis * (1.0 - V(out[k], vss) / vdd));
            target = 0.5 * vdd * (1.0 + tanh(decision / (1e-4 * abs(threshold) + 1e-15)));

            // first-order settling of the output towards its decision
            I(out[k], vss) <+ 1e-3 * (V(out[k], vss) - target) + ddt(1e-3 * tau * V(out[k], vss));
        end
    end
endmodule
