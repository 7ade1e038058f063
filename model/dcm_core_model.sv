// -----------------------------------------------------------------------------
// dcm_core_model.sv  --  real-number model of the four phases and VOUT
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dcm_core_model #(
    parameter real STEP = 0.01              // ns
) (
    input  logic        start,
    input  logic [3:0]  phase_clk,
    input  logic [15:0] word,
    input  real         vin,                // V
    input  real         unit_cap,           // pF, one unit
    input  real         series_res,         // ohm, one unit (S1 + S2)
    input  real         parallel_res,       // ohm, one unit (S3 + S4)
    input  real         series_on,          // ns after the phase clock rises
    input  real         series_off,         // ns after it falls
    input  real         parallel_on,        // ns after it falls
    input  real         parallel_off,       // ns after it rises
    input  real         latch_close,        // ns after it rises
    input  real         cout,               // pF at 0.7 V
    input  real         cout_slope,         // pF/V
    input  real         vout_start,         // V
    input  real         load,               // mA out of VOUT
    input  real         clamp,              // mA into VOUT
    output real         vout,               // V
    output logic [15:0] enable              // cell enables latched by each phase
);

    localparam real VOUT_NOMINAL = 0.7;     // V, where cout is given

    // -------------------------------------------------------------------------
    // Switch drives and word latch
    // -------------------------------------------------------------------------
    // The series switches take the series drive AND the cell's enable, the
    // parallel switches the parallel drive OR NOT the enable, so a disabled
    // cell rests in the parallel state.
    logic [3:0] series_drive   = '0;
    logic [3:0] parallel_drive = '1;

    initial enable = '0;

    for (genvar p = 0; p < 4; p++) begin : phase
        always @(posedge phase_clk[p]) begin
            series_drive[p]   <= #(series_on)    1'b1;
            parallel_drive[p] <= #(parallel_off) 1'b0;
        end

        always @(negedge phase_clk[p]) begin
            series_drive[p]   <= #(series_off)  1'b0;
            parallel_drive[p] <= #(parallel_on) 1'b1;
        end

        always @(posedge phase_clk[p]) begin
            #(latch_close);
            enable[4*p +: 4] = word[4*p +: 4];
        end
    end

    // -------------------------------------------------------------------------
    // Cells
    // -------------------------------------------------------------------------
    // Cell k is bit k % 4 of phase k / 4, with 2^(k % 4) units. Its resistance
    // falls and its capacitance grows with the units, so the time constant and
    // the voltage gains below hold for every cell.
    real         flying [16];               // V, top minus bottom
    real         series_conductance   [16]; // mS
    real         parallel_conductance [16];
    real         series_gain;               // flying voltage change a step, per V of drive
    real         parallel_gain;
    logic [15:0] series;
    logic [15:0] parallel;

    function automatic real units(input int k);
        return real'(1 << (k % 4));
    endfunction

    // Backward Euler over one step: an on-cell is a conductance (its switch
    // resistance in series with C / STEP) to a Thevenin source at its old
    // state, which keeps the 10 ohm cells of full code stable.
    function automatic real step_conductance(input real resistance, input real capacitance);
        real switch_conductance;
        real cap_conductance;
        switch_conductance = 1.0e3 / resistance;
        cap_conductance    = capacitance / STEP;
        return switch_conductance * cap_conductance / (switch_conductance + cap_conductance);
    endfunction

    // -------------------------------------------------------------------------
    // Output node
    // -------------------------------------------------------------------------
    // Units: V, mA, pF, ns and mS, so pF / ns is mS and mS * V is mA. The cells
    // are written out by macro and the step's variables are static, because
    // a loop or an automatic task in Icarus takes three times as long.
    real node_conductance;
    real node_current;
    real vout_next;

`define CELL_TO_NODE(k) \
        if (series[k]) begin \
            node_conductance += series_conductance[k]; \
            node_current     += series_conductance[k] * (vin - flying[k]); \
        end else if (parallel[k]) begin \
            node_conductance += parallel_conductance[k]; \
            node_current     += parallel_conductance[k] * flying[k]; \
        end

    // series: i = (VIN - VOUT - Vcf) / R, dVcf/dt = i / C
    // parallel: i = (Vcf - VOUT) / R, dVcf/dt = -i / C
`define CELL_FROM_NODE(k) \
        if (series[k]) \
            flying[k] += series_gain * (vin - vout_next - flying[k]); \
        else if (parallel[k]) \
            flying[k] -= parallel_gain * (flying[k] - vout_next);

    task advance;
        series   =  enable & {{4{series_drive[3]}},   {4{series_drive[2]}},
                              {4{series_drive[1]}},   {4{series_drive[0]}}};
        parallel = ~enable | {{4{parallel_drive[3]}}, {4{parallel_drive[2]}},
                              {4{parallel_drive[1]}}, {4{parallel_drive[0]}}};

        node_conductance = (cout + cout_slope * (vout - VOUT_NOMINAL)) / STEP;
        node_current     = node_conductance * vout + clamp - load;
        `CELL_TO_NODE(0)  `CELL_TO_NODE(1)  `CELL_TO_NODE(2)  `CELL_TO_NODE(3)
        `CELL_TO_NODE(4)  `CELL_TO_NODE(5)  `CELL_TO_NODE(6)  `CELL_TO_NODE(7)
        `CELL_TO_NODE(8)  `CELL_TO_NODE(9)  `CELL_TO_NODE(10) `CELL_TO_NODE(11)
        `CELL_TO_NODE(12) `CELL_TO_NODE(13) `CELL_TO_NODE(14) `CELL_TO_NODE(15)

        vout_next = node_current / node_conductance;

        `CELL_FROM_NODE(0)  `CELL_FROM_NODE(1)  `CELL_FROM_NODE(2)  `CELL_FROM_NODE(3)
        `CELL_FROM_NODE(4)  `CELL_FROM_NODE(5)  `CELL_FROM_NODE(6)  `CELL_FROM_NODE(7)
        `CELL_FROM_NODE(8)  `CELL_FROM_NODE(9)  `CELL_FROM_NODE(10) `CELL_FROM_NODE(11)
        `CELL_FROM_NODE(12) `CELL_FROM_NODE(13) `CELL_FROM_NODE(14) `CELL_FROM_NODE(15)

        vout = vout_next;
    endtask

`undef CELL_TO_NODE
`undef CELL_FROM_NODE

    // -------------------------------------------------------------------------
    // Integration
    // -------------------------------------------------------------------------
    // Steps run half a step off the 10 ps grid on which every switching and
    // sampling instant lies, so no event races a step. The value written at
    // t + STEP / 2 is VOUT at t + STEP.
    initial begin
        vout = 0.0;
        wait (start === 1'b1);

        series_gain   = step_conductance(series_res, unit_cap) * STEP / unit_cap;
        parallel_gain = step_conductance(parallel_res, unit_cap) * STEP / unit_cap;

        vout = vout_start;
        for (int k = 0; k < 16; k++) begin
            series_conductance[k]   = step_conductance(series_res / units(k), unit_cap * units(k));
            parallel_conductance[k] = step_conductance(parallel_res / units(k), unit_cap * units(k));
            flying[k]               = vout_start;
        end

        #(STEP / 2.0);
        forever begin
            advance();
            #(STEP);
        end
    end

endmodule
