// Monwin thermometer-to-binary encoder.
//
// therm[k-1] is unit comparator k's output (1 when Vin >= T_k), k = 1..63. It changes only at
// clk_u, 1.0-1.6 ns after clk rises (architecture "Timing of one period"), so the register below
// has at least 4 ns of setup at 125 MS/s and a hold margin of about t_d.
//
// 1. Bubble correction: therm_c[k] = maj(therm[k-1], therm[k], therm[k+1]); below index 0 the
//    missing neighbour is 1 (every comparator under the lowest one would read 1), above index 62
//    it is 0. A clean thermometer code passes unchanged; a lone wrong bit is removed.
// 2. Ones-count of the corrected word (design review DR-7): a bubble moves the code only by the
//    bits it holds, and a word that lies bitwise between two clean codes (a step caught with
//    skewed group clocks) counts to a code between them. A one-hot ROM would OR two codes instead.
//    The count is a tree of adders: eight 8-bit counts, then three levels of pairwise sums.
// 3. Output register on clk rising: dout changes one clock after the sample.
//
// No reset: dout is undefined until the first clk edge; benches discard the first conversions.

`timescale 1ns / 1ps

module encoder (
    input  logic        clk,
    input  logic [62:0] therm,
    output logic [5:0]  dout
);

    // Word padded with the end neighbours: ext[0] = 1 (below therm[0]), ext[64] = 0 (above
    // therm[62]), ext[k+1] = therm[k].
    logic [64:0] ext;
    logic [62:0] therm_c;
    assign ext = {1'b0, therm, 1'b1};

    always_comb begin
        for (int k = 0; k < 63; k++)
            therm_c[k] = (ext[k] & ext[k+1]) | (ext[k+1] & ext[k+2]) | (ext[k] & ext[k+2]);
    end

    // Ones-count: eight 8-bit group counts (0..8, 4 bits; the last group has 7 bits), then
    // pairwise sums of 5 and 6 bits; the total is at most 63 and fits in 6 bits.
    logic [63:0] word;
    assign word = {1'b0, therm_c};

    logic [3:0] grp [8];
    always_comb begin
        for (int g = 0; g < 8; g++) begin
            grp[g] = '0;
            for (int i = 0; i < 8; i++)
                grp[g] = grp[g] + 4'(word[8*g+i]);
        end
    end

    logic [4:0] pair [4];
    logic [5:0] quad [2];
    logic [5:0] count;
    always_comb begin
        for (int p = 0; p < 4; p++)
            pair[p] = 5'(grp[2*p]) + 5'(grp[2*p+1]);
        for (int q = 0; q < 2; q++)
            quad[q] = 6'(pair[2*q]) + 6'(pair[2*q+1]);
        count = quad[0] + quad[1];
    end

    always_ff @(posedge clk)
        dout <= count;

endmodule

// Shell for ngspice d_cosim only (never synthesised): Icarus's bridge to ngspice (ivlng) carries
// at most 32 bits a port, so therm enters as two ports. In port order the bits run
// therm[62] .. therm[0], the same order as the d_cosim element's pins therm63 .. therm1.
module encoder_cosim (
    input  logic        clk,
    input  logic [30:0] therm_hi,   // therm[62:32]
    input  logic [31:0] therm_lo,   // therm[31:0]
    output logic [5:0]  dout
);
    encoder u_encoder (.clk(clk), .therm({therm_hi, therm_lo}), .dout(dout));
endmodule
