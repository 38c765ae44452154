// cuneo_rail behavioural model

`include "constants.vams"
`include "disciplines.vams"

module cuneo_rail_model(vdd, dvdd, vss, vout, trim_3, trim_2, trim_1, trim_0, rst_n);
    inout vdd, dvdd, vss, vout, trim_3, trim_2, trim_1, trim_0, rst_n;
    electrical vdd, dvdd, vss, vout, trim_3, trim_2, trim_1, trim_0, rst_n;
    electrical drive, loop, lag;

    // CTAT generator: VCTAT(T) at feed vfeed, and its change with the feed
    parameter real vctat_0 = 0.375;
    parameter real vctat_1 = -1.0e-3;
    parameter real vctat_2 = 0.0;
    parameter real vctat_3 = 0.0;
    parameter real vfeed = 1.2;
    parameter real feed_slope = 0.049;

    // PTAT source: IPTAT(T) at vdd_ref, and its relative change with VDD
    parameter real iptat_0 = 5.0e-6 from (0:inf);
    parameter real iptat_1 = 1.7e-8;
    parameter real iptat_2 = 0.0;
    parameter real iptat_3 = 0.0;
    parameter real iptat_supply = 0.0;
    parameter real vdd_ref = 3.3 from (0:inf);

    // ladder: R2 and R1 of each code at 27 C, and their common drift
    parameter real r2_0 = 81.2e3 from (0:inf);
    parameter real r2_1 = 82.6e3 from (0:inf);
    parameter real r2_2 = 84.0e3 from (0:inf);
    parameter real r2_3 = 85.4e3 from (0:inf);
    parameter real r2_4 = 86.7e3 from (0:inf);
    parameter real r2_5 = 88.0e3 from (0:inf);
    parameter real r2_6 = 89.2e3 from (0:inf);
    parameter real r2_7 = 90.5e3 from (0:inf);
    parameter real r2_8 = 91.7e3 from (0:inf);
    parameter real r2_9 = 93.0e3 from (0:inf);
    parameter real r2_10 = 94.3e3 from (0:inf);
    parameter real r2_11 = 95.5e3 from (0:inf);
    parameter real r2_12 = 96.8e3 from (0:inf);
    parameter real r2_13 = 98.0e3 from (0:inf);
    parameter real r2_14 = 99.2e3 from (0:inf);
    parameter real r2_15 = 100.4e3 from (0:inf);
    parameter real r1_0 = 105.8e3 from (0:inf);
    parameter real r1_1 = 104.4e3 from (0:inf);
    parameter real r1_2 = 103.0e3 from (0:inf);
    parameter real r1_3 = 101.6e3 from (0:inf);
    parameter real r1_4 = 100.3e3 from (0:inf);
    parameter real r1_5 = 99.0e3 from (0:inf);
    parameter real r1_6 = 97.8e3 from (0:inf);
    parameter real r1_7 = 96.5e3 from (0:inf);
    parameter real r1_8 = 95.3e3 from (0:inf);
    parameter real r1_9 = 94.0e3 from (0:inf);
    parameter real r1_10 = 92.7e3 from (0:inf);
    parameter real r1_11 = 91.5e3 from (0:inf);
    parameter real r1_12 = 90.2e3 from (0:inf);
    parameter real r1_13 = 89.0e3 from (0:inf);
    parameter real r1_14 = 87.8e3 from (0:inf);
    parameter real r1_15 = 86.6e3 from (0:inf);
    parameter real ladder_1 = 0.0;
    parameter real ladder_2 = 0.0;

    // error amplifier offset at no load, referred to its input
    parameter real offset = 0.0;

    // regulation: output resistance, loop pole, supply terms and PSRR pole
    parameter real rout = 0.5 from (0:inf);
    parameter real ropen = 70.0 from (0:inf);
    parameter real reference_load = 5.0e-3 from (0:inf);
    parameter real bleed = 65.0e-6 from (0:inf);
    parameter real gm_exponent = 0.0 from [0:0.95];
    parameter real pole_exponent = 0.0;
    parameter real ripple_exponent = 0.0;
    parameter real fout = 50.0e3 from (0:inf);
    parameter real supply_slope = 0.0;
    parameter real ripple = 0.03;
    parameter real fpsrr = 75.0e3 from (0:inf);
    parameter real feedthrough = 0.4;
    parameter real cout = 200.0e-12 from (0:inf);
    parameter real iq = 95.0e-6 from [0:inf);

    // pin thresholds
    parameter real vsmooth = 20.0e-3 from (0:inf);
    parameter real dvdd_on = 0.5 from (0:inf);

    real dt, bit0, bit1, bit2, bit3, run, r2, r1, drift, gain, vctat, iptat, vset;
    real scale, knee, pass, share, droop, loop_gain, supply;

    // weight of one code from the four smoothed bits
    analog function real weight;
        input code, b0, b1, b2, b3;
        integer code;
        real b0, b1, b2, b3;
        begin
            weight = ((code % 2) ? b0 : 1.0 - b0) * (((code / 2) % 2) ? b1 : 1.0 - b1)
                   * (((code / 4) % 2) ? b2 : 1.0 - b2) * (((code / 8) % 2) ? b3 : 1.0 - b3);
        end
    endfunction

    // Pass device voltage at a given current, whose slope is the open-loop
    // output resistance. Below the knee it goes on as a straight line, so
    // that a reversed current stays defined.
    analog function real pass_voltage;
        input current, ropen, scale, bleed, exponent, knee;
        real current, ropen, scale, bleed, exponent, knee, share, bend;
        begin
            share = (current + bleed) / scale;
            bend = pow(knee, 1.0 - exponent);
            if (share > knee)
                pass_voltage = ropen * scale * (pow(share, 1.0 - exponent) - pow(bleed / scale, 1.0 - exponent)) / (1.0 - exponent);
            else
                pass_voltage = ropen * scale * (bend - pow(bleed / scale, 1.0 - exponent)) / (1.0 - exponent)
                             + ropen * pow(knee, -exponent) * (share - knee) * scale;
        end
    endfunction

    // the inverse of pass_voltage
    analog function real pass_current;
        input voltage, ropen, scale, bleed, exponent, knee;
        real voltage, ropen, scale, bleed, exponent, knee, base, bend;
        begin
            base = pow(bleed / scale, 1.0 - exponent) + (1.0 - exponent) * voltage / (ropen * scale);
            bend = pow(knee, 1.0 - exponent);
            if (base > bend)
                pass_current = scale * pow(base, 1.0 / (1.0 - exponent)) - bleed;
            else
                pass_current = scale * (knee + pow(knee, exponent) * (base - bend) / (1.0 - exponent)) - bleed;
        end
    endfunction

    analog begin
        dt = $temperature - `P_CELSIUS0 - 27.0;
        supply = V(vdd, vss) - vdd_ref;

        // read the pins at DVDD/2; RST_N low or DVDD absent gives code 8
        run = 0.25 * (1.0 + tanh((V(rst_n, vss) - 0.5 * V(dvdd, vss)) / vsmooth))
                   * (1.0 + tanh((V(dvdd, vss) - dvdd_on) / vsmooth));
        bit0 = run * 0.5 * (1.0 + tanh((V(trim_0, vss) - 0.5 * V(dvdd, vss)) / vsmooth));
        bit1 = run * 0.5 * (1.0 + tanh((V(trim_1, vss) - 0.5 * V(dvdd, vss)) / vsmooth));
        bit2 = run * 0.5 * (1.0 + tanh((V(trim_2, vss) - 0.5 * V(dvdd, vss)) / vsmooth));
        bit3 = 1.0 - run + run * 0.5 * (1.0 + tanh((V(trim_3, vss) - 0.5 * V(dvdd, vss)) / vsmooth));

        // select the tap
        r2 = weight(0, bit0, bit1, bit2, bit3) * r2_0 + weight(1, bit0, bit1, bit2, bit3) * r2_1
           + weight(2, bit0, bit1, bit2, bit3) * r2_2 + weight(3, bit0, bit1, bit2, bit3) * r2_3
           + weight(4, bit0, bit1, bit2, bit3) * r2_4 + weight(5, bit0, bit1, bit2, bit3) * r2_5
           + weight(6, bit0, bit1, bit2, bit3) * r2_6 + weight(7, bit0, bit1, bit2, bit3) * r2_7
           + weight(8, bit0, bit1, bit2, bit3) * r2_8 + weight(9, bit0, bit1, bit2, bit3) * r2_9
           + weight(10, bit0, bit1, bit2, bit3) * r2_10 + weight(11, bit0, bit1, bit2, bit3) * r2_11
           + weight(12, bit0, bit1, bit2, bit3) * r2_12 + weight(13, bit0, bit1, bit2, bit3) * r2_13
           + weight(14, bit0, bit1, bit2, bit3) * r2_14 + weight(15, bit0, bit1, bit2, bit3) * r2_15;
        r1 = weight(0, bit0, bit1, bit2, bit3) * r1_0 + weight(1, bit0, bit1, bit2, bit3) * r1_1
           + weight(2, bit0, bit1, bit2, bit3) * r1_2 + weight(3, bit0, bit1, bit2, bit3) * r1_3
           + weight(4, bit0, bit1, bit2, bit3) * r1_4 + weight(5, bit0, bit1, bit2, bit3) * r1_5
           + weight(6, bit0, bit1, bit2, bit3) * r1_6 + weight(7, bit0, bit1, bit2, bit3) * r1_7
           + weight(8, bit0, bit1, bit2, bit3) * r1_8 + weight(9, bit0, bit1, bit2, bit3) * r1_9
           + weight(10, bit0, bit1, bit2, bit3) * r1_10 + weight(11, bit0, bit1, bit2, bit3) * r1_11
           + weight(12, bit0, bit1, bit2, bit3) * r1_12 + weight(13, bit0, bit1, bit2, bit3) * r1_13
           + weight(14, bit0, bit1, bit2, bit3) * r1_14 + weight(15, bit0, bit1, bit2, bit3) * r1_15;
        drift = 1.0 + ladder_1 * dt + ladder_2 * dt * dt;

        // Vout = (1 + R2/R1) VCTAT + R2 IPTAT, with VCTAT fed from the output
        gain = 1.0 + r2 / r1;
        vctat = vctat_0 + vctat_1 * dt + vctat_2 * dt * dt + vctat_3 * dt * dt * dt
              + feed_slope * (V(vout, vss) - vfeed);
        iptat = (iptat_0 + iptat_1 * dt + iptat_2 * dt * dt + iptat_3 * dt * dt * dt) * (1.0 + iptat_supply * supply);
        vset = gain * (vctat + offset) + r2 * drift * iptat + supply_slope * supply;

        // The pass device's gm goes as a power of its current, the load and
        // the bleed together. ropen, fout and ripple hold at reference_load
        // and follow that current by their own exponents.
        scale = reference_load + bleed;
        knee = 0.25 * bleed / scale;
        pass = pass_current(V(drive, vout), ropen, scale, bleed, gm_exponent, knee);
        share = max((pass + bleed) / scale, knee);

        // supply ripple into the set point above the PSRR pole
        I(lag, vss) <+ V(lag, vss) - supply;
        I(lag, vss) <+ ddt(V(lag, vss)) / (`M_TWO_PI * fpsrr);
        vset = vset + ripple * pow(share, ripple_exponent) * (supply - V(lag, vss));

        // The loop gain at the pass device's current gives rout there. The
        // amplifier drives the pass device's own voltage at that current,
        // and the gain acts on the error beyond the DC fall of rout per
        // ampere, so the DC output falls by exactly rout per ampere at every
        // load. The amplifier also takes out the feedthrough below its pole,
        // so that the set point alone sets the DC line at every load. The
        // CTAT feed from the output is a second, positive feedback, which
        // the gain makes up for.
        droop = rout * (1.0 - gain * feed_slope);
        loop_gain = ropen * pow(share, -gm_exponent) / droop - 1.0;
        I(loop, vss) <+ V(loop, vss) - loop_gain * (vset - V(vout, vss) - droop * pass)
                                     - pass_voltage(pass, ropen, scale, bleed, gm_exponent, knee) + droop * pass
                                     + feedthrough * supply;
        I(loop, vss) <+ ddt(V(loop, vss)) / (`M_TWO_PI * fout * pow(share, pole_exponent));

        // pass device, supply feedthrough and the output capacitor
        V(drive, vss) <+ vset + V(loop, vss) + feedthrough * supply;
        I(drive, vout) <+ pass;
        I(vout, vss) <+ cout * ddt(V(vout, vss));
        I(vdd, vss) <+ iq + pass;
    end
endmodule
