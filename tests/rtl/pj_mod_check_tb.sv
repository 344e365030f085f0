// -----------------------------------------------------------------------------
// pj_mod_check_tb.sv: modulator against its integer and analog models
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pj_mod_check_tb;

    import pj_mod_model::*;

    localparam realtime CLOCK_PERIOD    = 2.5;
    localparam int      SLOTS           = 8;
    localparam int      DENSITY_PERIODS = 4096;
    localparam real     NOMINAL_STEP_PS = 92.6;

    // Four ones of 16384 slots, so a word a quarter of a code off fails
    localparam real     DENSITY_LIMIT   = 0.25;

    // A quarter of a step, so an edge paired with the wrong period fails
    localparam real     DELAY_LIMIT     = 0.25;

    logic              clk   = 1'b0;
    logic              rst_n = 1'b1;
    logic              mode  = 1'b1;
    logic signed [9:0] jw    = '0;
    logic              steer;
    logic              clr;
    logic              sync;
    logic              clkout;
    real               delay_ps;
    int                edges;

    pj_mod dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .MODE  (mode),
        .JW    (jw),
        .STEER (steer),
        .CLR   (clr),
        .SYNC  (sync)
    );

    pj_model analog (
        .CLK      (clk),
        .STEER    (steer),
        .CLR      (clr),
        .CLKOUT   (clkout),
        .delay_ps (delay_ps),
        .edges    (edges)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Period engine
    // -------------------------------------------------------------------------
    modulator reference = new();

    bit  held_mode;
    int  held_word;
    int  period_index;
    int  last_edges;
    bit  delay_known   = 1'b0;
    real zero_delay_ps;
    real step_ps;
    real last_delay_ps;
    real worst_delay_ps = 0.0;
    int  judged_edges   = 0;

    int  timing_errors;
    int  bit_errors;
    int  pattern_errors;
    int  delay_errors;
    int  unknowns      = 0;
    int  passed        = 0;
    int  failed        = 0;

    function automatic int count_ones(input logic [3:0] bits);
        return bits[0] + bits[1] + bits[2] + bits[3];
    endfunction

    function automatic bit unknown_outputs();
        return (^{steer, clr, sync}) === 1'bx;
    endfunction

    // RST_N is asserted in slot 0 and released between CLK edges, so the next
    // rising edge opens slot 0 of period 0 (pattern 0000, no edge).
    task automatic restart(input bit mode_in, input int word_in);
        @(posedge clk);
        #(0.3 * CLOCK_PERIOD);
        rst_n = 1'b0;
        mode  = mode_in;
        jw    = word_in;
        repeat (3) @(negedge clk);
        #(CLOCK_PERIOD / 4);
        rst_n = 1'b1;

        reference.reset();
        held_mode    = 1'b1;
        held_word    = 0;
        period_index = 0;
    endtask

    // One period from the rising edge that opens slot 0. The next word is
    // presented in slot 0 and sampled by pj_mod in slot 7.
    task automatic run_period(input bit mode_in, input int word_in, output logic [3:0] bits);
        logic [3:0] expected;
        int         ones;

        expected = reference.period(held_mode, held_word);
        ones     = count_ones(expected);

        for (int k = 0; k < SLOTS; k++) begin
            @(posedge clk);
            #(CLOCK_PERIOD / 4);
            if (unknown_outputs()) unknowns++;
            if (sync !== (k == 0) || clr !== 1'b0) timing_errors++;
            if (k < 4) bits[k] = steer;
            else if (steer !== 1'b0) timing_errors++;

            if (k == 0) begin
                mode = mode_in;
                jw   = word_in;
            end

            // The edge falls near 15 ns, so by slot 7 it is in and CLR is still low
            if (k == SLOTS - 1) check_edge(ones);

            @(negedge clk);
            #(CLOCK_PERIOD / 4);
            if (unknown_outputs()) unknowns++;
            if (clr !== (k == SLOTS - 1)) timing_errors++;
        end

        if (bits !== expected) bit_errors++;
        if (held_mode && bits !== held_word[3:0]) pattern_errors++;

        held_mode = mode_in;
        held_word = word_in;
        period_index++;
    endtask

    // Period 0 after reset has no release before it, and any edge that the
    // reset cut short lands there, so its count is taken but not judged.
    task automatic check_edge(input int ones);
        real predicted;

        last_delay_ps = delay_ps;
        if (period_index == 0) begin
            last_edges = edges;
            return;
        end

        if (edges != last_edges + 1) delay_errors++;
        last_edges = edges;

        if (delay_known) begin
            predicted = zero_delay_ps - ones * step_ps;
            if (delay_ps - predicted > DELAY_LIMIT * step_ps || predicted - delay_ps > DELAY_LIMIT * step_ps)
                delay_errors++;
            if (delay_ps - predicted > worst_delay_ps) worst_delay_ps = delay_ps - predicted;
            if (predicted - delay_ps > worst_delay_ps) worst_delay_ps = predicted - delay_ps;
            judged_edges++;
        end
    endtask

    task automatic clear_counts();
        timing_errors  = 0;
        bit_errors     = 0;
        pattern_errors = 0;
        delay_errors   = 0;
    endtask

    function automatic int case_errors();
        return timing_errors + bit_errors + pattern_errors + delay_errors;
    endfunction

    task automatic report(input string name, input int errors, input string detail);
        if (errors == 0) begin
            passed++;
            $display("PASS  %-24s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL  %-24s %s (%0d errors: timing %0d, bits %0d, pattern %0d, edges %0d)",
                     name, detail, errors, timing_errors, bit_errors, pattern_errors, delay_errors);
        end
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    int density_words [20] = '{
        -512, -511, -510, -508, -500, -480, -449, -448, -256, -1,
           0,    1,  256,  447,  448,  480,  500,  507,  510, 511
    };

    int transfer_patterns [16] = '{
        4'b0000, 4'b1111, 4'b0001, 4'b1110, 4'b0010, 4'b1101, 4'b0100, 4'b1011,
        4'b1000, 4'b0111, 4'b0011, 4'b1100, 4'b0101, 4'b1010, 4'b0110, 4'b1001
    };

    // 80% tone at 1/64 of the output rate, rounded half up
    function automatic int tone_word(input int index);
        return $floor(0.8 * 512.0 * $sin(2.0 * 3.14159265358979 * index / 64.0) + 0.5);
    endfunction

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    logic [3:0] bits;
    string      detail;

    initial begin
        #0.1;
        rst_n = 1'b0;
        #(2 * CLOCK_PERIOD);

        // Edge law of the analog model
        clear_counts();
        restart(1'b1, 4'b0000);
        run_period(1'b1, 4'b0000, bits);
        for (int p = 0; p < 3; p++) run_period(1'b1, 4'b0000, bits);
        zero_delay_ps = last_delay_ps;
        for (int p = 0; p < 3; p++) run_period(1'b1, 4'b1111, bits);
        step_ps     = (zero_delay_ps - last_delay_ps) / 4.0;
        delay_known = 1'b1;
        if (step_ps < 0.75 * NOMINAL_STEP_PS || step_ps > 1.25 * NOMINAL_STEP_PS) delay_errors++;
        $sformat(detail, "0000 at %.1f ps, %.2f ps per one (nominal %.1f)", zero_delay_ps, step_ps, NOMINAL_STEP_PS);
        report("edge law", case_errors(), detail);

        // Ones density, held from reset and counted from the first period
        foreach (density_words[i]) begin
            int  word;
            int  ones;
            int  ideal;
            real error_codes;
            bit  at_end;
            int  errors;

            word = density_words[i];
            clear_counts();
            restart(1'b0, word);
            run_period(1'b0, word, bits);

            ones = 0;
            for (int p = 0; p < DENSITY_PERIODS; p++) begin
                run_period(1'b0, word, bits);
                ones += count_ones(bits);
            end

            ideal       = 4 * DENSITY_PERIODS * (word + 512) / 1024;
            error_codes = real'(ones - ideal) * 1024.0 / (4 * DENSITY_PERIODS);
            at_end      = (word == WORD_MIN || word == WORD_MAX);
            errors      = case_errors();
            if (at_end && ones != ideal) errors++;
            if (error_codes > DENSITY_LIMIT || error_codes < -DENSITY_LIMIT) errors++;

            $sformat(detail, "%0d ones in the first %0d slots, ideal %0d, %+.3f code", ones, 4 * DENSITY_PERIODS, ideal, error_codes);
            report($sformatf("density JW %0d", word), errors, detail);
        end

        // Fixed patterns, upper bits set to show they are ignored
        clear_counts();
        restart(1'b1, 4'b0000);
        run_period(1'b1, 4'b0000, bits);
        foreach (transfer_patterns[i]) begin
            run_period(1'b1, {6'b101101, transfer_patterns[i][3:0]}, bits);
            run_period(1'b1, {6'b010010, transfer_patterns[i][3:0]}, bits);
        end
        foreach (transfer_patterns[i]) run_period(1'b1, {6'b110011, transfer_patterns[i][3:0]}, bits);
        run_period(1'b1, 4'b0000, bits);
        report("pattern", case_errors(), "STEER in slot k is JW[k] of the word one period back");

        // Tone with pattern periods between, which must hold the loop
        clear_counts();
        restart(1'b1, 4'b0000);
        run_period(1'b1, 4'b0101, bits);
        for (int p = 0; p < 128; p++) run_period(1'b0, tone_word(p), bits);
        for (int p = 0; p < 8; p++) run_period(1'b1, transfer_patterns[p], bits);
        for (int p = 0; p < 64; p++) run_period(1'b0, tone_word(p), bits);
        run_period(1'b1, 4'b0000, bits);
        report("tone and mode changes", case_errors(), "80% tone at 1/64, 8 pattern periods between");

        // A new word every period, across every dither shift and both ends
        clear_counts();
        restart(1'b0, 0);
        run_period(1'b0, WORD_MIN, bits);
        for (int p = 0; p < 512; p++) run_period(1'b0, ((p * 389) % 1024) - 512, bits);
        for (int p = 0; p < 64; p++) run_period(1'b0, (p % 2) ? WORD_MAX - p : WORD_MIN + p, bits);
        run_period(1'b0, WORD_MAX, bits);
        run_period(1'b0, WORD_MIN, bits);
        run_period(1'b0, WORD_MIN, bits);
        report("word sweep", case_errors(), "576 words, new each period, ends and shifts");

        $display("%0d edges within %.2f ps of the count law (limit %.1f ps)", judged_edges, worst_delay_ps, DELAY_LIMIT * step_ps);
        $display("%0d cases passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
