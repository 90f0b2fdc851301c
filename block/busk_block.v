// busk routed block
`default_nettype none

module busk_block (
    input  wire       CK,
    input  wire       SE,
    input  wire       SI,
    input  wire       LOAD,
    input  wire [7:0] SEED,
    output wire [7:0] STATE,
    output wire       SO
);

    wire       CLK;
    wire       CLKB;
    wire [7:0] next;

    // Step a Fibonacci LFSR (x^8 + x^6 + x^5 + x^4 + 1), or load a seed
    wire feedback = STATE[7] ^ STATE[5] ^ STATE[4] ^ STATE[3];
    assign next = LOAD ? SEED : {STATE[6:0], feedback};

    // Drive the clock pair of the column
    busk_clkdrv driver (
        .CK(CK),
        .CLK(CLK),
        .CLKB(CLKB)
    );

    // Stack the state register, bit 0 first in the scan chain, with the
    // upper four bits at X2 drive
    busk_sdff_1 bit0 (.D(next[0]), .SI(SI), .SE(SE), .CLK(CLK), .CLKB(CLKB), .Q(STATE[0]));
    busk_sdff_1 bit1 (.D(next[1]), .SI(STATE[0]), .SE(SE), .CLK(CLK), .CLKB(CLKB), .Q(STATE[1]));
    busk_sdff_1 bit2 (.D(next[2]), .SI(STATE[1]), .SE(SE), .CLK(CLK), .CLKB(CLKB), .Q(STATE[2]));
    busk_sdff_1 bit3 (.D(next[3]), .SI(STATE[2]), .SE(SE), .CLK(CLK), .CLKB(CLKB), .Q(STATE[3]));
    busk_sdff_2 bit4 (.D(next[4]), .SI(STATE[3]), .SE(SE), .CLK(CLK), .CLKB(CLKB), .Q(STATE[4]));
    busk_sdff_2 bit5 (.D(next[5]), .SI(STATE[4]), .SE(SE), .CLK(CLK), .CLKB(CLKB), .Q(STATE[5]));
    busk_sdff_2 bit6 (.D(next[6]), .SI(STATE[5]), .SE(SE), .CLK(CLK), .CLKB(CLKB), .Q(STATE[6]));
    busk_sdff_2 bit7 (.D(next[7]), .SI(STATE[6]), .SE(SE), .CLK(CLK), .CLKB(CLKB), .Q(STATE[7]));

    assign SO = STATE[7];

endmodule

`default_nettype wire
