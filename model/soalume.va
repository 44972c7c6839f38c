// Soalume behavioural model: eight photocurrents, each compared with their trimmed mean
`include "disciplines.vams"

module soalume_model(in, out, vss);
    inout [0:7] in;
    inout [0:7] out;
    inout vss;
    electrical [0:7] in;
    electrical [0:7] out;
    electrical vss;
    electrical [0:7] mirror;

    // copy gains of the photocurrent mirror
    parameter real gain1 = 1.0 from (0:inf);
    parameter real gain2 = 1.0 from (0:inf);
    // one threshold unit against an eighth of the averaging diode, at code 7
    parameter real average = 1.0 from (0:inf);
    // relative change of the averaging diode's width for each trim code
    parameter real step = 0.01 from [0:0.1];
    parameter integer code = 7 from [0:15];
    // extra sink while an output is low, as a share of the threshold
    parameter real hysteresis = 0.0065 from [0:0.1];
    // comparator offset, as a share of the threshold
    parameter real offset = 0.0 from (-0.1:0.1);
    // photocurrent mirror time constant
    parameter real tau = 0.3e-6 from (0:inf);
    parameter real vdd = 1.8 from (0:inf);
    // pin level and the conductance that holds it
    parameter real vpin = 0.35;
    parameter real gpin = 1e-3 from (0:inf);

    // The mirror nodes carry each channel's mirrored current in microamperes, so that the
    // simulator's voltage tolerance resolves a 100 nA channel to better than 1e-5.
    localparam real unit = 1e-6;
    // The output settles in 1 ns. It keeps the hysteresis loop from being purely algebraic in a
    // transient, and stays well below tau.
    localparam real settle = 1e-9;

    real light[0:7];
    real total, width, ratio, threshold, copy1, decision, target;
    genvar k;

    analog begin
        // pin currents
        for (k = 0; k < 8; k = k + 1) begin
            light[k] = gpin * (vpin - V(in[k], vss));
            I(in[k], vss) <+ -light[k];
        end

        // mirror lag, shared by both copies
        total = 0.0;
        for (k = 0; k < 8; k = k + 1) begin
            I(mirror[k], vss) <+ 1e-3 * (V(mirror[k], vss) - light[k] / unit) + ddt(1e-3 * tau * V(mirror[k], vss));
            total = total + unit * V(mirror[k], vss);
        end

        // averaging ratio, one over the diode's width
        width = 1.0 + step * (code - 7);
        ratio = average / width;
        threshold = ratio * gain2 * total / 8.0;

        for (k = 0; k < 8; k = k + 1) begin
            // copy 1 against the threshold, with hysteresis while the output is low
            copy1 = gain1 * unit * V(mirror[k], vss);
            decision = copy1 - threshold * (1.0 + offset + hysteresis * (1.0 - V(out[k], vss) / vdd));
            target = 0.5 * vdd * (1.0 + tanh(decision / (1e-4 * abs(threshold) + 1e-15)));

            // output
            I(out[k], vss) <+ 1e-3 * (V(out[k], vss) - target) + ddt(1e-3 * settle * V(out[k], vss));
        end
    end
endmodule
