// Decoder under test

// The netlist of kit cells has its bus ports split into single bits.
`ifdef NETLIST
    localparam View = "netlist of kit cells";

    trim_decoder dut (
        .\trim[0] (trim[0]), .\trim[1] (trim[1]), .\trim[2] (trim[2]), .\trim[3] (trim[3]),
        .rst_n(rst_n),
        .\tap_sel[0] (tap_sel[0]),   .\tap_sel[1] (tap_sel[1]),   .\tap_sel[2] (tap_sel[2]),   .\tap_sel[3] (tap_sel[3]),
        .\tap_sel[4] (tap_sel[4]),   .\tap_sel[5] (tap_sel[5]),   .\tap_sel[6] (tap_sel[6]),   .\tap_sel[7] (tap_sel[7]),
        .\tap_sel[8] (tap_sel[8]),   .\tap_sel[9] (tap_sel[9]),   .\tap_sel[10] (tap_sel[10]), .\tap_sel[11] (tap_sel[11]),
        .\tap_sel[12] (tap_sel[12]), .\tap_sel[13] (tap_sel[13]), .\tap_sel[14] (tap_sel[14]), .\tap_sel[15] (tap_sel[15])
    );
`else
    localparam View = "RTL";

    trim_decoder dut (.trim(trim), .rst_n(rst_n), .tap_sel(tap_sel));
`endif
