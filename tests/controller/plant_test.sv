// -----------------------------------------------------------------------------
// plant_test.sv  --  steady regulation of the controller around the plant
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module plant_test #(
    parameter real WINDOW_START = 1400.0,   // ns
    parameter real WINDOW       = 200.0     // ns
);

    // -------------------------------------------------------------------------
    // Corner and load
    // -------------------------------------------------------------------------
    // +corner=tt|slow|fast +load=MA
    string       corner;
    real         vin;
    real         unit_charge;
    real         load;

    initial begin
        if (!$value$plusargs("corner=%s", corner))
            corner = "tt";
        if (!$value$plusargs("load=%f", load))
            load = 10.0;
        if (corner == "tt") begin
            vin         = 1.80;
            unit_charge = 3.6;
        end else if (corner == "slow") begin
            vin         = 1.71;
            unit_charge = 2.5;
        end else if (corner == "fast") begin
            vin         = 1.89;
            unit_charge = 5.4;
        end else begin
            $display("plant_test: unknown corner %s", corner);
            $fatal(1);
        end
    end

    localparam real TARGET      = 0.700;
    localparam real BIN         = 1.0e-5;     // V
    localparam real BIN_FLOOR   = 0.5;        // V
    localparam int  BINS        = 40000;

    // -------------------------------------------------------------------------
    // Controller and plant
    // -------------------------------------------------------------------------
    logic        clk = 1'b0;
    logic        en  = 1'b0;
    logic        above_target, above_lower, above_upper;
    logic [3:0]  phase_clk;
    logic [15:0] word, applied;
    logic [4:0]  trim_target, trim_lower, trim_upper;
    logic        cal, ready, clamp_source_en, clamp_sink_en;
    real         vout;
    real         offset_none = 0.0;

    always #2.5 clk = ~clk;

    dcm_controller controller (.*);

    dcm_plant plant (
        .clk, .phase_clk, .word, .trim_target, .trim_lower, .trim_upper, .cal,
        .vin, .unit_charge, .load,
        .offset_target (offset_none),
        .offset_lower  (offset_none),
        .offset_upper  (offset_none),
        .above_target, .above_lower, .above_upper, .vout, .applied
    );

    // -------------------------------------------------------------------------
    // Window statistics
    // -------------------------------------------------------------------------
    int  histogram [BINS];
    int  samples   = 0;
    int  overrides = 0;
    int  failures  = 0;

    initial
        for (int i = 0; i < BINS; i++)
            histogram[i] = 0;

    // same 10 ps grid as the plant, sampled half a step off its updates
    initial begin
        #(WINDOW_START + 0.005);
        repeat (int'(WINDOW / 0.01)) begin
            histogram[int'((vout - BIN_FLOOR) / BIN)]++;
            samples++;
            #0.01;
        end
    end

    // a threshold decision present at a rising edge, blanked or not
    always @(posedge clk)
        if ($realtime >= WINDOW_START && $realtime < WINDOW_START + WINDOW)
            if (ready && (!above_lower || above_upper))
                overrides++;

    function automatic int spread(input logic [15:0] codes);
        int low  = 15;
        int high = 0;
        for (int p = 0; p < 4; p++) begin
            low  = (codes[4*p +: 4] < low)  ? codes[4*p +: 4] : low;
            high = (codes[4*p +: 4] > high) ? codes[4*p +: 4] : high;
        end
        return high - low;
    endfunction

    // Spread of the codes from the first modulating cycle on, printed only:
    // the codes of this loop drift apart (doc/failures.rst, 4.7).
    int code_spread_max = 0;

`ifndef GATE_LEVEL
    wire [15:0] codes = {controller.phase[3].code, controller.phase[2].code,
                         controller.phase[1].code, controller.phase[0].code};

    always @(negedge clk)
        if (controller.modulating) begin
            #0.5;
            if (spread(codes) > code_spread_max)
                code_spread_max = spread(codes);
        end
`endif

    function automatic real percentile(input real fraction);
        int cumulative = 0;
        for (int i = 0; i < BINS; i++) begin
            cumulative += histogram[i];
            if (cumulative >= fraction * samples)
                return BIN_FLOOR + (i + 0.5) * BIN;
        end
        return BIN_FLOOR + BINS * BIN;
    endfunction

    // -------------------------------------------------------------------------
    // Activity dump
    // -------------------------------------------------------------------------
    // +vcd=FILE writes the controller's switching for the power estimate.
    string vcd_file;

    initial
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, controller);
        end

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        real low, high, median;

        repeat (10) @(posedge clk);
        #1.2 en = 1'b1;

        #(WINDOW_START + WINDOW + 1.0 - $realtime);

        low    = percentile(0.01);
        high   = percentile(0.99);
        median = percentile(0.50);

        if (!ready)
            failures++;
        if (overrides != 0)
            failures++;

        $display("plant %-4s %4.1f mA  ripple_mv = %6.2f  median_error_mv = %6.2f  overrides = %0d  code_spread = %0d",
                 corner, load, (high - low) * 1.0e3, (median - TARGET) * 1.0e3, overrides, code_spread_max);
        $display("plant_failures = %0d", failures);
        $finish;
    end

endmodule
