// -----------------------------------------------------------------------------
// sequencer_cosim.sv  --  top for the synthesised sequencer inside ngspice
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_cosim (
    input  wire clk,
    input  wire en,
    input  wire bias_ok,
    output wire chop,
    output wire run,
    output wire rst_int,
    output wire ready
);

    sequencer gates (
        .clk     (clk),
        .en      (en),
        .bias_ok (bias_ok),
        .chop    (chop),
        .run     (run),
        .rst_int (rst_int),
        .ready   (ready)
    );

endmodule
