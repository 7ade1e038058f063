// -----------------------------------------------------------------------------
// calibration_bench.sv  --  trim search over many offset draws
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Calibration shorts every comparator input to its reference, so the output
// node plays no part and only the controller and the three comparators run.
module calibration_bench;

    localparam real PERIOD    = 5.0;        // ns
    localparam real REFERENCE = 0.700;      // V, each comparator sees its own

    // -------------------------------------------------------------------------
    // Options
    // -------------------------------------------------------------------------
    int    draws        = 1000;
    int    seed         = 1;
    real   trim_step_mv = 1.3;
    real   sample_ns    = 0.2;
    real   decide_ns    = 2.0;
    real   target_mean_mv, target_sd_mv;
    real   lower_mean_mv,  lower_sd_mv;
    real   upper_mean_mv,  upper_sd_mv;
    real   mean_mv [3];
    real   sd_mv   [3];
    string out_file     = "calibration.txt";

    initial begin
        void'($value$plusargs("draws=%d", draws));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("trim_step_mv=%f", trim_step_mv));
        void'($value$plusargs("sample_ns=%f", sample_ns));
        void'($value$plusargs("decide_ns=%f", decide_ns));
        void'($value$plusargs("out=%s", out_file));
        if (!$value$plusargs("target_mean_mv=%f", target_mean_mv) || !$value$plusargs("target_sd_mv=%f", target_sd_mv)
            || !$value$plusargs("lower_mean_mv=%f", lower_mean_mv) || !$value$plusargs("lower_sd_mv=%f", lower_sd_mv)
            || !$value$plusargs("upper_mean_mv=%f", upper_mean_mv) || !$value$plusargs("upper_sd_mv=%f", upper_sd_mv))
            $fatal(1, "calibration_bench: the mean and sd of every comparator's offset are required");
        mean_mv[0] = target_mean_mv;
        mean_mv[1] = lower_mean_mv;
        mean_mv[2] = upper_mean_mv;
        sd_mv[0]   = target_sd_mv;
        sd_mv[1]   = lower_sd_mv;
        sd_mv[2]   = upper_sd_mv;
        if (draws < 1 || trim_step_mv <= 0.0)
            $fatal(1, "calibration_bench: draws and trim_step_mv must be positive");
    end

    // -------------------------------------------------------------------------
    // Controller and comparators
    // -------------------------------------------------------------------------
    logic        clk = 1'b0;
    logic        en  = 1'b0;
    logic        above_target, above_lower, above_upper;
    logic [3:0]  phase_clk;
    logic [15:0] word;
    logic [4:0]  trim_target, trim_lower, trim_upper;
    logic        cal, ready, clamp_source_en, clamp_sink_en;
    real         vout = REFERENCE;
    real         reference = REFERENCE;
    real         offset [3];
    real         trim_step;
    real         sample_at;
    real         decide_at;

    always #(PERIOD / 2.0) clk = ~clk;

    dcm_controller controller (.*);

    dcm_comparator_model #(.RESET_DECISION (1'b0)) target_comparator (
        .clk, .cal, .trim (trim_target), .vout, .reference, .offset (offset[0]),
        .trim_step, .sample (sample_at), .decide (decide_at), .decision (above_target)
    );

    dcm_comparator_model #(.RESET_DECISION (1'b1)) lower_comparator (
        .clk, .cal, .trim (trim_lower), .vout, .reference, .offset (offset[1]),
        .trim_step, .sample (sample_at), .decide (decide_at), .decision (above_lower)
    );

    dcm_comparator_model #(.RESET_DECISION (1'b0)) upper_comparator (
        .clk, .cal, .trim (trim_upper), .vout, .reference, .offset (offset[2]),
        .trim_step, .sample (sample_at), .decide (decide_at), .decision (above_upper)
    );

    // -------------------------------------------------------------------------
    // Draws
    // -------------------------------------------------------------------------
    // The offset bench reads a pre-calibration trip point at code 16, which
    // is input minus reference = -offset - step / 2 in this comparator, so
    // each draw is of that trip point.
    int   fd;
    int   state;
    real  trip_mv [3];
    logic [4:0] trims [3];

    initial begin
        #0.1;
        trim_step = trim_step_mv * 1.0e-3;
        sample_at = sample_ns;
        decide_at = decide_ns;
        state     = seed;
        fd = $fopen(out_file, "w");
        if (fd == 0)
            $fatal(1, "calibration_bench: cannot write %s", out_file);
        $fdisplay(fd, "draw trip_target_mv trip_lower_mv trip_upper_mv trim_target trim_lower trim_upper");

        for (int draw = 0; draw < draws; draw++) begin
            for (int c = 0; c < 3; c++) begin
                trip_mv[c] = mean_mv[c] + sd_mv[c] * real'($dist_normal(state, 0, 1000000)) / 1.0e6;
                offset[c]  = (-trip_mv[c] - 0.5 * trim_step_mv) * 1.0e-3;
            end

            en = 1'b0;
            repeat (8) @(posedge clk);
            #1.2 en = 1'b1;
            wait (ready === 1'b1);
            @(posedge clk);
            trims[0] = trim_target;
            trims[1] = trim_lower;
            trims[2] = trim_upper;
            $fdisplay(fd, "%0d %.4f %.4f %.4f %0d %0d %0d", draw, trip_mv[0], trip_mv[1], trip_mv[2],
                      trims[0], trims[1], trims[2]);
        end

        $fclose(fd);
        $display("calibration_done draws = %0d", draws);
        $finish;
    end

endmodule
