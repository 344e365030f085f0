// -----------------------------------------------------------------------------
// pj_model_bench.sv: pj_mod driving the real-number core model
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module pj_model_bench;

    localparam realtime CLOCK_PERIOD = 2.5;
    localparam realtime RESET_AT     = 5.6;

    logic              clk   = 1'b0;
    logic              rst_n = 1'b0;
    logic              mode  = 1'b1;
    logic signed [9:0] jw    = '0;
    logic              steer;
    logic              clr;
    logic              sync;
    logic              clkout;
    real               delay_ps;
    int                edges;

    bit                word_modes [$];
    logic signed [9:0] word_values [$];
    int                period = 0;
    int                out_file;

    pj_mod modulator (
        .CLK   (clk),
        .RST_N (rst_n),
        .MODE  (mode),
        .JW    (jw),
        .STEER (steer),
        .CLR   (clr),
        .SYNC  (sync)
    );

    pj_model core (
        .CLK      (clk),
        .STEER    (steer),
        .CLR      (clr),
        .CLKOUT   (clkout),
        .delay_ps (delay_ps),
        .edges    (edges)
    );

    // -------------------------------------------------------------------------
    // Words and output file
    // -------------------------------------------------------------------------
    initial begin
        string path;
        string line;
        int    file;
        int    count;
        int    number;
        int    word_mode;
        int    word;
        string extra;

        if (!$value$plusargs("words=%s", path)) $fatal(1, "pj_model_bench: no +words=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "pj_model_bench: cannot open %s", path);
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            count = $sscanf(line, "%d %d %s", word_mode, word, extra);
            if (count != 2 || word_mode < 0 || word_mode > 1 || word < -512 || word > 511)
                $fatal(1, "pj_model_bench: %s line %0d is not \"mode word\": %s", path, number, line);
            word_modes.push_back(word_mode[0]);
            word_values.push_back(word[9:0]);
        end
        $fclose(file);
        if (word_modes.size() == 0) $fatal(1, "pj_model_bench: %s holds no word", path);

        if (!$value$plusargs("out=%s", path)) $fatal(1, "pj_model_bench: no +out=FILE given");
        out_file = $fopen(path, "w");
        if (out_file == 0) $fatal(1, "pj_model_bench: cannot write %s", path);
        $fwrite(out_file, "period delay_ps\n");
    end

    // -------------------------------------------------------------------------
    // Clock, reset and word sequence
    // -------------------------------------------------------------------------
    always #(CLOCK_PERIOD / 2) clk = ~clk;

    initial #(RESET_AT) rst_n = 1'b1;

    // Word k is presented at the first rising edge that sees SYNC of period k,
    // as in the cosimulation wrapper, so it shapes period k + 1.
    always @(posedge clk) begin
        if (rst_n && sync) begin
            mode   <= word_modes[period < word_modes.size() ? period : word_modes.size() - 1];
            jw     <= word_values[period < word_values.size() ? period : word_values.size() - 1];
            period <= period + 1;
            if (period > word_modes.size() + 1) begin
                $fclose(out_file);
                $finish;
            end
        end
    end

    // the edge of period k comes after its own SYNC has advanced the count to k + 1
    always @(posedge clkout) begin
        if (edges > 0) $fwrite(out_file, "%0d %.6f\n", period - 1, delay_ps);
    end

endmodule
