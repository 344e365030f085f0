// -----------------------------------------------------------------------------
// pj_model.sv: real-number model of the analog core
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module pj_model (
    input  logic CLK,
    input  logic STEER,
    input  logic CLR,
    output logic CLKOUT,
    output real  delay_ps,
    output int   edges
);

    localparam int STEERED_SLOTS = 4;
    localparam int PATTERNS      = 16;
    localparam int CURRENT_STEPS = 251;

    // -------------------------------------------------------------------------
    // Parameters from +params=FILE
    // -------------------------------------------------------------------------
    // Each name carries its unit. Times inside the model are in ns.
    real cap_pf;
    real vref_v;
    real trip_offset_mv;
    real start_v;
    real floor_v;
    real reset_tau_ps;
    real release_ps;
    real steer_delay_ps;
    real comp_delay_ps;
    real latch_delay_ps;
    real obuf_delay_ps;
    real steer_skew_ps;
    real unit_current_ua;
    real current_start_v;
    real current_step_mv;
    real net_current_ua [CURRENT_STEPS];
    real pattern_charge_fc [PATTERNS];
    real decision_shift_ps [PATTERNS];

    string names [$];
    real   values [$];
    bit    given [$];

    function automatic int index_of(input string name);
        foreach (names[index]) if (names[index] == name) return index;
        return -1;
    endfunction

    function automatic string current_name(input int index);
        return $sformatf("net_current_ua_%03d", index);
    endfunction

    function automatic string charge_name(input int pattern);
        return $sformatf("charge_fc_%04b", pattern[3:0]);
    endfunction

    function automatic string shift_name(input int pattern);
        return $sformatf("decision_shift_ps_%04b", pattern[3:0]);
    endfunction

    function automatic real value_of(input string name);
        int index;
        index = index_of(name);
        if (index < 0 || !given[index])
            $fatal(1, "pj_model: parameter %s is missing", name);
        return values[index];
    endfunction

    task automatic read_parameters;
        string path;
        string line;
        string name;
        string extra;
        real   value;
        int    file;
        int    count;
        int    number;
        int    found;

        names = '{"cap_pf", "vref_v", "trip_offset_mv", "start_v", "floor_v", "reset_tau_ps",
                  "release_ps", "steer_delay_ps", "comp_delay_ps", "latch_delay_ps", "obuf_delay_ps", "steer_skew_ps",
                  "unit_current_ua", "current_start_v", "current_step_mv"};
        for (int index = 0; index < CURRENT_STEPS; index++) names.push_back(current_name(index));
        for (int pattern = 0; pattern < PATTERNS; pattern++) names.push_back(charge_name(pattern));
        for (int pattern = 0; pattern < PATTERNS; pattern++) names.push_back(shift_name(pattern));
        foreach (names[index]) begin
            values.push_back(0.0);
            given.push_back(1'b0);
        end

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "pj_model: no +params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "pj_model: cannot open %s", path);

        // Lines are "name value". Blank lines and lines from # on are skipped.
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            count = $sscanf(line, "%s", name);
            if (count < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count != 2)
                $fatal(1, "pj_model: %s line %0d is not \"name value\": %s", path, number, line);
            found = index_of(name);
            if (found < 0)
                $fatal(1, "pj_model: %s line %0d names an unknown parameter %s", path, number, name);
            if (given[found])
                $fatal(1, "pj_model: %s line %0d gives %s a second time", path, number, name);
            values[found] = value;
            given[found]  = 1'b1;
        end
        $fclose(file);

        cap_pf          = value_of("cap_pf");
        vref_v          = value_of("vref_v");
        trip_offset_mv  = value_of("trip_offset_mv");
        start_v         = value_of("start_v");
        floor_v         = value_of("floor_v");
        reset_tau_ps    = value_of("reset_tau_ps");
        release_ps      = value_of("release_ps");
        steer_delay_ps  = value_of("steer_delay_ps");
        comp_delay_ps   = value_of("comp_delay_ps");
        latch_delay_ps  = value_of("latch_delay_ps");
        obuf_delay_ps   = value_of("obuf_delay_ps");
        steer_skew_ps   = value_of("steer_skew_ps");
        unit_current_ua = value_of("unit_current_ua");
        current_start_v = value_of("current_start_v");
        current_step_mv = value_of("current_step_mv");
        for (int index = 0; index < CURRENT_STEPS; index++)
            net_current_ua[index] = value_of(current_name(index));
        for (int pattern = 0; pattern < PATTERNS; pattern++) begin
            pattern_charge_fc[pattern] = value_of(charge_name(pattern));
            decision_shift_ps[pattern] = value_of(shift_name(pattern));
        end

        if (cap_pf <= 0.0 || current_step_mv <= 0.0 || reset_tau_ps <= 0.0)
            $fatal(1, "pj_model: cap_pf, current_step_mv and reset_tau_ps must be positive");
    endtask

    // -------------------------------------------------------------------------
    // Ramp equation
    // -------------------------------------------------------------------------
    // C dV/dt = I_net(V) + I_steer, with I_net linear between table points, so
    // each stretch between two points is an exponential solved in closed form.
    // Volts per ns is uA / pF / 1000. For each steering current in use, the
    // time to reach every table point is kept, so a stretch of constant
    // current costs two look-ups whatever the voltage it covers.
    localparam int SEGMENTS = CURRENT_STEPS - 1;
    localparam int FREE     = PATTERNS;

    real ramp_v;
    real ramp_t;
    real segment_slope [SEGMENTS];
    real segment_base  [SEGMENTS];
    real table_steer   [PATTERNS + 1];
    bit  table_built   [PATTERNS + 1];
    real table_time    [PATTERNS + 1][CURRENT_STEPS];

    function automatic real point_v(input int index);
        return current_start_v + index * current_step_mv * 1e-3;
    endfunction

    function automatic int segment_of(input real voltage);
        int segment;
        segment = $floor((voltage - current_start_v) / (current_step_mv * 1e-3));
        if (segment < 0) segment = 0;
        if (segment > SEGMENTS - 1) segment = SEGMENTS - 1;
        return segment;
    endfunction

    // ns from from_v to to_v on one segment's line, 1e30 if the current stops
    function automatic real segment_time(input int segment, input real from_v, input real to_v, input real steer_ua);
        real from_ua;
        real to_ua;
        from_ua = segment_base[segment] + segment_slope[segment] * from_v + steer_ua;
        to_ua   = segment_base[segment] + segment_slope[segment] * to_v + steer_ua;
        if (from_ua <= 0.0 || to_ua <= 0.0) return 1e30;
        if ((segment_slope[segment] * (to_v - from_v)) ** 2 < 1e-12 * from_ua ** 2)
            return (to_v - from_v) * cap_pf * 1e3 * 2.0 / (from_ua + to_ua);
        return cap_pf * 1e3 / segment_slope[segment] * $ln(to_ua / from_ua);
    endfunction

    function automatic real segment_voltage(input int segment, input real from_v, input real elapsed, input real steer_ua);
        real offset;
        real rate;
        offset = segment_base[segment] + steer_ua;
        rate   = segment_slope[segment] / (cap_pf * 1e3);
        if ((rate * elapsed) ** 2 < 1e-12)
            return from_v + elapsed * (offset + segment_slope[segment] * from_v) / (cap_pf * 1e3);
        return (from_v + offset / segment_slope[segment]) * $exp(rate * elapsed) - offset / segment_slope[segment];
    endfunction

    task automatic prepare_segments;
        for (int index = 0; index < CURRENT_STEPS; index++)
            if (net_current_ua[index] <= 0.0)
                $fatal(1, "pj_model: %s is %g, but RAMP needs a positive net current", current_name(index), net_current_ua[index]);
        for (int index = 0; index < SEGMENTS; index++) begin
            segment_slope[index] = (net_current_ua[index + 1] - net_current_ua[index]) / (current_step_mv * 1e-3);
            segment_base[index]  = net_current_ua[index] - segment_slope[index] * point_v(index);
        end
        for (int lookup = 0; lookup <= PATTERNS; lookup++) table_built[lookup] = 1'b0;
    endtask

    function automatic void build_table(input int lookup, input real steer_ua);
        table_time[lookup][0] = 0.0;
        for (int index = 0; index < SEGMENTS; index++)
            table_time[lookup][index + 1] = table_time[lookup][index]
                                         + segment_time(index, point_v(index), point_v(index + 1), steer_ua);
        table_steer[lookup] = steer_ua;
        table_built[lookup] = 1'b1;
    endfunction

    function automatic real position(input int lookup, input real voltage);
        int segment;
        segment = segment_of(voltage);
        return table_time[lookup][segment]
             + segment_time(segment, point_v(segment), voltage, table_steer[lookup]);
    endfunction

    function automatic real voltage_at(input int lookup, input real moment);
        int low;
        int high;
        int middle;
        low  = 0;
        high = SEGMENTS - 1;
        while (low < high) begin
            middle = (low + high + 1) / 2;
            if (table_time[lookup][middle] <= moment) low = middle;
            else high = middle - 1;
        end
        return segment_voltage(low, point_v(low), moment - table_time[lookup][low], table_steer[lookup]);
    endfunction

    // Advance (ramp_t, ramp_v) to stop_t, or to the first time RAMP reaches
    // target if that comes sooner. Returns 1 when target was reached.
    function automatic bit advance(input real stop_t, input int lookup, input real steer_ua, input real target);
        real from;
        real reach;
        if (ramp_v >= target) return 1'b1;
        if (!table_built[lookup] || table_steer[lookup] != steer_ua) build_table(lookup, steer_ua);
        from  = position(lookup, ramp_v);
        reach = position(lookup, target);
        if (ramp_t + (reach - from) <= stop_t) begin
            ramp_t = ramp_t + (reach - from);
            ramp_v = target;
            return 1'b1;
        end
        ramp_v = voltage_at(lookup, from + (stop_t - ramp_t));
        ramp_t = stop_t;
        return 1'b0;
    endfunction

    // -------------------------------------------------------------------------
    // Period bookkeeping
    // -------------------------------------------------------------------------
    real clear_rise_t;
    real period_start_t;
    real slot_start_t [STEERED_SLOTS + 1];
    bit  pattern_bits [STEERED_SLOTS];
    int  slot;
    bit  released;
    bit  open_period;
    real release_t;
    real release_v;
    real latch_set_t;
    real latch_set_v;
    bit  had_edge;
    real edge_t;

    event edge_due;

    initial begin
        read_parameters();
        prepare_segments();
        CLKOUT      = 1'b1;
        delay_ps    = 0.0;
        edges       = 0;
        released    = 1'b0;
        open_period = 1'b0;
        had_edge    = 1'b0;
        slot        = STEERED_SLOTS;
    end

    // The latch powers up set, and the reset dominates, so CLKOUT falls with CLR.
    // The start voltage is the floor plus the release step, with what is left
    // of the previous top after the reset time.
    always @(posedge CLR) begin
        CLKOUT       = 1'b0;
        clear_rise_t = $realtime;
        release_t    = clear_rise_t + release_ps * 1e-3;
        release_v    = start_v;
        if (had_edge)
            release_v += (latch_set_v - floor_v) * $exp(-(release_t - latch_set_t) / (reset_tau_ps * 1e-3));
        released = 1'b1;
    end

    always @(negedge CLR) begin
        if (released) begin
            period_start_t   = $realtime;
            slot_start_t[0]  = $realtime;
            slot             = 0;
            open_period      = 1'b1;
            released         = 1'b0;
        end
    end

    always @(posedge CLK) begin
        if (open_period && slot > 0 && slot <= STEERED_SLOTS)
            slot_start_t[slot] = $realtime;
    end

    // STEER is sampled in the middle of each steered slot, and the edge is
    // found once slot 3 has been sampled and its end is known.
    always @(negedge CLK) begin
        if (open_period && slot < STEERED_SLOTS) begin
            pattern_bits[slot] = STEER;
            slot++;
        end
    end

    always @(posedge CLK) begin
        if (open_period && slot == STEERED_SLOTS && $realtime > slot_start_t[STEERED_SLOTS - 1]) begin
            slot_start_t[STEERED_SLOTS] = $realtime;
            open_period = 1'b0;
            find_edge();
        end
    end

    task automatic find_edge;
        int  pattern;
        int  ones;
        int  runs;
        real charge;
        real steer_ua;
        real trip_v;
        real decided_t;
        real shift;
        bit  crossed;

        pattern = 0;
        ones    = 0;
        runs    = 0;
        for (int index = 0; index < STEERED_SLOTS; index++) begin
            pattern |= int'(pattern_bits[index]) << index;
            ones    += pattern_bits[index];
            if (pattern_bits[index] && (index == 0 || !pattern_bits[index - 1])) runs++;
        end

        // pattern charge and the STEER skew per run, shared by the steered slots
        charge   = pattern_charge_fc[pattern] + runs * steer_skew_ps * unit_current_ua * 1e-3;
        trip_v   = vref_v + trip_offset_mv * 1e-3;
        ramp_t   = release_t;
        ramp_v   = release_v;
        // the steered charge arrives steer_delay_ps after each slot opens
        shift    = steer_delay_ps * 1e-3;
        crossed  = advance(slot_start_t[0] + shift, FREE, 0.0, trip_v);
        for (int index = 0; index < STEERED_SLOTS && !crossed; index++) begin
            if (pattern_bits[index]) begin
                steer_ua = charge / ones / (slot_start_t[index + 1] - slot_start_t[index]);
                crossed  = advance(slot_start_t[index + 1] + shift, pattern, steer_ua, trip_v);
            end else begin
                crossed  = advance(slot_start_t[index + 1] + shift, FREE, 0.0, trip_v);
            end
        end
        if (!crossed)
            crossed = advance(period_start_t + 1e3, FREE, 0.0, trip_v);
        if (!crossed) begin
            had_edge = 1'b0;
            return;
        end

        // RAMP still rises until the latch sets and closes the switch
        decided_t   = ramp_t + (comp_delay_ps + decision_shift_ps[pattern]) * 1e-3;
        latch_set_t = decided_t + latch_delay_ps * 1e-3;
        edge_t      = latch_set_t + obuf_delay_ps * 1e-3;
        void'(advance(latch_set_t, FREE, 0.0, 1e30));
        latch_set_v = ramp_v;
        had_edge    = 1'b1;
        -> edge_due;
    endtask

    always @(edge_due) begin
        #(edge_t - $realtime);
        if (!CLR) begin
            CLKOUT   = 1'b1;
            delay_ps = (edge_t - period_start_t) * 1e3;
            edges++;
        end
    end

endmodule
