// -----------------------------------------------------------------------------
// pj_mod.sv: delta-sigma modulator and slot timing
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pj_mod (
    input  logic              CLK,
    input  logic              RST_N,
    input  logic              MODE,
    input  logic signed [9:0] JW,
    output logic              STEER,
    output logic              CLR,
    output logic              SYNC
);

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    logic        [2:0]  slot;
    logic        [2:0]  next_slot;
    logic               word_mode;
    logic signed [9:0]  word_jw;
    logic signed [11:0] acc;
    logic        [15:0] lfsr;
    logic               last_slot;
    logic               clear_half;

    assign next_slot = slot + 3'd1;

    // -------------------------------------------------------------------------
    // Dithered modulator step
    // -------------------------------------------------------------------------
    // Dither is the LFSR's low seven bits minus 64 (-64 to +63). The LFSR is a
    // 16-bit Fibonacci register, x^16 + x^14 + x^13 + x^11 + 1, seeded 16'hACE1
    // by reset. It shifts left and takes bit15 ^ bit13 ^ bit12 ^ bit10 into
    // bit 0. In a modulator slot the decision, the accumulator update and the
    // LFSR step share one CLK edge, and the dither used is the one from the
    // LFSR state before that step. The LFSR holds in pattern mode and in
    // slots 4 to 7.
    //
    // Within 64 codes of either end of the word range the dither is shifted
    // right until its peak fits the distance to that end, and it is zero at the
    // ends themselves. JW + dither then never leaves -512..+511, so no clamp
    // shifts the mean and JW = -512 gives exactly no ones. The shift is set
    // when the word is sampled.
    logic signed [7:0]  dither;
    logic signed [7:0]  dither_used;
    logic        [2:0]  dither_shift;
    logic               dither_off;
    logic signed [11:0] input_word;
    logic               decision;
    logic signed [11:0] acc_next;
    logic        [15:0] lfsr_next;

    assign dither      = $signed({1'b0, lfsr[6:0]}) - 8'sd64;
    assign dither_used = dither_off ? 8'sd0 : (dither >>> dither_shift);
    assign input_word  = $signed({{2{word_jw[9]}}, word_jw}) + $signed({{4{dither_used[7]}}, dither_used});

    // Distance of a word to the nearer end of the range
    function automatic logic [9:0] range_margin(input logic [9:0] word);
        logic [9:0] from_low;
        from_low = {~word[9], word[8:0]};
        return from_low[9] ? ~from_low : from_low;
    endfunction

    function automatic logic [2:0] shift_for(input logic [9:0] margin);
        if (margin >= 10'd64) return 3'd0;
        if (margin >= 10'd32) return 3'd1;
        if (margin >= 10'd16) return 3'd2;
        if (margin >= 10'd8)  return 3'd3;
        if (margin >= 10'd4)  return 3'd4;
        if (margin >= 10'd2)  return 3'd5;
        return 3'd6;
    endfunction

    assign decision  = ~acc[11];
    assign acc_next  = acc + input_word + 12'sd512 - (decision ? 12'sd1024 : 12'sd0);
    assign lfsr_next = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

    // -------------------------------------------------------------------------
    // Slot counter, word sample, STEER and SYNC
    // -------------------------------------------------------------------------
    // Reset parks the counter in slot 7 with the word set to pattern 0000, so
    // the first CLK edge opens slot 0 of a period with no ones and no CLR.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            slot      <= 3'd7;
            word_mode <= 1'b1;
            word_jw   <= '0;
            dither_shift <= 3'd0;
            dither_off   <= 1'b0;
            acc       <= '0;
            lfsr      <= 16'hACE1;
            STEER     <= 1'b0;
            SYNC      <= 1'b0;
            last_slot <= 1'b0;
        end else begin
            slot      <= next_slot;
            SYNC      <= (next_slot == 3'd0);
            last_slot <= (next_slot == 3'd7);

            if (next_slot == 3'd7) begin
                word_mode    <= MODE;
                word_jw      <= JW;
                dither_shift <= shift_for(range_margin(JW));
                dither_off   <= (range_margin(JW) == 10'd0);
            end

            if (next_slot[2]) begin
                STEER <= 1'b0;
            end else if (word_mode) begin
                STEER <= word_jw[next_slot[1:0]];
            end else begin
                STEER <= decision;
                acc   <= acc_next;
                lfsr  <= lfsr_next;
            end
        end
    end

    // -------------------------------------------------------------------------
    // CLR, second half of slot 7
    // -------------------------------------------------------------------------
    // CLR is the AND of two flops that never change on the same edge, so it
    // cannot glitch. It rises at the falling edge inside slot 7 and falls at the
    // rising edge that opens slot 0. The path from last_slot to clear_half is a
    // half-cycle path.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            clear_half <= 1'b0;
        else
            clear_half <= last_slot;
    end

    assign CLR = last_slot & clear_half;

endmodule
