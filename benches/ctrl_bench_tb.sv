`timescale 1ns/1ps
module ctrl_bench_tb;
    logic clk = 0, rst_n = 0;
    logic cmp1 = 0, rdy1 = 1, cmp2 = 0, rdy2 = 1;
    logic sample1, tp1, shift, ra_rst, ra_amp, samp2, tp2, clk_c1, clk_c2, dvalid, undec;
    logic [3:0] d1;
    logic [4:0] d2;
    logic [7:0] dout;
    kaudra_ctrl dut (.*);

    always #6.25 clk = ~clk;

    // the model's decisions, one conversion a line
    localparam int MAX = 4096;
    logic [3:0] dec1 [MAX], ready1 [MAX];
    logic [4:0] dec2 [MAX], ready2 [MAX];
    int code [MAX], undecided [MAX];
    int total = 0;

    initial begin
        string path;
        int fd, n;
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while (total < MAX) begin
            n = $fscanf(fd, "%b %b %b %b %d %d\n", dec1[total], ready1[total], dec2[total],
                        ready2[total], code[total], undecided[total]);
            if (n != 6) break;
            total++;
        end
        $fclose(fd);
        if (total == 0) $fatal(1, "no vectors in %s", path);
    end

    // stage 1 decides in clocks 2..5 of its conversion, stage 2 in clock 7
    // and clocks 0..3 of the next; an unready decision answers 1 to test the mask
    int conv1 = -1, conv2 = -1;
    always @(posedge clk_c1) begin
        int bit_index;
        if (dut.ph == 3'd2) conv1++;
        bit_index = dut.ph - 2;
        #0.3;
        if (conv1 < total) begin
            rdy1 = ready1[conv1][3 - bit_index];
            cmp1 = rdy1 ? dec1[conv1][3 - bit_index] : 1'b1;
        end
    end
    always @(posedge clk_c2) begin
        int bit_index;
        if (dut.ph == 3'd7) conv2 = conv1;
        bit_index = (dut.ph == 3'd7) ? 0 : dut.ph + 1;
        #0.3;
        if (conv2 >= 0 && conv2 < total) begin
            rdy2 = ready2[conv2][4 - bit_index];
            cmp2 = rdy2 ? dec2[conv2][4 - bit_index] : 1'b1;
        end else begin
            rdy2 = 1'b1;
            cmp2 = 1'b0;
        end
    end

    // every output code against the model's
    int checked = 0, failures = 0;
    always @(negedge clk) if (dvalid && checked < total) begin
        if (dout !== code[checked][7:0] || undec !== undecided[checked][0]) begin
            failures++;
            if (failures <= 20)
                $display("conversion %0d: code %0d undec %b, the model gives %0d undec %0d",
                         checked, dout, undec, code[checked], undecided[checked]);
        end
        checked++;
    end

    initial begin
        #50.3 rst_n = 1;
        wait (total > 0);
        repeat (8 * (total + 3)) @(posedge clk);
        if (checked != total) begin
            $display("only %0d of %0d codes came out", checked, total);
            failures += total - checked;
        end
        $display("checks = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
