// -----------------------------------------------------------------------------
// sequencer_tb.sv  --  short self-checking testbench of the sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int  RELEASE_CYCLE = 16;
    localparam int  READY_CYCLE   = 176;
    localparam real HALF_PERIOD   = 78125.0;

    logic clk = 1'b0;
    logic en;
    logic bias_ok;
    logic chop, run, rst_int, ready;

    int failures = 0;
    int unknowns = 0;

    // The gate netlist carries the default counts and takes no parameters.
`ifdef GATES
    sequencer dut (
`else
    sequencer #(.RELEASE_CYCLE(RELEASE_CYCLE), .READY_CYCLE(READY_CYCLE)) dut (
`endif
        .clk(clk), .en(en), .bias_ok(bias_ok),
        .chop(chop), .run(run), .rst_int(rst_int), .ready(ready)
    );

    always #(HALF_PERIOD) clk = ~clk;

    task automatic expect_state(input string label, input logic run_x, rst_x, ready_x);
        if ((^{chop, run, rst_int, ready}) === 1'bx) begin
            unknowns++;
            $display("unknown output at %s: chop %b run %b rst_int %b ready %b",
                     label, chop, run, rst_int, ready);
        end else if (run !== run_x || rst_int !== rst_x || ready !== ready_x) begin
            failures++;
            $display("%s: run %b rst_int %b ready %b, expected %b %b %b",
                     label, run, rst_int, ready, run_x, rst_x, ready_x);
        end
    endtask

    task automatic expect_cleared(input string label);
        expect_state(label, 1'b0, 1'b1, 1'b0);
        if (chop !== 1'b0) begin
            failures++;
            $display("%s: chop %b while cleared", label, chop);
        end
    endtask

    // outputs against the edge count
    task automatic check_wake_up(input string label);
        logic last_chop;
        for (int edge_count = 1; edge_count <= READY_CYCLE + 20; edge_count++) begin
            @(posedge clk);
            last_chop = chop;
            #1000;
            expect_state($sformatf("%s edge %0d", label, edge_count),
                         edge_count >= 2, edge_count < RELEASE_CYCLE,
                         edge_count >= READY_CYCLE);
            if (edge_count > 2 && chop === last_chop) begin
                failures++;
                $display("%s edge %0d: chop did not toggle", label, edge_count);
            end
        end
    endtask

    initial begin
        // reset test
        #1;
        en = 1'b0;
        bias_ok = 1'b0;
        #(HALF_PERIOD / 3);
        expect_cleared("power-up");

        // wake-up
        en = 1'b1;
        #(5 * HALF_PERIOD);
        expect_cleared("bias not ok");
        bias_ok = 1'b1;
        check_wake_up("first wake-up");

        // short en pulse clears at once
        #(HALF_PERIOD / 2);
        en = 1'b0;
        #100;
        expect_cleared("en low pulse");
        en = 1'b1;
        check_wake_up("second wake-up");

        // bias lost with clk stopped
        force clk = 1'b0;
        #(3 * HALF_PERIOD);
        bias_ok = 1'b0;
        #100;
        expect_cleared("bias lost, clk stopped");
        bias_ok = 1'b1;
        #(3 * HALF_PERIOD);
        expect_cleared("clk stopped");
        release clk;
        check_wake_up("third wake-up");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
