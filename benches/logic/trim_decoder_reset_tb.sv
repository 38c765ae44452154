// Trim decoder reset test

`timescale 1ns/1ps

module trim_decoder_reset_tb;

    localparam int SettleNs = 10;

    logic [3:0]  trim = 'x;
    logic        rst_n = 1'bx;
    logic [15:0] tap_sel;
    int          unknowns = 0;

    `include "trim_decoder_dut.svh"

    initial begin
        $display("trim_decoder reset test on the %0s", View);

        // start unknown, then assert reset with the code still unknown
        #SettleNs;
        $display("inputs unknown: tap_sel %b", tap_sel);
        rst_n = 1'b0;
        #SettleNs;
        $display("rst_n %b, trim %b: tap_sel %b", rst_n, trim, tap_sel);

        // Count unknown or floating outputs. The RTL's simulation drops a write
        // at an unknown index and shows no X there, so this runs on the netlist too.
        foreach (tap_sel[bit_index])
            if ($isunknown(tap_sel[bit_index])) begin
                unknowns++;
                $display("tap_sel[%0d] reads %b", bit_index, tap_sel[bit_index]);
            end

        // report
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
