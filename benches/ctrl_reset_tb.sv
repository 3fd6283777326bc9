`timescale 1ns/1ps
module ctrl_reset_tb;
    logic clk = 0;
    logic rst_n = 1'bx;
    logic cmp1 = 1'bx, rdy1 = 1'bx, cmp2 = 1'bx, rdy2 = 1'bx;
    logic sample1, tp1, shift, ra_rst, ra_amp, samp2, tp2, clk_c1, clk_c2, dvalid, undec;
    logic [3:0] d1;
    logic [4:0] d2;
    logic [7:0] dout;
    kaudra_ctrl dut (.*);

    always #6.25 clk = ~clk;

    wire [27:0] outputs = {sample1, tp1, d1, shift, ra_rst, ra_amp, samp2, tp2, d2,
                           clk_c1, clk_c2, dout, dvalid, undec};

    int checks = 0, unknowns = 0;
    string phase = "power-up";
    task automatic look();
        checks++;
        if ($isunknown(outputs)) begin
            unknowns++;
            $display("unknown output in %s at %0t: %b", phase, $time, outputs);
        end
    endtask

    // comparators: unknown while the logic is in reset, seeded decisions after
    int unsigned lfsr = 32'hace1;
    function automatic bit next_bit();
        lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
        return lfsr[0];
    endfunction
    always @(posedge clk_c1) if (rst_n === 1'b1) #0.3 cmp1 = next_bit();
    always @(posedge clk_c2) if (rst_n === 1'b1) #0.3 cmp2 = next_bit();

    // every half clock, 3 ns after each edge
    always @(clk) if (rst_n !== 1'bx) #3 look();

    initial begin
        // reset asserted from an unknown level with the inputs unknown
        #1.7 rst_n = 0;
        #0.1 look();
        phase = "reset";
        #80;

        // release off an edge, then convert with defined decisions
        rdy1 = 1; rdy2 = 1; cmp1 = 0; cmp2 = 0;
        #1.1 rst_n = 1;
        phase = "converting";
        repeat (8 * 40) @(posedge clk);

        // reset again mid-conversion, inputs unknown again
        #4.4 rst_n = 0;
        cmp1 = 1'bx; cmp2 = 1'bx; rdy1 = 1'bx; rdy2 = 1'bx;
        #0.1 look();
        phase = "second reset";
        repeat (10) @(posedge clk);
        rdy1 = 1; rdy2 = 1; cmp1 = 1; cmp2 = 1;
        #2.2 rst_n = 1;
        phase = "converting again";
        repeat (8 * 20) @(posedge clk);

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end
endmodule
