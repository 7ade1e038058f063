// -----------------------------------------------------------------------------
// park_test.sv  --  phase parking when EN falls mid-operation
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module park_test;

    // -------------------------------------------------------------------------
    // Timing
    // -------------------------------------------------------------------------
    localparam int  DROPS         = 8;
    localparam int  FORCE_CYCLES  = 4;      // EN fall to word forced to 0, at most
    localparam int  RESET_CYCLES  = 12;     // EN fall to reset, at most
    localparam real SETUP         = 0.5;    // ns, word before a phase rises
    localparam real HOLD          = 0.5;    // ns, word after a phase rises
    localparam real PERIOD        = 20.0;   // ns, phase clock
    localparam real STAGGER       = 5.0;    // ns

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
    real         vin         = 1.8;
    real         unit_charge = 3.6;
    real         load        = 5.0;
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
    // Checks
    // -------------------------------------------------------------------------
    int  failures = 0;
    bit  running  = 1'b0;

    function automatic bit near(input real value, input real expected);
        return value - expected < 0.05 && expected - value < 0.05;
    endfunction

    task automatic check(input string what, input bit condition);
        if (!condition) begin
            failures++;
            $display("park: FAIL %s at %0t", what, $time);
        end
    endtask

    // per-phase word timing and clock shape, for the whole run
    real last_rise   [4];
    real last_change [4];

    for (genvar p = 0; p < 4; p++) begin : phase
        always @(word[4*p +: 4]) begin
            last_change[p] = $realtime;
            if (running)
                check($sformatf("phase %0d word changes %0.2f ns after its rise", p,
                                $realtime - last_rise[p]),
                      $realtime - last_rise[p] >= HOLD);
        end

        always @(posedge phase_clk[p]) begin
            if (running) begin
                check($sformatf("phase %0d word changes %0.2f ns before its rise", p,
                                $realtime - last_change[p]),
                      $realtime - last_change[p] >= SETUP);
                if (last_rise[p] > 0.0)
                    check($sformatf("phase %0d period", p),
                          near($realtime - last_rise[p], PERIOD));
                if (last_rise[(p + 3) % 4] > 0.0)
                    check($sformatf("phase %0d stagger", p),
                          near($realtime - last_rise[(p + 3) % 4], STAGGER));
            end
            last_rise[p] = $realtime;
        end

        // a series state is never cut short while it carries charge
        always @(negedge phase_clk[p])
            if (applied[4*p +: 4] != '0)
                check($sformatf("phase %0d high for %0.2f ns with cells enabled", p,
                                $realtime - last_rise[p]),
                      near($realtime - last_rise[p], PERIOD / 2.0));

        always @(applied[4*p +: 4])
            if ($time > 0)
                check($sformatf("phase %0d latched word changes while its clock is high", p),
                      phase_clk[p] !== 1'b1);
    end

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        real drop;
        bit  parked [4];
        bit  forced;
        int  cycles;

        repeat (10) @(posedge clk);

        for (int n = 0; n < DROPS; n++) begin
            #1.2 en = 1'b1;
            cycles = 0;
            while (!ready && cycles < 30) begin
                @(posedge clk);
                cycles++;
            end
            check("ready after enable", ready);

            // EN falls at a different phase and point of the cycle each time
            repeat (60 + 3 * n) @(posedge clk);
            running = 1'b1;
            #(0.35 + 0.6 * n);
            drop = $realtime;
            en   = 1'b0;
            #0.01;
            check("clamps off as EN falls", !clamp_source_en && !clamp_sink_en);
            #0.5;
            check("ready and cal cleared within 0.5 ns of EN falling", !ready && !cal);

            for (int p = 0; p < 4; p++)
                parked[p] = 1'b0;
            forced = 1'b0;
            cycles = 0;
            while (cycles < RESET_CYCLES) begin
                @(posedge clk);
                #0.5;
                cycles++;
                if (cycles == FORCE_CYCLES)
                    forced = (word == '0);
                if (cycles > FORCE_CYCLES)
                    check("word held at 0 while parking", word == '0);
                for (int p = 0; p < 4; p++)
                    if (phase_clk[p] && $realtime - last_rise[p] < 1.0)
                        parked[p] = (applied[4*p +: 4] == '0);
            end
            running = 1'b0;

            check("word forced to 0", forced);
            check("reset after parking", phase_clk == '0);
            for (int p = 0; p < 4; p++)
                check($sformatf("phase %0d parked at its turn", p), parked[p]);

            repeat (3) @(posedge clk);
            check("reset state",
                  phase_clk == '0 && word == '0 && applied == '0 && !cal
                  && trim_target == 5'd16 && trim_lower == 5'd16 && trim_upper == 5'd16);
`ifndef GATE_LEVEL
            check("codes cleared",
                  controller.phase[0].code == '0 && controller.phase[1].code == '0
                  && controller.phase[2].code == '0 && controller.phase[3].code == '0);
`endif
            $display("park drop %0d at %0.2f ns: reset after %0d cycles", n, drop, cycles);
        end

        // An EN dip shorter than the reset history parks without a reset, and
        // ready returns without a new calibration.
        #1.2 en = 1'b1;
        wait (ready);
        repeat (60) @(posedge clk);
        #0.7 en = 1'b0;
        #7.0 en = 1'b1;
        fork
            begin
                repeat (8) @(posedge clk);
                check("ready returns after a short EN dip", ready);
            end
            begin
                @(posedge cal);
                check("no new calibration after a short EN dip", 1'b0);
            end
        join_any
        disable fork;
        repeat (20) @(posedge clk);
        check("modulation resumes after a short EN dip", ready && word != '0);

        $display("park_failures = %0d", failures);
        $finish;
    end

endmodule
