// Trim decoder testbench

`timescale 1ns/1ps

module trim_decoder_tb;

    localparam int SettleNs = 10;

    logic [3:0]  trim;
    logic        rst_n;
    logic [15:0] tap_sel;
    int          failures = 0;
    int          checks = 0;

    `include "trim_decoder_dut.svh"

    // expect the selected tap high and tap 8 inverted, so that all low means code 8
    function automatic logic [15:0] expected_taps(input logic [3:0] code, input logic reset_released);
        int tap;
        tap = reset_released ? int'(code) : 8;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            expected_taps[bit_index] = (bit_index == tap) != (bit_index == 8);
    endfunction

    // compare and count
    task automatic check(input string what, input logic [15:0] expected);
        checks++;
        if (tap_sel !== expected) begin
            failures++;
            $display("FAIL %s: rst_n %b, trim %0d gives tap_sel %b, expected %b", what, rst_n, trim, tap_sel, expected);
        end
    endtask

    initial begin
        $display("trim_decoder bench on the %0s", View);

        // walk every code with reset released, then held
        for (int reset_level = 1; reset_level >= 0; reset_level--) begin
            for (int code = 0; code < 16; code++) begin
                rst_n = reset_level[0];
                trim = code[3:0];
                #SettleNs;
                check("decode", expected_taps(trim, rst_n));
                if (!rst_n)
                    check("default code 8", 16'h0000);
                $display("rst_n %b, trim %2d: tap_sel %b", rst_n, trim, tap_sel);
            end
        end

        // report
        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
