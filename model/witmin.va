`include "disciplines.vams"

module witmin(VIN0, VIN1, VIN2, VIN3, VIN4, VIN5, VIN6, VIN7, OUT, VSS);
    inout VIN0, VIN1, VIN2, VIN3, VIN4, VIN5, VIN6, VIN7, OUT, VSS;
    electrical VIN0, VIN1, VIN2, VIN3, VIN4, VIN5, VIN6, VIN7, OUT, VSS;
    electrical slewed, settled;

    parameter integer mode = 0 from [0:1];              // 0 selects the lowest input, 1 the highest

    // MINIMUM MODE, FITTED BY THE MODEL BENCH
    parameter real offset_low = 0.0;                    // V, offset_low_mv: OUT - lowest input at 0.8 V, operating point
    parameter real offset_mid = 0.0;                    // V, offset_mid_mv: the same at 1.3 V
    parameter real offset_high = 0.0;                   // V, offset_high_mv: the same at 1.8 V
    parameter real rise = 20e6 from (0:inf);            // V/s, rise_v_per_us: 20-80 % slope of OUT on a rising 1 V step
    parameter real fall = 20e6 from (0:inf);            // V/s, fall_v_per_us: the same on the falling step
    parameter real tau = 20e-9 from (0:inf);            // s, tau_ns: -3 dB point of OUT over the winning source, slowest of the three levels
    parameter real ro = 1.0 from (0:inf);               // Ohm, ro_ohm: |Zout| at 100 kHz, largest of the three levels

    // MAXIMUM MODE, FITTED BY THE MODEL BENCH
    parameter real max_offset_low = 0.0;                // V, max_offset_low_mv: OUT - highest input at 1.2 V, operating point
    parameter real max_offset_mid = 0.0;                // V, max_offset_mid_mv: the same at 1.5 V
    parameter real max_offset_high = 0.0;               // V, max_offset_high_mv: the same at 1.8 V
    parameter real max_rise = 20e6 from (0:inf);        // V/s, max_rise_v_per_us: 20-80 % slope of OUT on a rising 0.6 V step, 1.2 to 1.8 V
    parameter real max_fall = 20e6 from (0:inf);        // V/s, max_fall_v_per_us: the same on the falling step
    parameter real max_tau = 20e-9 from (0:inf);        // s, max_tau_ns: -3 dB point of OUT over the winning source, slowest of the three levels
    parameter real max_ro = 1.0 from (0:inf);           // Ohm, max_ro_ohm: |Zout| at 100 kHz, largest of the three levels

    // MODEL CONSTANTS
    parameter real width = 0.5e-3 from (0:inf);         // V, smooth minimum and maximum, far below the 50 mV runner-up gap
    parameter real lag = 0.2e-9 from (0:inf);           // s, small-signal delay of the slew limiter, far below tau
    parameter real cnode = 1e-12 from (0:inf);          // F, internal nodes

    real v0, v1, v2, v3, v4, v5, v6, v7;
    real lowest, highest, sum, level, offset, target, error, rate;
    real up, down, pole, resistance;

    analog begin
        v0 = V(VIN0, VSS); v1 = V(VIN1, VSS); v2 = V(VIN2, VSS); v3 = V(VIN3, VSS);
        v4 = V(VIN4, VSS); v5 = V(VIN5, VSS); v6 = V(VIN6, VSS); v7 = V(VIN7, VSS);

        if (mode == 0) begin
            // SMOOTH MINIMUM
            // level = -width ln(sum of exp(-v / width)). The hard minimum only keeps the exponentials
            // in range and cancels out, so level and its derivatives stay smooth where inputs cross.
            lowest = min(min(min(v0, v1), min(v2, v3)), min(min(v4, v5), min(v6, v7)));
            sum = exp((lowest - v0) / width) + exp((lowest - v1) / width)
                + exp((lowest - v2) / width) + exp((lowest - v3) / width)
                + exp((lowest - v4) / width) + exp((lowest - v5) / width)
                + exp((lowest - v6) / width) + exp((lowest - v7) / width);
            level = lowest - width * ln(sum);

            // OFFSET
            // quadratic through the three fitted points, 0.5 V apart
            offset = offset_mid + (offset_high - offset_low) * (level - 1.3)
                   + 2.0 * (offset_high - 2.0 * offset_mid + offset_low) * (level - 1.3) * (level - 1.3);

            up = rise;
            down = fall;
            pole = tau;
            resistance = ro;
        end else begin
            // SMOOTH MAXIMUM
            // level = width ln(sum of exp(v / width)), with the hard maximum taken out as above
            highest = max(max(max(v0, v1), max(v2, v3)), max(max(v4, v5), max(v6, v7)));
            sum = exp((v0 - highest) / width) + exp((v1 - highest) / width)
                + exp((v2 - highest) / width) + exp((v3 - highest) / width)
                + exp((v4 - highest) / width) + exp((v5 - highest) / width)
                + exp((v6 - highest) / width) + exp((v7 - highest) / width);
            level = highest + width * ln(sum);

            // OFFSET
            // quadratic through the three fitted points, 0.3 V apart
            offset = max_offset_mid + (max_offset_high - max_offset_low) * (level - 1.5) / 0.6
                   + (max_offset_high - 2.0 * max_offset_mid + max_offset_low) * (level - 1.5) * (level - 1.5) / 0.18;

            up = max_rise;
            down = max_fall;
            pole = max_tau;
            resistance = max_ro;
        end
        target = level + offset;

        // SLEW LIMIT
        // A tanh-limited current into cnode: the slope is up or down for a large error and
        // error / lag for a small one.
        error = target - V(slewed, VSS);
        rate = error > 0.0 ? up : down;
        I(slewed, VSS) <+ cnode * ddt(V(slewed, VSS)) - cnode * rate * tanh(error / (rate * lag));

        // SINGLE POLE
        I(settled, VSS) <+ cnode * (pole * ddt(V(settled, VSS)) + V(settled, VSS) - V(slewed, VSS)) / lag;

        // OUTPUT RESISTANCE
        I(OUT, VSS) <+ (V(OUT, VSS) - V(settled, VSS)) / resistance;
    end
endmodule
