// -----------------------------------------------------------------------------
// pj_mod_model.sv: bit-exact integer model of the modulator
// -----------------------------------------------------------------------------
package pj_mod_model;

    localparam int WORD_MIN       = -512;
    localparam int WORD_MAX       = 511;
    localparam int FULL_SCALE     = 1024;
    localparam int STEERED_SLOTS  = 4;
    localparam int DITHER_PEAK    = 63;
    localparam int LFSR_SEED      = 'hACE1;
    localparam int LFSR_MASK      = 'hFFFF;
    localparam int ACC_RESET      = -1;

    // -------------------------------------------------------------------------
    // Word and dither
    // -------------------------------------------------------------------------
    function automatic int margin(input int word);
        return (word - WORD_MIN < WORD_MAX - word) ? word - WORD_MIN : WORD_MAX - word;
    endfunction

    // Smallest shift that brings the dither's peak (63 >> shift) within the margin
    function automatic int dither_shift(input int word);
        int shift;
        shift = 0;
        while ((DITHER_PEAK >> shift) > margin(word)) shift++;
        return shift;
    endfunction

    // d = 2 (lfsr mod 64) - 63, its magnitude shifted near the ends, sign kept
    function automatic int dither(input int lfsr, input int word);
        int full;
        int magnitude;
        if (margin(word) == 0) return 0;
        full      = 2 * (lfsr % 64) - DITHER_PEAK;
        magnitude = (full < 0 ? -full : full) >> dither_shift(word);
        return full < 0 ? -magnitude : magnitude;
    endfunction

    // x^16 + x^14 + x^13 + x^11 + 1, shifting towards bit 15
    function automatic int lfsr_step(input int lfsr);
        int feedback;
        feedback = ((lfsr >> 15) ^ (lfsr >> 13) ^ (lfsr >> 12) ^ (lfsr >> 10)) & 1;
        return ((lfsr << 1) & LFSR_MASK) | feedback;
    endfunction

    // -------------------------------------------------------------------------
    // Loop state
    // -------------------------------------------------------------------------
    class modulator;
        int acc;
        int lfsr;

        function new();
            reset();
        endfunction

        function void reset();
            acc  = ACC_RESET;
            lfsr = LFSR_SEED;
        endfunction

        // y = (acc >= 0), acc <- acc + u + 512 - 1024 y
        function bit slot(input int word);
            bit y;
            int u;
            y    = (acc >= 0);
            u    = word + dither(lfsr, word);
            acc  = acc + u + FULL_SCALE / 2 - (y ? FULL_SCALE : 0);
            lfsr = lfsr_step(lfsr);
            return y;
        endfunction

        // STEER of slots 0 to 3 (bit k = slot k) for the word sampled one period back
        function logic [3:0] period(input bit mode, input int word);
            logic [3:0] bits;
            bit         y;
            if (mode) return word[3:0];

            // Icarus 13 crashes when slot() is an operand inside this loop, so
            // its result goes through y first.
            for (int k = 0; k < STEERED_SLOTS; k++) begin
                y       = this.slot(word);
                bits[k] = y;
            end
            return bits;
        endfunction
    endclass

endpackage
