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
    logic        [2:0]  dither_shift;
    logic               dither_off;
    logic        [15:0] lfsr;
    logic signed [6:0]  dither;
    logic               dither_carry;
    logic        [10:0] v;
    logic        [10:0] acc;
    logic               acc_keep_top;
    logic               acc_carry_in;
    logic               steer_from_sum;
    logic               last_slot;
    logic               clear_half;

    assign next_slot = slot + 3'd1;

    // -------------------------------------------------------------------------
    // Dither
    // -------------------------------------------------------------------------
    // Dither is twice the LFSR's low six bits minus 63, an odd value from -63
    // to +63 with zero mean, so the ones density stays (JW + 512)/1024. The
    // LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 16'hACE1) shifts left, steps at
    // the edges that open slots 0 to 3 of a modulator period, and each slot
    // takes its dither from the state before its own step.
    //
    // Near either end of the word range the dither's magnitude is shifted right
    // until its peak fits the distance to that end, and at the ends it is zero.
    // JW + dither then never leaves -512..+511, so JW = -512 gives exactly no
    // ones. The magnitude is shifted, not the signed value, because an
    // arithmetic shift rounds towards minus infinity and would pull the mean
    // below zero. The shift is set when the word is sampled.
    //
    // A negative dither d is held as n = d - 1 = ~|d| with a carry c = 1 (a
    // positive one as n = d, c = 0), and ~|d| >>> shift equals ~(|d| >> shift).
    // The shift then needs no negation, and c enters a later adder as its
    // carry-in.
    logic        [15:0] lfsr_next;
    logic signed [6:0]  dither_now;
    logic signed [6:0]  dither_next;
    logic               dither_carry_next;

    assign lfsr_next = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

    function automatic logic signed [6:0] dither_part(input logic [5:0] state,
                                                     input logic [2:0] shift,
                                                     input logic       off);
        logic signed [6:0] part;
        part = {~state[5], state[4:0], state[5]};
        return off ? 7'sd0 : part >>> shift;
    endfunction

    assign dither_now        = dither_part(lfsr[5:0], dither_shift, dither_off);
    assign dither_next       = dither_part(lfsr_next[5:0], dither_shift, dither_off);
    assign dither_carry_next = ~lfsr_next[5] & ~dither_off;

    // Distance of a word to the nearer end of the range
    function automatic logic [9:0] range_margin(input logic [9:0] word);
        logic [9:0] from_low;
        from_low = {~word[9], word[8:0]};
        return from_low[9] ? ~from_low : from_low;
    endfunction

    function automatic logic [2:0] shift_for(input logic [9:0] margin);
        if (margin >= 10'd63) return 3'd0;
        if (margin >= 10'd31) return 3'd1;
        if (margin >= 10'd15) return 3'd2;
        if (margin >= 10'd7)  return 3'd3;
        if (margin >= 10'd3)  return 3'd4;
        return 3'd5;
    endfunction

    // -------------------------------------------------------------------------
    // Accumulator step
    // -------------------------------------------------------------------------
    // With a in -1024..+1023 and y = (a >= 0), a - 1024 y equals a[9:0] - 1024.
    // acc therefore holds a[9:0] and, in bit 10, the decision y, and every
    // step is acc[9:0] + v with the carry out as the next decision.
    //
    // The step of slot k is taken at the edge that opens slot k + 1. For slots
    // 1 to 3, v = w + d (w = JW + 512) is added one edge ahead from the
    // registered dither.
    // Slot 0 is split because its shift is known only from the slot-7 edge. The
    // slot-0 edge loads acc with a[9:0] + w + c and v with n >>> shift, and the
    // slot-1 edge adds the two as 11-bit values.
    //
    // acc loads the sum on every edge to keep an enable mux out of the loop.
    // v is zero and bit 10 is kept in pattern mode and in slots 4 to 7, so the
    // step of slot 3 and its decision are held for slot 0. The adder's controls
    // (acc_keep_top, acc_carry_in) and the STEER select are registered one
    // edge ahead, so no slot decode reaches the carry chain.
    logic        [9:0]  word_offset;
    logic        [9:0]  word_dithered;
    logic        [10:0] acc_sum;

    assign word_offset   = {~word_jw[9], word_jw[8:0]};
    assign word_dithered = word_offset + {{3{dither[6]}}, dither} + {9'd0, dither_carry};

    assign acc_sum       = {acc[10] & acc_keep_top, acc[9:0]} + v + {10'd0, acc_carry_in};

    // -------------------------------------------------------------------------
    // Slot counter, word sample, STEER and SYNC
    // -------------------------------------------------------------------------
    // Reset parks the counter in slot 7 with the word set to pattern 0000, so
    // the first CLK edge opens slot 0 of a period with no ones and no CLR.
    //
    // The accumulator resets to a = -1 (acc = 1023, y = 0), not 0. For a
    // constant input x = u + 512 the loop stays within a = x - 1024 to x - 1,
    // and -1 is the one state inside that range for every x. A start at 0 lies
    // outside it for JW = -512 (x = 0) and puts a one in slot 0 of the first
    // modulator period.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            slot           <= 3'd7;
            word_mode      <= 1'b1;
            word_jw        <= '0;
            dither_shift   <= 3'd0;
            dither_off     <= 1'b0;
            lfsr           <= 16'hACE1;
            dither         <= '0;
            dither_carry   <= 1'b0;
            v              <= '0;
            acc            <= 11'd1023;
            acc_keep_top   <= 1'b1;
            acc_carry_in   <= 1'b0;
            steer_from_sum <= 1'b0;
            STEER          <= 1'b0;
            SYNC           <= 1'b0;
            last_slot      <= 1'b0;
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

            if (!word_mode && !next_slot[2])
                lfsr <= lfsr_next;

            // Step inputs
            dither       <= dither_next;
            dither_carry <= dither_carry_next;

            if (next_slot == 3'd7)
                v <= MODE ? 11'd0 : {1'b0, ~JW[9], JW[8:0]};
            else if (word_mode || next_slot[2])
                v <= '0;
            else if (next_slot == 3'd0)
                v <= 11'(dither_now);
            else
                v <= {1'b0, word_dithered};

            acc <= acc_sum;

            // Controls of the next edge
            if (next_slot == 3'd7) begin
                acc_keep_top <= MODE;
                acc_carry_in <= !MODE && !lfsr[5] && range_margin(JW) != 10'd0;
            end else begin
                acc_keep_top <= word_mode || next_slot == 3'd0 || next_slot[2];
                acc_carry_in <= 1'b0;
            end
            steer_from_sum <= !word_mode && (next_slot <= 3'd2);

            // Decisions
            if (steer_from_sum)
                STEER <= acc_sum[10];
            else if (next_slot[2])
                STEER <= 1'b0;
            else if (word_mode)
                STEER <= word_jw[next_slot[1:0]];
            else
                STEER <= acc[10];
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
