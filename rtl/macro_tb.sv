// -----------------------------------------------------------------------------
// macro_tb.sv  --  sequencer testbench around the real-number model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module macro_tb;

    localparam int  RELEASE_CYCLE = 16;
    localparam int  READY_CYCLE   = 176;
    localparam real HALF_PERIOD   = 78125.0;
    localparam real PERIOD        = 2.0 * HALF_PERIOD;
    localparam real VIN           = 500.0e-6;
    localparam real MIN_GAIN      = 700.0;     // 57 dB
    localparam int  HOLD_READS    = 224;       // 35 ms of reads after ready
    localparam int  FINAL_READS   = 16;        // whole chopper periods

    logic clk     = 1'b0;
    logic clk_run = 1'b1;
    real  vin     = VIN;

    int failures = 0;
    int unknowns = 0;

    always #(HALF_PERIOD) if (clk_run) clk = ~clk;

    // ------------------------------------------------------------ devices

    // The enables start unknown, as at power-up, and are driven at 1 ns, so
    // that the clear is an edge that every register sees.

    // main: en driven by the scenarios below
    logic en;
    real  vout;
    logic bias_ok, chop, run, rst_int, ready;

    honpile_model dut (
        .vin(vin), .clk(clk), .en(en), .vout(vout),
        .bias_ok(bias_ok), .chop(chop), .run(run), .rst_int(rst_int), .ready(ready)
    );

    // en high from time zero
    logic en_early;
    real  vout_early;
    logic bias_ok_early, chop_early, run_early, rst_int_early, ready_early;

    honpile_model early (
        .vin(vin), .clk(clk), .en(en_early), .vout(vout_early),
        .bias_ok(bias_ok_early), .chop(chop_early), .run(run_early),
        .rst_int(rst_int_early), .ready(ready_early)
    );

    // en high from time zero, bias_ok 5 ms late
    logic en_late;
    real  vout_late;
    logic bias_ok_late, chop_late, run_late, rst_int_late, ready_late;

    honpile_model #(.BIAS_DELAY_US(5000.0)) late (
        .vin(vin), .clk(clk), .en(en_late), .vout(vout_late),
        .bias_ok(bias_ok_late), .chop(chop_late), .run(run_late),
        .rst_int(rst_int_late), .ready(ready_late)
    );

    // ------------------------------------------------------------ checks

    // a real is unknown as NaN
    function automatic bit unknown(input logic [4:0] bits, input real value);
        unknown = ((^bits) === 1'bx) || (value != value);
    endfunction

    // outputs known from the first ns
    task automatic check_known(input string label);
        if (unknown({bias_ok, chop, run, rst_int, ready}, vout)) begin
            unknowns++;
            $display("%0t ns %s: unknown output of dut", $time, label);
        end
        if (unknown({bias_ok_early, chop_early, run_early, rst_int_early, ready_early}, vout_early)) begin
            unknowns++;
            $display("%0t ns %s: unknown output of early", $time, label);
        end
        if (unknown({bias_ok_late, chop_late, run_late, rst_int_late, ready_late}, vout_late)) begin
            unknowns++;
            $display("%0t ns %s: unknown output of late", $time, label);
        end
    endtask

    always @(clk) if ($time > 0) begin
        #1;
        check_known("clk edge");
    end

    always @(en) if ($time > 0) begin
        #1;
        check_known("en edge");
    end

    task automatic fail(input string message);
        failures++;
        $display("%0t ns: %s", $time, message);
    endtask

    // cleared: phases stopped, integrators in reset, output on vocm, not ready
    task automatic expect_cleared(input string label);
        if (run !== 1'b0 || rst_int !== 1'b1 || ready !== 1'b0 || chop !== 1'b0 || vout != 0.0)
            fail($sformatf("%s: run %b rst_int %b ready %b chop %b vout %g, expected cleared",
                           label, run, rst_int, ready, chop, vout));
    endtask

    // ready never high without the bias, in any instance
    always @(posedge ready or posedge ready_early or posedge ready_late) begin
        #1;
        if ((ready && !bias_ok) || (ready_early && !bias_ok_early) || (ready_late && !bias_ok_late))
            fail("ready high while bias_ok is low");
    end

    // reads 1 us before each rising clk edge, as the ADC does
    real  read_value;
    logic read_ready;
    event read_done;

    always @(negedge clk) begin
        #(HALF_PERIOD - 1000.0);
        read_value = vout;
        read_ready = ready;
        -> read_done;
    end

    // one wake-up from the rise of bias_ok
    task automatic check_wake_up(input string label);
        real reads [HOLD_READS];
        int  count;
        real settled;
        int  edge_count;

        if (!bias_ok) @(posedge bias_ok);
        edge_count = 0;
        while (edge_count < READY_CYCLE) begin
            @(posedge clk);
            edge_count++;
            #1;
            if (ready !== (edge_count >= READY_CYCLE))
                fail($sformatf("%s edge %0d: ready %b", label, edge_count, ready));
            if (rst_int !== (edge_count < RELEASE_CYCLE))
                fail($sformatf("%s edge %0d: rst_int %b", label, edge_count, rst_int));
            if (run !== (edge_count >= 2))
                fail($sformatf("%s edge %0d: run %b", label, edge_count, run));
        end

        for (count = 0; count < HOLD_READS; count++) begin
            @(read_done);
            if (!read_ready) fail($sformatf("%s: ready fell after rising", label));
            reads[count] = read_value;
        end

        settled = 0.0;
        for (int i = HOLD_READS - FINAL_READS; i < HOLD_READS; i++) settled += reads[i];
        settled /= FINAL_READS;

        if (settled < MIN_GAIN * vin)
            fail($sformatf("%s: settled output %g V at %g V in", label, settled, vin));
        for (int i = 0; i < HOLD_READS; i++) begin
            if (reads[i] > 1.01 * settled || reads[i] < 0.99 * settled) begin
                fail($sformatf("%s: read %0d after ready at %g V, settled %g V",
                               label, i, reads[i], settled));
                break;
            end
        end
    endtask

    // en low for a short time at a given phase after a rising clk edge
    task automatic pulse_en_low(input real phase, input real width_ns, input string label);
        @(posedge clk);
        #(phase * PERIOD);
        en = 1'b0;
        #(width_ns / 2.0);
        expect_cleared(label);
        if (bias_ok !== 1'b0) fail($sformatf("%s: bias_ok %b with en low", label, bias_ok));
        #(width_ns / 2.0);
        en = 1'b1;
    endtask

    // ------------------------------------------------------------ scenarios

    initial begin
        // reset state with en low
        #1;
        en       = 1'b0;
        en_early = 1'b1;
        en_late  = 1'b1;
        #1;
        check_known("power-up");
        expect_cleared("power-up, en low");
        #(3 * PERIOD);
        expect_cleared("en low, clk running");

        // first wake-up, en rising between clk edges
        #(0.3 * PERIOD);
        en = 1'b1;
        check_wake_up("first wake-up");

        // en pulses shorter than a clk period at four phases, each after ready
        pulse_en_low(0.05, 20000.0, "en pulse at 5% of the period");
        check_wake_up("wake-up after the pulse at 5%");
        pulse_en_low(0.30, 20000.0, "en pulse at 30% of the period");
        check_wake_up("wake-up after the pulse at 30%");
        pulse_en_low(0.55, 1000.0, "1 us en pulse at 55% of the period");
        check_wake_up("wake-up after the pulse at 55%");
        pulse_en_low(0.80, 100000.0, "en pulse at 80% of the period");
        check_wake_up("wake-up after the pulse at 80%");

        // en toggled during the wake-up, at edge 100 of the count
        pulse_en_low(0.40, 5000.0, "en low before a toggle");
        repeat (100) @(posedge clk);
        if (ready !== 1'b0) fail("ready high at edge 100 of a wake-up");
        #(0.2 * PERIOD);
        en = 1'b0;
        #2000;
        expect_cleared("en toggled during the wake-up");
        en = 1'b1;
        check_wake_up("wake-up after the toggle");

        // en falls and rises again with clk stopped
        @(negedge clk);
        clk_run = 1'b0;
        #(2 * PERIOD);
        en = 1'b0;
        #1000;
        expect_cleared("en low, clk stopped");
        #(2 * PERIOD);
        en = 1'b1;
        #(3 * PERIOD);
        expect_cleared("en high again, clk still stopped");
        clk_run = 1'b1;
        check_wake_up("wake-up after clk resumed");

        // en high for less than a clk period starts nothing
        en = 1'b0;
        #(2 * PERIOD);
        en = 1'b1;
        #(0.4 * PERIOD);
        en = 1'b0;
        repeat (4) begin
            @(posedge clk);
            #1;
            expect_cleared("after a short en high pulse");
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

    // en high from time zero: cleared until bias_ok, then a normal wake-up
    initial begin : from_time_zero
        int edge_count;
        #2;
        if (run_early !== 1'b0 || ready_early !== 1'b0 || rst_int_early !== 1'b1 || vout_early != 0.0)
            fail("en high from time zero: not cleared at 1 ns");
        @(posedge bias_ok_early);
        edge_count = 0;
        while (!ready_early) begin
            @(posedge clk);
            edge_count++;
            #1;
        end
        if (edge_count != READY_CYCLE)
            fail($sformatf("en high from time zero: ready at edge %0d after bias_ok", edge_count));
    end

    // bias_ok 5 ms late: nothing runs before it, ready 176 edges after it
    initial begin : bias_late
        int edge_count;
        #2;
        while (!bias_ok_late) begin
            @(posedge clk or posedge bias_ok_late);
            #1;
            if (run_late !== 1'b0 || ready_late !== 1'b0 || vout_late != 0.0)
                fail("bias_ok late: running before bias_ok");
            if ($time > 6.0e6) begin
                fail("bias_ok late: bias_ok not high 6 ms after en");
                disable bias_late;
            end
        end
        if ($time < 4.9e6) fail($sformatf("bias_ok late: bias_ok at %0t ns", $time));
        edge_count = 0;
        while (!ready_late) begin
            @(posedge clk);
            edge_count++;
            #1;
        end
        if (edge_count != READY_CYCLE)
            fail($sformatf("bias_ok late: ready at edge %0d after bias_ok", edge_count));
    end

endmodule
