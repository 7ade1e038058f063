// -----------------------------------------------------------------------------
// model_bench.sv  --  controller around the real-number core model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_bench;

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam real        STEP             = 0.01;     // ns, integration and record
    localparam real        PERIOD           = 5.0;      // ns, master clock
    localparam real        HALF             = 10.0;     // ns, phase clock half period
    localparam real        HELD_START       = 50.0;     // ns
    localparam real        REFERENCE_TARGET = 0.700;    // V
    localparam real        REFERENCE_LOWER  = 0.675;    // V
    localparam real        REFERENCE_UPPER  = 0.725;    // V
    localparam int         PWL_POINTS       = 4096;

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------
    localparam int NUMBERS = 17;

    string                names  [NUMBERS];
    real                  values [NUMBERS];
    logic [NUMBERS-1:0]   found  = '0;
    string                corner = "";

    initial begin
        names[0]  = "vin_v";
        names[1]  = "unit_cap_pf";
        names[2]  = "series_res_ohm";
        names[3]  = "parallel_res_ohm";
        names[4]  = "series_on_ns";
        names[5]  = "series_off_ns";
        names[6]  = "parallel_on_ns";
        names[7]  = "parallel_off_ns";
        names[8]  = "latch_close_ns";
        names[9]  = "cout_pf";
        names[10] = "cout_slope_pf_per_v";
        names[11] = "sample_ns";
        names[12] = "decide_ns";
        names[13] = "trim_step_mv";
        names[14] = "clamp_source_ma";
        names[15] = "clamp_sink_ma";
        names[16] = "clamp_delay_ns";
    end

    function automatic int name_index(input string name);
        for (int i = 0; i < NUMBERS; i++)
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return values[name_index(name)];
    endfunction

    // Comment text and the equals sign are blanked in place, because Icarus
    // builds no substrings cheaply, then the line must hold two words.
    task automatic read_parameters(input string path);
        int    fd;
        int    number;
        int    equals;
        int    count;
        int    index;
        bit    comment;
        string line;
        string name;
        string text;
        string rest;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model_bench: cannot open the parameter file %s", path);

        number = 0;
        while ($fgets(line, fd) != 0) begin
            number++;
            equals  = 0;
            comment = 0;
            for (int i = 0; i < line.len(); i++) begin
                if (line[i] == "#")
                    comment = 1;
                if (!comment && line[i] == "=")
                    equals++;
                if (comment || line[i] == "=")
                    line[i] = " ";
            end

            count = $sscanf(line, "%s %s %s", name, text, rest);
            if (count <= 0 && equals == 0)
                continue;
            if (count != 2 || equals != 1)
                $fatal(1, "model_bench: %s line %0d is not 'name = value'", path, number);

            if (name == "corner") begin
                if (corner != "")
                    $fatal(1, "model_bench: %s line %0d repeats corner", path, number);
                if (text != "tt" && text != "slow" && text != "fast")
                    $fatal(1, "model_bench: %s line %0d: corner %s is not tt, slow or fast", path, number, text);
                corner = text;
                continue;
            end

            index = name_index(name);
            if (index < 0)
                $fatal(1, "model_bench: %s line %0d: unknown parameter %s", path, number, name);
            if (found[index])
                $fatal(1, "model_bench: %s line %0d repeats %s", path, number, name);
            if ($sscanf(text, "%f%s", value, rest) != 1)
                $fatal(1, "model_bench: %s line %0d: %s is not a number", path, number, text);
            values[index] = value;
            found[index]  = 1'b1;
        end
        $fclose(fd);

        if (corner == "")
            $fatal(1, "model_bench: %s has no corner", path);
        for (int i = 0; i < NUMBERS; i++)
            if (!found[i])
                $fatal(1, "model_bench: %s has no %s", path, names[i]);
    endtask

    // -------------------------------------------------------------------------
    // Load file
    // -------------------------------------------------------------------------
    real pwl_time    [PWL_POINTS];          // ns
    real pwl_current [PWL_POINTS];          // mA
    int  pwl_count = 0;

    task automatic read_load(input string path);
        int    fd;
        int    number;
        int    count;
        bit    comment;
        string line;
        string rest;
        real   time_ns;
        real   current;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model_bench: cannot open the load file %s", path);

        number = 0;
        while ($fgets(line, fd) != 0) begin
            number++;
            comment = 0;
            for (int i = 0; i < line.len(); i++) begin
                if (line[i] == "#")
                    comment = 1;
                if (comment)
                    line[i] = " ";
            end

            count = $sscanf(line, "%f %f %s", time_ns, current, rest);
            if (count <= 0 && $sscanf(line, "%s", rest) <= 0)
                continue;
            if (count != 2)
                $fatal(1, "model_bench: %s line %0d is not 'time_ns current_ma'", path, number);
            if (pwl_count == PWL_POINTS)
                $fatal(1, "model_bench: %s holds more than %0d points", path, PWL_POINTS);
            if (pwl_count > 0 && time_ns < pwl_time[pwl_count - 1])
                $fatal(1, "model_bench: %s line %0d: time runs backwards", path, number);
            pwl_time[pwl_count]    = time_ns;
            pwl_current[pwl_count] = current;
            pwl_count++;
        end
        $fclose(fd);

        if (pwl_count == 0)
            $fatal(1, "model_bench: %s holds no points", path);
    endtask

    // The segments are walked forwards only, since the bench asks in time order.
    int pwl_segment = 0;

    function automatic real pwl_at(input real time_ns);
        while (pwl_segment < pwl_count - 1 && pwl_time[pwl_segment + 1] <= time_ns)
            pwl_segment++;
        if (time_ns <= pwl_time[0])
            return pwl_current[0];
        if (pwl_segment == pwl_count - 1)
            return pwl_current[pwl_count - 1];
        return pwl_current[pwl_segment]
             + (pwl_current[pwl_segment + 1] - pwl_current[pwl_segment])
             * (time_ns - pwl_time[pwl_segment]) / (pwl_time[pwl_segment + 1] - pwl_time[pwl_segment]);
    endfunction

    // -------------------------------------------------------------------------
    // Run options
    // -------------------------------------------------------------------------
    string      mode        = "closed";
    string      params_file = "";
    string      load_file   = "";
    string      out_file    = "";
    string      events_file = "";
    string      codes_text  = "";
    int         held_code   = -1;
    int         below_cycles = 0;
    real        load_constant = 10.0;       // mA
    real        vout_start    = 0.7;        // V
    real        delay_shift   = 0.0;        // ns
    real        unit_scale    = 1.0;
    real        tstop         = 1200.0;     // ns
    real        record_from   = 0.0;        // ns
    real        offset_target_mv = 0.0;
    real        offset_lower_mv  = 0.0;
    real        offset_upper_mv  = 0.0;

    logic       configured  = 1'b0;
    logic       held_mode   = 1'b0;
    logic       forced_mode = 1'b0;
    logic       random_mode = 1'b0;
    int         seed        = 1;
    logic [15:0] held_word  = '0;

    // core and comparator inputs, in V, pF, ohm, ns and mA
    real        vin;
    real        unit_cap;
    real        series_res;
    real        parallel_res;
    real        series_on_at;
    real        series_off_at;
    real        parallel_on_at;
    real        parallel_off_at;
    real        latch_close_at;
    real        cout;
    real        cout_slope;
    real        sample_at;
    real        decide_at;
    real        trim_step;
    real        clamp_source;
    real        clamp_sink;
    real        clamp_delay;
    real        record_start;
    real        offset_target;
    real        offset_lower;
    real        offset_upper;
    real        reference_target = REFERENCE_TARGET;
    real        reference_lower  = REFERENCE_LOWER;
    real        reference_upper  = REFERENCE_UPPER;

    // Every instant is put on the integration grid, so that no event meets a
    // step and every run is reproducible.
    function automatic real on_grid(input real time_ns);
        return $floor(time_ns / STEP + 0.5) * STEP;
    endfunction

    task automatic check_instant(input string name, input real instant);
        if (instant < 0.0 || instant >= HALF)
            $fatal(1, "model_bench: %s with the delay shift is %.3f ns, outside 0 to %.0f ns of its edge",
                   name, instant, HALF);
    endtask

    initial begin
        int    codes [4];
        int    count;
        string rest;

        void'($value$plusargs("mode=%s", mode));
        if (mode == "held")
            held_mode = 1'b1;
        else if (mode == "forced")
            forced_mode = 1'b1;
        else if (mode == "random")
            random_mode = 1'b1;
        else if (mode != "closed")
            $fatal(1, "model_bench: mode %s is not closed, held, forced or random", mode);
        void'($value$plusargs("seed=%d", seed));

        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "model_bench: +params=FILE is required");
        read_parameters(params_file);

        void'($value$plusargs("load_ma=%f", load_constant));
        if ($value$plusargs("load_pwl=%s", load_file)) begin
            if ($test$plusargs("load_ma="))
                $fatal(1, "model_bench: +load_ma and +load_pwl exclude each other");
            read_load(load_file);
        end

        void'($value$plusargs("vout_start=%f", vout_start));
        void'($value$plusargs("delay_shift_ns=%f", delay_shift));
        void'($value$plusargs("unit_scale=%f", unit_scale));
        void'($value$plusargs("tstop_ns=%f", tstop));
        void'($value$plusargs("record_from_ns=%f", record_from));
        void'($value$plusargs("below_cycles=%d", below_cycles));
        void'($value$plusargs("offset_target_mv=%f", offset_target_mv));
        void'($value$plusargs("offset_lower_mv=%f", offset_lower_mv));
        void'($value$plusargs("offset_upper_mv=%f", offset_upper_mv));
        void'($value$plusargs("out=%s", out_file));
        void'($value$plusargs("events=%s", events_file));

        // held codes
        if ($value$plusargs("code=%d", held_code)) begin
            if ($test$plusargs("codes="))
                $fatal(1, "model_bench: +code and +codes exclude each other");
            for (int p = 0; p < 4; p++)
                codes[p] = held_code;
        end else if ($value$plusargs("codes=%s", codes_text)) begin
            count = $sscanf(codes_text, "%d,%d,%d,%d%s", codes[0], codes[1], codes[2], codes[3], rest);
            if (count != 4)
                $fatal(1, "model_bench: +codes=%s is not four codes A,B,C,D", codes_text);
        end else if (held_mode) begin
            $fatal(1, "model_bench: held mode needs +code=K or +codes=A,B,C,D");
        end else begin
            for (int p = 0; p < 4; p++)
                codes[p] = 0;
        end
        for (int p = 0; p < 4; p++) begin
            if (codes[p] < 0 || codes[p] > 15)
                $fatal(1, "model_bench: held code %0d is outside 0 to 15", codes[p]);
            held_word[4*p +: 4] = 4'(codes[p]);
        end

        // core
        vin          = value_of("vin_v");
        unit_cap     = value_of("unit_cap_pf") * unit_scale;
        series_res   = value_of("series_res_ohm");
        parallel_res = value_of("parallel_res_ohm");
        cout         = value_of("cout_pf");
        cout_slope   = value_of("cout_slope_pf_per_v");
        if (vin <= 0.0 || unit_cap <= 0.0 || series_res <= 0.0 || parallel_res <= 0.0 || cout <= 0.0)
            $fatal(1, "model_bench: vin_v, unit_cap_pf * unit_scale, both resistances and cout_pf must be positive");
        if (vout_start <= 0.0 || vout_start >= vin)
            $fatal(1, "model_bench: vout_start %.3f V is outside 0 to vin_v", vout_start);

        // switching instants
        series_on_at    = on_grid(value_of("series_on_ns")    + delay_shift);
        series_off_at   = on_grid(value_of("series_off_ns")   + delay_shift);
        parallel_on_at  = on_grid(value_of("parallel_on_ns")  + delay_shift);
        parallel_off_at = on_grid(value_of("parallel_off_ns") + delay_shift);
        latch_close_at  = on_grid(value_of("latch_close_ns"));
        check_instant("series_on_ns", series_on_at);
        check_instant("series_off_ns", series_off_at);
        check_instant("parallel_on_ns", parallel_on_at);
        check_instant("parallel_off_ns", parallel_off_at);
        check_instant("latch_close_ns", latch_close_at);
        if (series_off_at > parallel_on_at)
            $fatal(1, "model_bench: series and parallel overlap after the fall (series off %.2f ns, parallel on %.2f ns)",
                   series_off_at, parallel_on_at);
        if (parallel_off_at > series_on_at)
            $fatal(1, "model_bench: series and parallel overlap after the rise (parallel off %.2f ns, series on %.2f ns)",
                   parallel_off_at, series_on_at);

        // comparators and clamp
        sample_at     = on_grid(value_of("sample_ns"));
        decide_at     = on_grid(value_of("decide_ns"));
        trim_step     = value_of("trim_step_mv") * 1.0e-3;
        clamp_source  = value_of("clamp_source_ma");
        clamp_sink    = value_of("clamp_sink_ma");
        clamp_delay   = on_grid(value_of("clamp_delay_ns"));
        offset_target = offset_target_mv * 1.0e-3;
        offset_lower  = offset_lower_mv  * 1.0e-3;
        offset_upper  = offset_upper_mv  * 1.0e-3;
        if (sample_at < 0.0 || sample_at >= PERIOD || decide_at < 0.0 || clamp_delay < 0.0)
            $fatal(1, "model_bench: sample_ns must lie in 0 to 5 ns, decide_ns and clamp_delay_ns must not be negative");
        if (clamp_source < 0.0 || clamp_sink < 0.0 || trim_step <= 0.0)
            $fatal(1, "model_bench: clamp currents must not be negative and trim_step_mv must be positive");

        // run
        if (tstop <= 0.0 || record_from < 0.0 || below_cycles < 0 || below_cycles > 63)
            $fatal(1, "model_bench: tstop_ns must be positive, record_from_ns not negative, below_cycles 0 to 63");
        record_start = $ceil(record_from / STEP - 1.0e-6) * STEP;

        $display("model_bench: corner %s, mode %s, vin %.3f V, Cu %.3f pF, shift %.3f ns",
                 corner, mode, vin, unit_cap, delay_shift);
        configured = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Clock and enable
    // -------------------------------------------------------------------------
    // The first rising edge and EN can be placed as a transistor bench has
    // them, so that an agreement run sees the same cycle from EN.
    logic clk = 1'b0;
    logic en  = 1'b0;
    real  first_rise = PERIOD / 2.0;        // ns
    real  en_at      = -1.0;                // ns, default ten cycles in

    initial begin
        void'($value$plusargs("first_rise_ns=%f", first_rise));
        if (first_rise < 0.0 || first_rise >= PERIOD)
            $fatal(1, "model_bench: first_rise_ns must lie within one master period");
        #(first_rise) clk = 1'b1;
        forever #(PERIOD / 2.0) clk = ~clk;
    end

    initial begin
        void'($value$plusargs("en_ns=%f", en_at));
        wait (configured);
        if (!held_mode) begin
            if (en_at < 0.0) begin
                repeat (10) @(posedge clk);
                #1.2 en = 1'b1;
            end else begin
                #(en_at - $realtime) en = 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------
    logic        above_target;
    logic        above_lower;
    logic        above_upper;
    logic [3:0]  controller_phase_clk;
    logic [15:0] controller_word;
    logic [4:0]  trim_target;
    logic [4:0]  trim_lower;
    logic [4:0]  trim_upper;
    logic        cal;
    logic        ready;
    logic        clamp_source_en;
    logic        clamp_sink_en;

    dcm_controller controller (
        .clk,
        .en,
        .above_target,
        .above_lower,
        .above_upper,
        .phase_clk       (controller_phase_clk),
        .word            (controller_word),
        .trim_target,
        .trim_lower,
        .trim_upper,
        .cal,
        .ready,
        .clamp_source_en,
        .clamp_sink_en
    );

    // A trial law must keep the four registers phase[p].code.
    wire [15:0] controller_codes = {controller.phase[3].code, controller.phase[2].code,
                                    controller.phase[1].code, controller.phase[0].code};

    // -------------------------------------------------------------------------
    // Held phase clocks
    // -------------------------------------------------------------------------
    // Same rotation as the controller's, so phase p rises where the count is p.
    logic [3:0] held_phase_clk = '0;

    always @(posedge clk)
        if (held_mode && $realtime > HELD_START)
            held_phase_clk <= {held_phase_clk[2:0], held_phase_clk[3] | (held_phase_clk[3:1] == '0)};

    wire [3:0]  phase_clk = held_mode ? held_phase_clk : controller_phase_clk;
    wire [15:0] word      = held_mode ? held_word      : controller_word;
    wire [15:0] codes     = held_mode ? held_word      : controller_codes;

    // -------------------------------------------------------------------------
    // Comparators
    // -------------------------------------------------------------------------
    logic compared_target;
    logic compared_lower;
    logic compared_upper;
    real  vout;

    dcm_comparator_model #(.RESET_DECISION (1'b0)) target_comparator (
        .clk, .cal, .trim (trim_target), .vout,
        .reference (reference_target), .offset (offset_target),
        .trim_step, .sample (sample_at), .decide (decide_at), .decision (compared_target)
    );

    dcm_comparator_model #(.RESET_DECISION (1'b1)) lower_comparator (
        .clk, .cal, .trim (trim_lower), .vout,
        .reference (reference_lower), .offset (offset_lower),
        .trim_step, .sample (sample_at), .decide (decide_at), .decision (compared_lower)
    );

    dcm_comparator_model #(.RESET_DECISION (1'b0)) upper_comparator (
        .clk, .cal, .trim (trim_upper), .vout,
        .reference (reference_upper), .offset (offset_upper),
        .trim_step, .sample (sample_at), .decide (decide_at), .decision (compared_upper)
    );

    // -------------------------------------------------------------------------
    // Forced decisions
    // -------------------------------------------------------------------------
    // The strobe rises when a comparator would present its decision.
    logic forced_target;
    logic forced_lower;
    logic forced_upper;
    logic forced_strobe = 1'b0;

    always @(negedge clk) begin
        forced_strobe <= #(sample_at + decide_at) 1'b1;
        forced_strobe <= #(sample_at + decide_at + 1.0) 1'b0;
    end

    dcm_decision_pattern pattern (
        .clk,
        .strobe       (forced_strobe),
        .ready,
        .below_cycles (6'(below_cycles)),
        .above_target (forced_target),
        .above_lower  (forced_lower),
        .above_upper  (forced_upper)
    );

    logic walk_target;
    logic walk_lower;
    logic walk_upper;

    dcm_decision_walk walk (
        .clk,
        .strobe       (forced_strobe),
        .cal,
        .ready,
        .seed,
        .above_target (walk_target),
        .above_lower  (walk_lower),
        .above_upper  (walk_upper)
    );

    assign above_target = forced_mode ? forced_target : random_mode ? walk_target : compared_target;
    assign above_lower  = forced_mode ? forced_lower  : random_mode ? walk_lower  : compared_lower;
    assign above_upper  = forced_mode ? forced_upper  : random_mode ? walk_upper  : compared_upper;

    // -------------------------------------------------------------------------
    // Clamp
    // -------------------------------------------------------------------------
    real  clamp;
    logic clamp_source_allowed;
    logic clamp_sink_allowed;

    assign clamp_source_allowed = !held_mode && clamp_source_en;
    assign clamp_sink_allowed   = !held_mode && clamp_sink_en;

    dcm_clamp_model clamp_model (
        .source_en      (clamp_source_allowed),
        .sink_en        (clamp_sink_allowed),
        .above_lower,
        .above_upper,
        .source_current (clamp_source),
        .sink_current   (clamp_sink),
        .delay          (clamp_delay),
        .current        (clamp)
    );

    // -------------------------------------------------------------------------
    // Load
    // -------------------------------------------------------------------------
    // Updated on the grid, half a step before the core reads it.
    real load = 0.0;

    initial begin
        wait (configured);
        if (pwl_count == 0)
            load = load_constant;
        else
            forever begin
                load = pwl_at($realtime);
                #(STEP);
            end
    end

    // -------------------------------------------------------------------------
    // Core
    // -------------------------------------------------------------------------
    logic [15:0] latched;

    dcm_core_model #(.STEP (STEP)) core (
        .start        (configured),
        .phase_clk,
        .word,
        .vin,
        .unit_cap,
        .series_res,
        .parallel_res,
        .series_on    (series_on_at),
        .series_off   (series_off_at),
        .parallel_on  (parallel_on_at),
        .parallel_off (parallel_off_at),
        .latch_close  (latch_close_at),
        .cout,
        .cout_slope,
        .vout_start,
        .load,
        .clamp,
        .vout,
        .enable       (latched)
    );

    // -------------------------------------------------------------------------
    // Records
    // -------------------------------------------------------------------------
    int out_fd    = 0;
    int events_fd = 0;

    initial begin
        wait (configured);
        if (out_file != "") begin
            out_fd = $fopen(out_file, "w");
            if (out_fd == 0)
                $fatal(1, "model_bench: cannot write %s", out_file);
            $fdisplay(out_fd, "time_ns vout_v");
            #(record_start);
            forever begin
                $fdisplay(out_fd, "%.2f %.7f", $realtime, vout);
                #(STEP);
            end
        end
    end

    initial begin
        wait (configured);
        if (events_file != "") begin
            events_fd = $fopen(events_file, "w");
            if (events_fd == 0)
                $fatal(1, "model_bench: cannot write %s", events_file);
            $fdisplay(events_fd, "time_ns above_target above_lower above_upper code0 code1 code2 code3 ",
                      "latched0 latched1 latched2 latched3 ready cal");
        end
    end

    // One row a master rising edge, read just after the edge. The latched
    // words are the ones each phase holds at that moment.
    real edge_time;

    always @(posedge clk)
        if (events_fd != 0 && $realtime >= record_start) begin
            edge_time = $realtime;
            #0.001;
            $fdisplay(events_fd, "%.2f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                      edge_time, above_target, above_lower, above_upper,
                      codes[3:0], codes[7:4], codes[11:8], codes[15:12],
                      latched[3:0], latched[7:4], latched[11:8], latched[15:12],
                      held_mode ? 1'b0 : ready, held_mode ? 1'b0 : cal);
        end

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        wait (configured);
        #(tstop + STEP / 2.0);
        if (out_fd != 0)
            $fclose(out_fd);
        if (events_fd != 0)
            $fclose(events_fd);
        $display("model_done tstop_ns = %.2f vout_v = %.6f", tstop, vout);
        $finish;
    end

endmodule
