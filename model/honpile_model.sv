// -----------------------------------------------------------------------------
// honpile_model.sv  --  real-number model of the honpile chain
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module honpile_model #(
    parameter real BIAS_DELAY_US     = 4.65,        // en high to bias_ok high
    parameter real PREAMP_GAIN       = 131.55,      // preamplifier, one chopper state, V/V
    parameter real PREAMP_POLE_HZ    = 20.19e3,     // preamplifier differential pole
    parameter real OTA_GAIN          = 964.3,       // filter and post-amplifier OTA, open loop
    parameter real POST_TAU_US       = 12.2,        // post-amplifier approach in phi2
    parameter real POST_IN1_V        = 0.0013155,   // post-amplifier input at 10 uV
    parameter real POST_OUT1_V       = 0.012961,    // its output at the read instant
    parameter real POST_IN2_V        = 0.013155,    // at 100 uV
    parameter real POST_OUT2_V       = 0.12965,
    parameter real POST_IN3_V        = 0.039465,    // at 300 uV
    parameter real POST_OUT3_V       = 0.38943,
    parameter real POST_IN4_V        = 0.065775,    // at 500 uV
    parameter real POST_OUT4_V       = 0.59452,
    parameter real POST_IN5_V        = 0.078930,    // at 600 uV
    parameter real POST_OUT5_V       = 0.64344,
    parameter real CIN1_F            = 250.01e-15,  // first integrator input
    parameter real CDL1_F            = 125.01e-15,  // half-unit input step branch
    parameter real CFB1_F            = 250.01e-15,  // first integrator feedback
    parameter real CINT1_F           = 6.9000e-12,  // first integrating capacitor
    parameter real CIN2_F            = 499.99e-15,  // second integrator input
    parameter real CDM2_F            = 522.48e-15,  // damping
    parameter real CINT2_F           = 7.2500e-12,  // second integrating capacitor
    parameter real CIN3_F            = 2.0001e-12,  // post-amplifier input
    parameter real CFB3_F            = 250.01e-15,  // post-amplifier feedback
    parameter real NONOVERLAP_NS     = 30.0         // clk edge to the start of the next phase
) (
    input  real  vin,
    input  logic clk,
    input  logic en,
    output real  vout,
    output logic bias_ok,
    output logic chop,
    output logic run,
    output logic rst_int,
    output logic ready
);

    // ------------------------------------------------------------------ parameters
    // The figures start from the parameters and are replaced by those of a
    // file named with +honpile_params=FILE (lines of "NAME value").

    real bias_delay_us, preamp_gain, preamp_pole_hz, ota_gain, post_tau_us;
    localparam int POST_LEVELS = 5;

    real post_in[1:POST_LEVELS], post_out[1:POST_LEVELS];
    real cin1, cdl1, cfb1, cint1, cin2, cdm2, cint2, cin3, cfb3;

    initial begin
        string path;
        bias_delay_us  = BIAS_DELAY_US;
        preamp_gain    = PREAMP_GAIN;
        preamp_pole_hz = PREAMP_POLE_HZ;
        ota_gain       = OTA_GAIN;
        post_tau_us    = POST_TAU_US;
        post_in[1]     = POST_IN1_V;
        post_out[1]    = POST_OUT1_V;
        post_in[2]     = POST_IN2_V;
        post_out[2]    = POST_OUT2_V;
        post_in[3]     = POST_IN3_V;
        post_out[3]    = POST_OUT3_V;
        post_in[4]     = POST_IN4_V;
        post_out[4]    = POST_OUT4_V;
        post_in[5]     = POST_IN5_V;
        post_out[5]    = POST_OUT5_V;
        cin1  = CIN1_F;
        cdl1  = CDL1_F;
        cfb1  = CFB1_F;
        cint1 = CINT1_F;
        cin2  = CIN2_F;
        cdm2  = CDM2_F;
        cint2 = CINT2_F;
        cin3  = CIN3_F;
        cfb3  = CFB3_F;
        if ($value$plusargs("honpile_params=%s", path)) read_parameters(path);
    end

    task automatic read_parameters(input string path);
        int    file, count, lines;
        string name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "honpile_model: cannot open %s", path);
        lines = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, " %s %f \n", name, value);
            if (count == -1) break;
            if (count != 2) $fatal(1, "honpile_model: %s: garbled line after %0d lines", path, lines);
            lines++;
            // Icarus cannot take a string in a case statement
            if      (name == "BIAS_DELAY_US")  bias_delay_us  = value;
            else if (name == "PREAMP_GAIN")    preamp_gain    = value;
            else if (name == "PREAMP_POLE_HZ") preamp_pole_hz = value;
            else if (name == "OTA_GAIN")       ota_gain       = value;
            else if (name == "POST_TAU_US")    post_tau_us    = value;
            else if (name == "POST_IN1_V")     post_in[1]     = value;
            else if (name == "POST_OUT1_V")    post_out[1]    = value;
            else if (name == "POST_IN2_V")     post_in[2]     = value;
            else if (name == "POST_OUT2_V")    post_out[2]    = value;
            else if (name == "POST_IN3_V")     post_in[3]     = value;
            else if (name == "POST_OUT3_V")    post_out[3]    = value;
            else if (name == "POST_IN4_V")     post_in[4]     = value;
            else if (name == "POST_OUT4_V")    post_out[4]    = value;
            else if (name == "POST_IN5_V")     post_in[5]     = value;
            else if (name == "POST_OUT5_V")    post_out[5]    = value;
            else if (name == "CIN1_F")         cin1           = value;
            else if (name == "CDL1_F")         cdl1           = value;
            else if (name == "CFB1_F")         cfb1           = value;
            else if (name == "CINT1_F")        cint1          = value;
            else if (name == "CIN2_F")         cin2           = value;
            else if (name == "CDM2_F")         cdm2           = value;
            else if (name == "CINT2_F")        cint2          = value;
            else if (name == "CIN3_F")         cin3           = value;
            else if (name == "CFB3_F")         cfb3           = value;
            else $fatal(1, "honpile_model: %s: unknown parameter %s", path, name);
        end
        $fclose(file);
        if (lines == 0) $fatal(1, "honpile_model: %s holds no parameter", path);
        $display("honpile_model: %0d parameters from %s", lines, path);
    endtask

    // ------------------------------------------------------------------ bias
    // bias_ok follows en after the start-up delay and falls at once with en.
    // Each rise of en arms its own timer, and a timer whose en pulse has
    // ended since does nothing.

    int en_rises = 0;

    initial bias_ok = 1'b0;

    task automatic arm_bias(input int stamp);
        #(bias_delay_us * 1.0e3);
        if (en === 1'b1 && stamp == en_rises) bias_ok = 1'b1;
    endtask

    always @(en) begin
        if (en === 1'b1) begin
            en_rises++;
            fork
                arm_bias(en_rises);
            join_none
        end else begin
            bias_ok = 1'b0;
        end
    end

    // ------------------------------------------------------------------ sequencer

    sequencer sequencer (
        .clk(clk), .en(en), .bias_ok(bias_ok),
        .chop(chop), .run(run), .rst_int(rst_int), .ready(ready)
    );

    // ------------------------------------------------------------------ modulator and preamplifier
    // The preamplifier output relaxes towards gain * m * vin with its own pole,
    // m = +1 or -1 from chop, and rests at zero while the bias is off.
    // Between events the solution is exact, so the state is advanced to each
    // event time before any input changes or any sample is taken.

    real preamp_out = 0.0;
    real preamp_time = 0.0;
    real preamp_target = 0.0;

    function automatic real chop_sign(input logic state);
        return (state === 1'b1) ? -1.0 : 1.0;
    endfunction

    function automatic void advance_preamp;
        real now, tau;
        now = $realtime * 1.0e-9;
        tau = 1.0 / (2.0 * 3.14159265358979 * preamp_pole_hz);
        if (now > preamp_time)
            preamp_out = preamp_target + (preamp_out - preamp_target) * $exp(-(now - preamp_time) / tau);
        preamp_time = now;
    endfunction

    always @(vin or chop or bias_ok) begin
        advance_preamp();
        preamp_target = (bias_ok === 1'b1) ? preamp_gain * chop_sign(chop) * vin : 0.0;
        if (bias_ok !== 1'b1) preamp_out = 0.0;
    end

    // ------------------------------------------------------------------ demodulator

    function automatic real demodulated;
        advance_preamp();
        return chop_sign(chop) * preamp_out;
    endfunction

    // ------------------------------------------------------------------ biquad
    // Charge balance at each summing node, with the node at -y/A while its
    // OTA integrates and at vocm (zero) while it samples. y1 is valid in phi2,
    // y2 in phi1. The input branch takes CIN1 at the end of phi1 and CDL1
    // (half a unit) at the end of phi2e, which gives the zero (1 + 1/z)/2.

    real sample_phi1 = 0.0;     // input at the end of phi1, on CIN1
    real sample_phi2e = 0.0;    // input at the end of phi2e, on CDL1
    real held_phi2e = 0.0;      // CDL1's sample of the period before
    real y1 = 0.0;              // first integrator output
    real y2 = 0.0;              // second integrator output
    real y3 = 0.0;              // post-amplifier output
    logic phi1_active = 1'b0;
    logic phi2_active = 1'b0;

    task automatic integrate_first;
        real charge;
        if (rst_int === 1'b1) begin
            y1 = 0.0;
        end else begin
            charge = cint1 * y1 * (1.0 + 1.0 / ota_gain)
                   + cin1 * sample_phi1 - cdl1 * (sample_phi2e - held_phi2e) - cfb1 * y2;
            y1 = charge / (cint1 * (1.0 + 1.0 / ota_gain) + (cin1 + cdl1 + cfb1) / ota_gain);
        end
        held_phi2e = sample_phi2e;
    endtask

    task automatic integrate_second;
        real charge;
        if (rst_int === 1'b1) begin
            y2 = 0.0;
        end else begin
            charge = cint2 * y2 * (1.0 + 1.0 / ota_gain) + cin2 * y1;
            y2 = charge / (cint2 * (1.0 + 1.0 / ota_gain) + cdm2 + (cin2 + cdm2) / ota_gain);
        end
    endtask

    // ------------------------------------------------------------------ post-amplifier
    // Samples y2 in phi1 and amplifies in phi2 by its capacitor ratio, less
    // its OTA's finite gain. It does not settle fully in phi2, and near half a
    // volt it slews and reaches its swing limit, so its output at the read
    // instant is taken from its block run at five input levels: the ratio of
    // that output to the ideal one is interpolated over the ideal output, and
    // held beyond the last level. In phi2 vout rises to the read value with
    // the block's time constant. In phi1 the OTA samples its own offset at
    // unity gain, so the output is at vocm, as it is while cleared.

    function automatic real ideal_post(input real sample);
        return cin3 * sample / (cfb3 + (cin3 + cfb3) / ota_gain);
    endfunction

    function automatic real read_efficiency(input real ideal);
        real level, low, high;
        level = (ideal < 0.0) ? -ideal : ideal;
        for (int k = 1; k <= POST_LEVELS; k++) begin
            high = ideal_post(post_in[k]);
            if (level <= high) begin
                if (k == 1) return post_out[1] / high;
                low = ideal_post(post_in[k - 1]);
                return post_out[k - 1] / low + (post_out[k] / high - post_out[k - 1] / low)
                       * (level - low) / (high - low);
            end
        end
        return post_out[POST_LEVELS] / ideal_post(post_in[POST_LEVELS]);
    endfunction

    initial vout = 0.0;

    localparam real OUTPUT_STEP_NS = 250.0;
    localparam real READ_BEFORE_NS = 1000.0;

    real half_period_ns = 78125.0;
    real clk_rise_time = 0.0;

    task automatic settle_output;
        real elapsed, read_ns, shape;
        elapsed = 0.0;
        read_ns = half_period_ns - NONOVERLAP_NS - READ_BEFORE_NS;
        while (phi2_active && clk === 1'b0 && run === 1'b1) begin
            shape = (1.0 - $exp(-elapsed / (post_tau_us * 1.0e3)))
                  / (1.0 - $exp(-read_ns / (post_tau_us * 1.0e3)));
            vout = y3 * ((shape < 1.0) ? shape : 1.0);
            #(OUTPUT_STEP_NS);
            elapsed += OUTPUT_STEP_NS;
        end
    endtask

    // ------------------------------------------------------------------ phases
    // phi1 is clk high and phi2 clk low, both while run is high. Each phase
    // starts one non-overlap after its clk edge, when the sequencer's outputs
    // of that edge have settled; it ends at the edge.

    always @(posedge clk) begin
        clk_rise_time = $realtime;
        if (phi2_active) begin
            sample_phi2e = demodulated();
            integrate_first();
            phi2_active = 1'b0;
        end
        #(NONOVERLAP_NS);
        if (run === 1'b1 && clk === 1'b1) begin
            integrate_second();
            vout = 0.0;
            phi1_active = 1'b1;
        end
    end

    always @(negedge clk) begin
        half_period_ns = $realtime - clk_rise_time;
        if (phi1_active) begin
            sample_phi1 = demodulated();
            phi1_active = 1'b0;
            #(NONOVERLAP_NS);
            if (run === 1'b1 && clk === 1'b0) begin
                y3 = ideal_post(y2);
                y3 = y3 * read_efficiency(y3);
                phi2_active = 1'b1;
                settle_output();
            end
        end
    end

    // cleared: phases stopped, integrators shorted, output on vocm
    always @(run or rst_int) begin
        if (run !== 1'b1) begin
            phi1_active = 1'b0;
            phi2_active = 1'b0;
            vout = 0.0;
        end
        if (rst_int === 1'b1) begin
            y1 = 0.0;
            y2 = 0.0;
        end
    end

endmodule
