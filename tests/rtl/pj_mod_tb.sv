// -----------------------------------------------------------------------------
// pj_mod_tb.sv: self-checking testbench of the modulator
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pj_mod_tb;

    localparam realtime CLOCK_PERIOD = 2.5;
    localparam int      SLOTS        = 8;
    localparam int      MEAN_PERIODS = 2048;
    localparam real     MEAN_LIMIT   = 0.02;

    logic              clk   = 1'b0;
    logic              rst_n;
    logic              mode  = 1'b1;
    logic signed [9:0] jw    = '0;
    logic              steer;
    logic              clr;
    logic              sync;

    int passed   = 0;
    int failed   = 0;
    int errors   = 0;
    int unknowns = 0;

    pj_mod dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .MODE  (mode),
        .JW    (jw),
        .STEER (steer),
        .CLR   (clr),
        .SYNC  (sync)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Edge monitors
    // -------------------------------------------------------------------------
    // Every output edge must fall on the CLK edge that launches it: STEER and
    // SYNC on a rising edge, CLR up on a falling edge and down on a rising one.
    realtime last_rise       = 0.0;
    realtime last_fall       = 0.0;
    bit      watching        = 1'b0;
    int      edge_errors     = 0;
    int      clear_edges     = 0;
    realtime clear_rise_time = 0.0;
    realtime clear_width     = 0.0;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;

    always @(clr) if (watching) begin
        clear_edges++;
        if (clr === 1'b1) begin
            clear_rise_time = $realtime;
            if (last_fall != $realtime) edge_errors++;
        end else begin
            clear_width = $realtime - clear_rise_time;
            if (last_rise != $realtime) edge_errors++;
        end
    end

    always @(sync) if (watching) begin
        if (last_rise != $realtime) edge_errors++;
    end

    always @(steer) if (watching) begin
        if (last_rise != $realtime) edge_errors++;
    end

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------
    function automatic bit known_outputs();
        return (^{steer, clr, sync}) !== 1'bx;
    endfunction

    task automatic report(input string name, input int case_errors, input string detail);
        if (case_errors == 0) begin
            passed++;
            $display("PASS  %-22s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL  %-22s %s (%0d errors)", name, detail, case_errors);
        end
    endtask

    // One period from the rising edge that opens slot 0. Checks SYNC, CLR and
    // the closed window, and returns the STEER bit of each slot (bit k = slot k).
    task automatic run_period(output logic [3:0] bits);
        for (int k = 0; k < SLOTS; k++) begin
            @(posedge clk);
            #(CLOCK_PERIOD / 4);
            if (!known_outputs()) begin
                unknowns++;
                errors++;
            end
            if (sync !== (k == 0)) errors++;
            if (clr !== 1'b0) errors++;
            if (k < 4) bits[k] = steer;
            else if (steer !== 1'b0) errors++;

            @(negedge clk);
            #(CLOCK_PERIOD / 4);
            if (!known_outputs()) begin
                unknowns++;
                errors++;
            end
            if (clr !== (k == SLOTS - 1)) errors++;
        end
    endtask

    // Returns inside slot 7, so the next rising edge opens slot 0.
    task automatic align_to_period();
        do @(negedge clk); while (sync !== 1'b1);
        repeat (SLOTS - 1) @(posedge clk);
        #(CLOCK_PERIOD / 4);
    endtask

    function automatic int count_ones(input logic [3:0] bits);
        return bits[0] + bits[1] + bits[2] + bits[3];
    endfunction

    // Ideal mean ones per period for a constant word
    function automatic real ideal_mean(input int word);
        return 4.0 * (word + 512) / 1024.0;
    endfunction

    // -------------------------------------------------------------------------
    // Pattern driver
    // -------------------------------------------------------------------------
    // Presents the next word at the rising edge that opens slot 1, as the
    // cosimulation wrapper does. The upper bits are set to show they are ignored.
    int pattern_words [19] = '{
        4'b0000, 4'b0000, 4'b0000,
        4'b0000, 4'b1111, 4'b0001, 4'b1110, 4'b0010, 4'b1101, 4'b0100, 4'b1011,
        4'b1000, 4'b0111, 4'b0011, 4'b1100, 4'b0101, 4'b1010, 4'b0110, 4'b1001
    };

    bit driving    = 1'b0;
    int word_index = 0;

    always @(posedge clk) if (driving && sync === 1'b1) begin
        if (word_index < $size(pattern_words))
            jw <= {6'b101101, pattern_words[word_index][3:0]};
        word_index <= word_index + 1;
    end

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    logic [3:0] bits;
    int         case_errors;
    string      detail;

    int density_words [7] = '{-512, -500, -256, 0, 256, 480, 511};

    initial begin
        // Reset from power-up
        case_errors = 0;
        #0.1;
        rst_n = 1'b0;
        #(0.3 * CLOCK_PERIOD);
        if (!known_outputs() || {steer, clr, sync} !== 3'b000) case_errors++;
        repeat (3) @(negedge clk);
        if (!known_outputs() || {steer, clr, sync} !== 3'b000) case_errors++;

        #(CLOCK_PERIOD / 4);
        rst_n    = 1'b1;
        watching = 1'b1;
        errors   = 0;
        unknowns = 0;
        run_period(bits);
        if (bits !== 4'b0000) case_errors++;
        run_period(bits);
        case_errors += errors;
        $sformat(detail, "outputs 0 in reset, first edge opens slot 0, %0d unknown samples", unknowns);
        report("reset", case_errors, detail);

        // Slot timing
        errors      = 0;
        edge_errors = 0;
        clear_edges = 0;
        mode = 1'b1;
        jw   = 10'sb1010101111;
        for (int p = 0; p < 4; p++) run_period(bits);
        case_errors = errors + edge_errors + (clear_edges != 8) + (bits !== 4'b1111);
        case_errors += (clear_width != CLOCK_PERIOD / 2);
        $sformat(detail, "SYNC in slot 0, CLR %.2f ns wide, window shut after slot 3",
                 clear_width);
        report("timing", case_errors, detail);

        // Ones density
        mode = 1'b0;
        foreach (density_words[i]) begin
            int  ones;
            real mean;
            real expected;

            jw = density_words[i];
            errors = 0;
            run_period(bits);
            run_period(bits);

            ones = 0;
            for (int p = 0; p < MEAN_PERIODS; p++) begin
                run_period(bits);
                ones += count_ones(bits);
            end
            mean     = real'(ones) / MEAN_PERIODS;
            expected = ideal_mean(density_words[i]);

            case_errors = errors + (mean - expected > MEAN_LIMIT) + (expected - mean > MEAN_LIMIT);
            $sformat(detail, "JW %4d  mean %.4f ones/period (ideal %.4f)", density_words[i], mean, expected);
            report($sformatf("density JW=%0d", density_words[i]), case_errors, detail);
        end

        // Pattern words, presented in slot 1 and shown one period later
        errors      = 0;
        case_errors = 0;
        align_to_period();
        mode       = 1'b1;
        word_index = 0;
        driving    = 1'b1;
        run_period(bits);
        foreach (pattern_words[i]) begin
            run_period(bits);
            if (bits !== pattern_words[i][3:0]) case_errors++;
        end
        driving = 1'b0;
        case_errors += errors;
        report("pattern", case_errors, "STEER in slot k is JW[k] of the word one period back");

        // Reset in the middle of a run
        errors      = 0;
        case_errors = 0;
        watching    = 1'b0;
        jw          = 10'sb0000001111;
        align_to_period();
        repeat (2) @(posedge clk);
        #(CLOCK_PERIOD / 4);
        if (steer !== 1'b1) case_errors++;
        rst_n = 1'b0;
        #0.01;
        if (!known_outputs() || {steer, clr, sync} !== 3'b000) case_errors++;
        repeat (5) @(posedge clk);
        #(CLOCK_PERIOD / 4);
        if (!known_outputs() || {steer, clr, sync} !== 3'b000) case_errors++;
        @(negedge clk);
        #(CLOCK_PERIOD / 4);
        rst_n = 1'b1;
        unknowns = 0;
        run_period(bits);
        if (bits !== 4'b0000) case_errors++;
        run_period(bits);
        if (bits !== 4'b1111) case_errors++;
        case_errors += errors;
        $sformat(detail, "outputs 0 at once, restart in slot 0, %0d unknown samples", unknowns);
        report("reset mid-run", case_errors, detail);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "pj_mod_tb: %0d cases failed", failed);
        $finish;
    end

endmodule
