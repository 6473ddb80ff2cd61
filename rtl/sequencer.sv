// -----------------------------------------------------------------------------
// sequencer.sv  --  wake-up sequencer and chopper clock divider
// -----------------------------------------------------------------------------

module sequencer #(
    parameter int RELEASE_CYCLE = 16,   // rst_int falls at this clk edge
    parameter int READY_CYCLE   = 176   // ready rises at this clk edge
) (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    output logic chop,
    output logic run,
    output logic rst_int,
    output logic ready
);

    localparam int WIDTH = $clog2(READY_CYCLE + 2);

    // Cleared while either enable is low. The clear is asynchronous, so a
    // short low pulse on en or bias_ok restarts the whole count even with clk
    // stopped.
    logic clear_n;
    assign clear_n = en & bias_ok;

    // two-stage synchroniser
    logic [1:0] sync;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    assign run = sync[1];

    // Edge count from release. It is 2 on the edge that raises run and
    // stops at READY_CYCLE.
    logic [WIDTH-1:0] cycle;
    logic [WIDTH-1:0] cycle_next;

    assign cycle_next = cycle + 1'b1;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            cycle   <= WIDTH'(2);
            rst_int <= 1'b1;
            ready   <= 1'b0;
        end else if (run && cycle != WIDTH'(READY_CYCLE)) begin
            cycle   <= cycle_next;
            rst_int <= cycle_next < WIDTH'(RELEASE_CYCLE);
            ready   <= cycle_next >= WIDTH'(READY_CYCLE);
        end
    end

    // chopper divider
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)  chop <= 1'b0;
        else if (run)  chop <= ~chop;
    end

endmodule
