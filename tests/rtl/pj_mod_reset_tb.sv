// -----------------------------------------------------------------------------
// pj_mod_reset_tb.sv: modulator outputs through power-up and reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pj_mod_reset_tb;

    import pj_mod_model::*;

    localparam realtime CLOCK_PERIOD = 2.5;
    localparam int      SLOTS        = 8;

    // No initial values: at power-up every input is unknown until driven
    logic              clk = 1'b0;
    logic              rst_n;
    logic              mode;
    logic signed [9:0] jw;
    logic              steer;
    logic              clr;
    logic              sync;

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
    // Unknown outputs
    // -------------------------------------------------------------------------
    // Every change of an output and every eighth of a CLK period is checked
    // until the end of the run.
    bit watching = 1'b0;
    int unknowns = 0;

    function automatic bit unknown_outputs();
        return (^{steer, clr, sync}) === 1'bx;
    endfunction

    always @(steer or clr or sync) if (watching && unknown_outputs()) unknowns++;

    initial forever begin
        #(CLOCK_PERIOD / 8);
        if (watching && unknown_outputs()) unknowns++;
    end

    // -------------------------------------------------------------------------
    // Period engine
    // -------------------------------------------------------------------------
    modulator reference = new();

    bit held_mode;
    int held_word;
    int errors = 0;
    int passed = 0;
    int failed = 0;

    task automatic released_from_reset();
        reference.reset();
        held_mode = 1'b1;
        held_word = 0;
    endtask

    // Outputs must read 0 a moment after RST_N falls and stay there
    task automatic check_cleared(input realtime hold);
        #0.01;
        if ({steer, clr, sync} !== 3'b000) errors++;
        #(hold);
        if ({steer, clr, sync} !== 3'b000) errors++;
    endtask

    task automatic run_period(input bit mode_in, input int word_in);
        logic [3:0] expected;
        logic [3:0] bits;

        expected = reference.period(held_mode, held_word);
        for (int k = 0; k < SLOTS; k++) begin
            @(posedge clk);
            #(CLOCK_PERIOD / 4);
            if (sync !== (k == 0) || clr !== 1'b0) errors++;
            if (k < 4) bits[k] = steer;
            else if (steer !== 1'b0) errors++;
            if (k == 0) begin
                mode = mode_in;
                jw   = word_in;
            end
            @(negedge clk);
            #(CLOCK_PERIOD / 4);
            if (clr !== (k == SLOTS - 1)) errors++;
        end
        if (bits !== expected) errors++;
        held_mode = mode_in;
        held_word = word_in;
    endtask

    task automatic report(input string name, input string detail);
        if (errors == 0) begin
            passed++;
            $display("PASS  %-26s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL  %-26s %s (%0d errors)", name, detail, errors);
        end
        errors = 0;
    endtask

    // Waits from inside a period to the given slot, just after its rising edge
    task automatic to_slot(input int slot);
        do @(negedge clk); while (sync !== 1'b1);
        repeat (slot) @(posedge clk);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    int unknowns_before;

    initial begin
        // Power-up, inputs driven only just before the release
        // Watching starts 1 ps after RST_N falls, so the outputs' own step out
        // of the power-up X is not counted.
        #0.1;
        rst_n = 1'b0;
        #0.001;
        watching = 1'b1;
        check_cleared(4 * CLOCK_PERIOD);
        @(negedge clk);
        mode = 1'b0;
        jw   = WORD_MIN;
        #(CLOCK_PERIOD / 4);
        rst_n = 1'b1;
        released_from_reset();
        for (int p = 0; p < 4; p++) run_period(1'b0, WORD_MIN);
        report("power-up", $sformatf("JW %0d from reset, %0d unknown samples", WORD_MIN, unknowns));

        // Mid-period, with STEER high in slot 2
        unknowns_before = unknowns;
        for (int p = 0; p < 2; p++) run_period(1'b1, 4'b1111);
        to_slot(2);
        #(0.3 * CLOCK_PERIOD);
        if (steer !== 1'b1) errors++;
        rst_n = 1'b0;
        check_cleared(2 * CLOCK_PERIOD);
        @(posedge clk);
        #(0.4 * CLOCK_PERIOD);
        rst_n = 1'b1;
        released_from_reset();
        for (int p = 0; p < 3; p++) run_period(1'b1, 4'b1111);
        report("reset in slot 2", $sformatf("STEER cut, restart in slot 0, %0d unknown samples", unknowns - unknowns_before));

        // Second half of slot 7, with CLR high
        unknowns_before = unknowns;
        to_slot(7);
        @(negedge clk);
        #(0.1 * CLOCK_PERIOD);
        if (clr !== 1'b1) errors++;
        rst_n = 1'b0;
        check_cleared(3 * CLOCK_PERIOD);
        @(negedge clk);
        #(0.2 * CLOCK_PERIOD);
        rst_n = 1'b1;
        released_from_reset();
        for (int p = 0; p < 3; p++) run_period(1'b0, 100);
        report("reset with CLR high", $sformatf("CLR cut, %0d unknown samples", unknowns - unknowns_before));

        // Modulator mid-run, so the accumulator and LFSR must reset too
        unknowns_before = unknowns;
        for (int p = 0; p < 37; p++) run_period(1'b0, 100 + 7 * p);
        to_slot(1);
        #(0.6 * CLOCK_PERIOD);
        rst_n = 1'b0;
        check_cleared(5 * CLOCK_PERIOD);
        @(negedge clk);
        #(0.3 * CLOCK_PERIOD);
        rst_n = 1'b1;
        released_from_reset();
        for (int p = 0; p < 16; p++) run_period(1'b0, 100 + 7 * p);
        report("reset in modulator mode", $sformatf("bits as from power-up, %0d unknown samples", unknowns - unknowns_before));

        // A pulse shorter than half a CLK period, between edges
        unknowns_before = unknowns;
        to_slot(3);
        #(0.1 * CLOCK_PERIOD);
        rst_n = 1'b0;
        check_cleared(0.2);
        rst_n = 1'b1;
        released_from_reset();
        for (int p = 0; p < 4; p++) run_period(1'b0, -300);
        report("short reset pulse", $sformatf("0.2 ns pulse, %0d unknown samples", unknowns - unknowns_before));

        $display("%0d cases passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
