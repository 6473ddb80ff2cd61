// -----------------------------------------------------------------------------
// honpile_model_tb.sv  --  input step on the model, output reads
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module honpile_model_tb;

    localparam real PERIOD_NS = 156250.0;

    real  vin;
    real  vout;
    logic clk = 1'b0;
    logic en  = 1'b0;
    logic bias_ok, chop, run, rst_int, ready;

    real high_uv = 500.0;
    real low_uv  = 100.0;
    real step_ms = 31.0;
    real stop_ms = 56.0;
    real en_ms   = 0.05;
    string reads_path = "model_reads.txt";

    honpile_model dut (
        .vin(vin), .clk(clk), .en(en), .vout(vout),
        .bias_ok(bias_ok), .chop(chop), .run(run), .rst_int(rst_int), .ready(ready)
    );

    // clk rises at k * PERIOD_NS, as in the chain decks
    always begin
        clk = 1'b1;
        #(PERIOD_NS / 2.0);
        clk = 1'b0;
        #(PERIOD_NS / 2.0);
    end

    // stimulus; the step takes the middle of the decks' 10 us ramp
    initial begin
        void'($value$plusargs("high_uv=%f", high_uv));
        void'($value$plusargs("low_uv=%f", low_uv));
        void'($value$plusargs("step_ms=%f", step_ms));
        void'($value$plusargs("stop_ms=%f", stop_ms));
        void'($value$plusargs("en_ms=%f", en_ms));
        void'($value$plusargs("reads=%s", reads_path));
        vin = high_uv * 1.0e-6;
        #(en_ms * 1.0e6);
        en = 1'b1;
        #((step_ms - en_ms) * 1.0e6 + 5.0e3);
        vin = low_uv * 1.0e-6;
    end

    // reads 1 us before each rising clk edge, in the column pairs of
    // ngspice's wrdata (instant, output, ready), as the chain decks write them
    initial begin
        int file;
        int count;
        file = $fopen(reads_path, "w");
        if (file == 0) $fatal(1, "cannot write %s", reads_path);
        count = $rtoi(stop_ms * 1.0e6 / PERIOD_NS);
        for (int k = 1; k <= count; k++) begin
            #(k * PERIOD_NS - 1.0e3 - $realtime);
            if (ready === 1'bx || ready === 1'bz) $fatal(1, "ready unknown at %0t", $realtime);
            $fdisplay(file, "%.9e %.9e %.9e %.9e %.9e %0d", $realtime * 1.0e-9, $realtime * 1.0e-9,
                      $realtime * 1.0e-9, vout, $realtime * 1.0e-9, ready);
        end
        $fclose(file);
        $finish;
    end

endmodule
