// -----------------------------------------------------------------------------
// dcm_controller_cosim.sv  --  d_cosim wrapper of the controller
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// ngspice's Icarus shim keeps each port in one 32-bit word and hangs on a
// wider one, so the 39 output bits leave as two ports. d_cosim numbers the
// bits across ports in declaration order, so the node list is exactly that
// of dout[38:0] = {dout_high, dout_low}.
module dcm_controller_cosim (
    input  wire [4:0]  din,
    output wire [19:0] dout_high,
    output wire [18:0] dout_low
);

    wire [4:0]  din_known;
    wire [3:0]  phase_clk;
    wire [15:0] word;
    wire [4:0]  trim_target;
    wire [4:0]  trim_lower;
    wire [4:0]  trim_upper;
    wire        cal;
    wire        ready;
    wire        clamp_source_en;
    wire        clamp_sink_en;

    // An adc_bridge input between in_low and in_high arrives as X, and a
    // 0-X-1 clock would count two rising edges, so X and Z are read as 0.
    for (genvar i = 0; i < 5; i++) begin : input_bit
        assign din_known[i] = (din[i] === 1'b1);
    end

    dcm_controller controller (
        .clk             (din_known[4]),
        .en              (din_known[3]),
        .above_target    (din_known[2]),
        .above_lower     (din_known[1]),
        .above_upper     (din_known[0]),
        .phase_clk       (phase_clk),
        .word            (word),
        .trim_target     (trim_target),
        .trim_lower      (trim_lower),
        .trim_upper      (trim_upper),
        .cal             (cal),
        .ready           (ready),
        .clamp_source_en (clamp_source_en),
        .clamp_sink_en   (clamp_sink_en)
    );

`ifdef DCM_ROUTED
    // The routed netlist drives the outputs, and the RTL runs beside it for the
    // dump. A difference that outlasts the netlist's unit delays is logged at
    // the next input change, since an event that Icarus schedules ahead of
    // ngspice's time stops the co-simulation.
    wire [38:0] rtl_out = {phase_clk, word, trim_target, trim_lower, trim_upper,
                           cal, ready, clamp_source_en, clamp_sink_en};
    wire [38:0] routed_out;
    integer     mismatch_log;
    realtime    differ_since = -1.0;
    logic       known = 1'b0;
    logic       reported = 1'b0;

    dcm_controller_routed routed (
        .clk             (din_known[4]),
        .en              (din_known[3]),
        .above_target    (din_known[2]),
        .above_lower     (din_known[1]),
        .above_upper     (din_known[0]),
        .phase_clk       (routed_out[38:35]),
        .word            (routed_out[34:19]),
        .trim_target     (routed_out[18:14]),
        .trim_lower      (routed_out[13:9]),
        .trim_upper      (routed_out[8:4]),
        .cal             (routed_out[3]),
        .ready           (routed_out[2]),
        .clamp_source_en (routed_out[1]),
        .clamp_sink_en   (routed_out[0])
    );

    assign dout_high = routed_out[38:19];
    assign dout_low  = routed_out[18:0];

    initial mismatch_log = $fopen("routed_mismatch.log", "w");

    always @(rtl_out or routed_out) begin
        if (!known && (^routed_out) !== 1'bx)
            known = 1'b1;
        if (rtl_out === routed_out)
            differ_since = -1.0;
        else if (known && differ_since < 0.0) begin
            differ_since = $realtime;
            reported     = 1'b0;
        end
    end

    always @(din)
        if (differ_since >= 0.0 && !reported && $realtime - differ_since > 0.01) begin
            $fdisplay(mismatch_log, "%0.3f ns: rtl %h routed %h", differ_since, rtl_out, routed_out);
            $fflush(mismatch_log);
            reported = 1'b1;
        end
`else
    assign dout_high = {phase_clk, word};
    assign dout_low  = {trim_target, trim_lower, trim_upper,
                        cal, ready, clamp_source_en, clamp_sink_en};
`endif

    // activity for the power estimate, written to the simulator's folder
    initial begin
        $dumpfile("controller.vcd");
        $dumpvars(0, controller);
    end

endmodule
