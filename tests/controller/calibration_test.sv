// -----------------------------------------------------------------------------
// calibration_test.sv  --  trim search against comparators with offsets
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module calibration_test;

    // -------------------------------------------------------------------------
    // Offset cases
    // -------------------------------------------------------------------------
    // Input-referred offsets in mV (target, lower, upper). The last two rows
    // lie beyond the trim range and must saturate.
    localparam int  CASES    = 6;
    localparam real TRIM_LSB = 0.00125;

    real offsets [CASES][3];

    task automatic offset_case(input int n, input real target, input real lower,
                               input real upper);
        offsets[n][0] = target;
        offsets[n][1] = lower;
        offsets[n][2] = upper;
    endtask

    initial begin
        offset_case(0,   0.0,   0.0,   0.0);
        offset_case(1,   3.1,  -2.2,   7.4);
        offset_case(2,  -6.0,  11.0, -17.0);
        offset_case(3,   0.7,  -0.7,  18.6);
        offset_case(4,  25.0,  -1.3,   4.4);
        offset_case(5,  -9.9, -25.0,   1.9);
    end

    // -------------------------------------------------------------------------
    // Controller and comparators
    // -------------------------------------------------------------------------
    logic        clk = 1'b0;
    logic        en  = 1'b0;
    logic        above_target, above_lower, above_upper;
    logic [3:0]  phase_clk;
    logic [15:0] word, applied;
    logic [4:0]  trim_target, trim_lower, trim_upper;
    logic        cal, ready, clamp_source_en, clamp_sink_en;
    real         vout;
    real         vin         = 1.8;
    real         unit_charge = 3.6;
    real         load        = 0.0;
    real         offset_target, offset_lower, offset_upper;

    always #2.5 clk = ~clk;

    dcm_controller controller (.*);

    // The trims reach the comparators 3 ns late, so a search that read the
    // first decision after a trial bit would settle on wrong codes.
    dcm_plant #(
        .TRIM_LSB    (TRIM_LSB),
        .TRIM_SETTLE (3.0)
    ) plant (
        .clk, .phase_clk, .word, .trim_target, .trim_lower, .trim_upper, .cal,
        .vin, .unit_charge, .load, .offset_target, .offset_lower, .offset_upper,
        .above_target, .above_lower, .above_upper, .vout, .applied
    );

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    int failures = 0;

    function automatic int expected_trim(input real offset_mv);
        real flip;
        flip = 15.5 - offset_mv * 1.0e-3 / TRIM_LSB;
        if (flip < 0.0)
            return 0;
        if (flip >= 31.0)
            return 31;
        return int'($floor(flip));
    endfunction

    task automatic check(input string what, input bit condition);
        if (!condition) begin
            failures++;
            $display("calibration: FAIL %s at %0t", what, $time);
        end
    endtask

    // Trims move only on falling edges, and the decision taken at that edge
    // is never read.
    always @(trim_target or trim_lower or trim_upper)
        if ($time > 0 && en)
            check("trim change away from a falling edge", clk === 1'b0);

    // nothing drives the power stage while the inputs are shorted
    always @(posedge clk)
        if (cal)
            check("word or clamp active during calibration",
                  word == '0 && !clamp_source_en && !clamp_sink_en);

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        int cal_cycles;
        int gap_cycles;

        for (int n = 0; n < CASES; n++) begin
            offset_target = offsets[n][0] * 1.0e-3;
            offset_lower  = offsets[n][1] * 1.0e-3;
            offset_upper  = offsets[n][2] * 1.0e-3;

            en = 1'b0;
            repeat (12) @(posedge clk);
            check("trims at the middle in reset",
                  trim_target == 5'd16 && trim_lower == 5'd16 && trim_upper == 5'd16);
            #1.3 en = 1'b1;

            @(posedge cal);
            cal_cycles = 0;
            while (cal) begin
                @(posedge clk);
                #1.0 cal_cycles++;
            end
            gap_cycles = 0;
            while (!ready && gap_cycles < 10) begin
                @(posedge clk);
                #1.0 gap_cycles++;
            end
            check("calibration lasts 11 cycles", cal_cycles == 11);
            check("ready one cycle after calibration", gap_cycles == 1);

            check("target trim", trim_target == expected_trim(offsets[n][0]));
            check("lower trim",  trim_lower  == expected_trim(offsets[n][1]));
            check("upper trim",  trim_upper  == expected_trim(offsets[n][2]));
            $display("calibration case %0d: trims %2d %2d %2d, expected %2d %2d %2d",
                     n, trim_target, trim_lower, trim_upper,
                     expected_trim(offsets[n][0]), expected_trim(offsets[n][1]),
                     expected_trim(offsets[n][2]));

            repeat (20) @(posedge clk);
            check("trims hold after calibration",
                  trim_target == expected_trim(offsets[n][0])
                  && trim_lower == expected_trim(offsets[n][1])
                  && trim_upper == expected_trim(offsets[n][2]));
        end

        $display("calibration_failures = %0d", failures);
        $finish;
    end

endmodule
