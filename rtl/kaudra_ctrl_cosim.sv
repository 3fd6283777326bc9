// kaudra_ctrl_cosim: the d_cosim wrapper of kaudra_ctrl for ngspice (Icarus).
// One input vector and one output vector, because a co-simulator may reorder
// ports; Icarus maps a bracketed node list onto a vector most significant bit
// first, so the decks list the nodes in the order given here.
`timescale 1ns/1ps
module kaudra_ctrl_cosim (
    input  logic [5:0]  vin,   // {clk, rst_n, cmp1, rdy1, cmp2, rdy2}
    output logic [27:0] vout   // {sample1, tp1, d1[3:0], shift, ra_rst, ra_amp,
                               //  samp2, tp2, d2[4:0], clk_c1, clk_c2,
                               //  dout[7:0], dvalid, undec}
);
    logic sample1, tp1, shift, ra_rst, ra_amp, samp2, tp2, clk_c1, clk_c2, dvalid, undec;
    logic [3:0] d1;
    logic [4:0] d2;
    logic [7:0] dout;
    kaudra_ctrl u_ctrl (
        .clk(vin[5]), .rst_n(vin[4]), .cmp1(vin[3]), .rdy1(vin[2]),
        .cmp2(vin[1]), .rdy2(vin[0]),
        .sample1, .tp1, .d1, .shift, .ra_rst, .ra_amp, .samp2, .tp2, .d2,
        .clk_c1, .clk_c2, .dout, .dvalid, .undec);
    assign vout = {sample1, tp1, d1, shift, ra_rst, ra_amp, samp2, tp2, d2,
                   clk_c1, clk_c2, dout, dvalid, undec};
endmodule
