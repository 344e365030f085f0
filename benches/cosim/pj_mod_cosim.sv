// -----------------------------------------------------------------------------
// pj_mod_cosim.sv: pj_mod with its bench words for d_cosim
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

// Icarus runs at the finest precision of its modules. At 1 ps the times that
// d_cosim passes in and out were rounded, which moved STEER's edges by 0.26 ps
// from period to period and RAMP's crossing by up to 0.04 ps.

// Port order matters: d_cosim maps its input vector onto CLK, RST_N and its
// output vector onto STEER, CLR, SYNC in the order declared here.
module pj_mod_cosim (
    input  logic CLK,
    input  logic RST_N,
    output logic STEER,
    output logic CLR,
    output logic SYNC
);

`include "pj_words.svh"

    logic              mode;
    logic signed [9:0] jw;
    int                period;

    // Word k is presented at the first rising edge that sees SYNC of period k
    // (the edge that opens slot 1), so pj_mod samples it in slot 7 and it
    // shapes period k + 1.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            mode   <= 1'b1;
            jw     <= '0;
            period <= 0;
        end else if (SYNC) begin
            {mode, jw} <= word_at(period);
            period     <= period + 1;
        end
    end

    pj_mod modulator (
        .CLK   (CLK),
        .RST_N (RST_N),
        .MODE  (mode),
        .JW    (jw),
        .STEER (STEER),
        .CLR   (CLR),
        .SYNC  (SYNC)
    );

endmodule
