// -----------------------------------------------------------------------------
// dcm_plant.sv  --  charge-balance plant of the regulator
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dcm_plant #(
    parameter real C_OUT        = 4000.0,   // pF
    parameter real TAU          = 2.0,      // ns, settling of one half
    parameter real HALF_PERIOD  = 10.0,     // ns
    parameter real STEP         = 0.01,     // ns
    parameter real VOUT_START   = 0.7,      // V
    parameter real VREF_TARGET  = 0.700,    // V
    parameter real VREF_LOWER   = 0.675,    // V
    parameter real VREF_UPPER   = 0.725,    // V
    parameter real TRIM_LSB     = 0.00125,  // V
    parameter real TRIM_SETTLE  = 0.5,      // ns
    parameter real DECIDE_DELAY = 1.5       // ns after the falling edge
) (
    input  logic        clk,
    input  logic [3:0]  phase_clk,
    input  logic [15:0] word,
    input  logic [4:0]  trim_target,
    input  logic [4:0]  trim_lower,
    input  logic [4:0]  trim_upper,
    input  logic        cal,
    input  real         vin,                // V
    input  real         unit_charge,        // pC a unit and a half, at 0.7 V
    input  real         load,               // mA
    input  real         offset_target,      // V, input-referred
    input  real         offset_lower,
    input  real         offset_upper,
    output logic        above_target,
    output logic        above_lower,
    output logic        above_upper,
    output real         vout,
    output logic [15:0] applied             // cell enables latched by each phase
);

    localparam real HALF_SHARE   = 1.0 - $exp(-HALF_PERIOD / TAU);
    localparam real VOUT_NOMINAL = 0.7;     // V, where unit_charge is given

    // -------------------------------------------------------------------------
    // Phases
    // -------------------------------------------------------------------------
    logic [3:0] series_code [4];
    real        half_charge [4];
    real        half_start  [4];

    initial begin
        vout    = VOUT_START;
        applied = '0;
        for (int p = 0; p < 4; p++) begin
            series_code[p] = '0;
            half_charge[p] = 0.0;
            half_start[p]  = -HALF_PERIOD;
        end
    end

    // Every half moves the charge of the cells latched at the last rising
    // edge, spread as a settling exponential normalised to the half.
    for (genvar p = 0; p < 4; p++) begin : phase
        always @(phase_clk[p] or word[4*p +: 4])
            if (!phase_clk[p])
                applied[4*p +: 4] = word[4*p +: 4];

        always @(phase_clk[p]) begin
            if (phase_clk[p])
                series_code[p] = applied[4*p +: 4];
            half_start[p]  = $realtime;
            half_charge[p] = unit_charge / (vin - 2.0 * VOUT_NOMINAL) * (vin - 2.0 * vout) * series_code[p];
        end
    end

    // -------------------------------------------------------------------------
    // Output node
    // -------------------------------------------------------------------------
    real current;
    real age;

    always begin
        #(STEP);
        current = -load;
        for (int p = 0; p < 4; p++) begin
            age = $realtime - half_start[p];
            if (age < HALF_PERIOD)
                current += half_charge[p] / TAU * $exp(-age / TAU) / HALF_SHARE;
        end
        vout = vout + current * STEP / C_OUT;
    end

    // -------------------------------------------------------------------------
    // Comparators
    // -------------------------------------------------------------------------
    logic [4:0] trim_target_seen;
    logic [4:0] trim_lower_seen;
    logic [4:0] trim_upper_seen;

    always @(trim_target) trim_target_seen <= #(TRIM_SETTLE) trim_target;
    always @(trim_lower)  trim_lower_seen  <= #(TRIM_SETTLE) trim_lower;
    always @(trim_upper)  trim_upper_seen  <= #(TRIM_SETTLE) trim_upper;

    // During calibration each input is shorted to its own reference. A trim
    // code of 15.5 would null the comparator.
    function automatic logic decide(input real reference, input real offset,
                                    input logic [4:0] trim);
        real signal;
        signal = cal ? reference : vout;
        return (signal - reference + offset + (real'(trim) - 15.5) * TRIM_LSB) > 0.0;
    endfunction

    initial begin
        above_target = 1'b0;
        above_lower  = 1'b1;
        above_upper  = 1'b0;
    end

    always @(negedge clk) begin
        above_target <= #(DECIDE_DELAY) decide(VREF_TARGET, offset_target, trim_target_seen);
        above_lower  <= #(DECIDE_DELAY) decide(VREF_LOWER,  offset_lower,  trim_lower_seen);
        above_upper  <= #(DECIDE_DELAY) decide(VREF_UPPER,  offset_upper,  trim_upper_seen);
    end

endmodule
