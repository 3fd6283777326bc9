`timescale 1ns/1ps
module ctrl_timing_tb;
    logic rst_n;
    logic clk = 0, cmp1 = 0, rdy1 = 1, cmp2 = 0, rdy2 = 1;
    logic sample1, tp1, shift, ra_rst, ra_amp, samp2, tp2, clk_c1, clk_c2, dvalid, undec;
    logic [3:0] d1;
    logic [4:0] d2;
    logic [7:0] dout;
    kaudra_ctrl dut (.*);

    always #6.25 clk = ~clk;

    // reset: released off an edge, asserted again mid-conversion later
    localparam real t_release = 53.3;
    localparam real t_second = 1500.4;
    localparam real t_second_release = 1541.9;
    int reset_checks = 0;
    bit first = 1;

    int passed = 0, failed = 0;
    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin failed++; $display("FAIL %s at %0t", what, $time); end
    endtask

    // ideal converter: input of the frame being sampled, residue of the last
    real vin_now, vin_s1, resid;
    real vin_list [0:11] = '{-1.1953125, -0.7546875, -0.5953125, -0.2578125, 0.0046875,
                             0.0140625, 0.6046875, 1.1671875, 1.3, -1.3, 0.0046875, 0.5};
    int  want [0:11];
    function automatic int ideal_code(real v);
        int c;
        c = $floor((v + 1.2) / (2.4 / 256));
        if (c < 0) c = 0;
        if (c > 255) c = 255;
        return c;
    endfunction

    // comparators answer right after their clock rises, from the live trial levels
    always @(posedge clk_c1) #0.2 cmp1 = vin_s1 > 0.075 * (2.0 * d1 - 16.0);
    always @(posedge clk_c2) #0.2 cmp2 = (8.0 * resid - 0.6) > (0.075 * d2 - 1.2);

    // half-clock index h: 2k in the high half of c_k, 2k+1 in its low half
    int h;
    function automatic bit in_set(int hh, int lo, int hi);
        return (hh >= lo) && (hh <= hi);
    endfunction

    int frame = 0, nout = 0, k;
    initial begin
        for (k = 0; k < 12; k++) want[k] = ideal_code(vin_list[k]);
        vin_now = vin_list[0];
        rst_n = 0;
        #(t_release) rst_n = 1;
        forever begin
            @(posedge clk); #3;
            if (!rst_n) continue;
            h = 2 * dut.ph;
            check(sample1 == (h <= 3), $sformatf("sample1 h=%0d", h));
            check(tp1 == sample1, "tp1");
            check(ra_rst == (h <= 11), $sformatf("ra_rst h=%0d", h));
            check(ra_amp == (h == 12), $sformatf("ra_amp h=%0d", h));
            check(samp2 == in_set(h, 10, 13) && tp2 == samp2, $sformatf("samp2 h=%0d", h));
            check(clk_c1 == 0 && clk_c2 == 0, "comparator clocks low in high half");
            if (frame > 0 && !first) check(shift == (h >= 12 || h <= 3), $sformatf("shift h=%0d", h));
            @(negedge clk); #3;
            if (!rst_n) continue;
            h = 2 * dut.ph + 1;
            check(sample1 == (h == 15 || h <= 3), $sformatf("sample1 h=%0d", h));
            check(ra_rst == (h == 15 || h <= 11), $sformatf("ra_rst h=%0d", h));
            check(clk_c1 == in_set(h, 5, 11), $sformatf("clk_c1 h=%0d", h));
            check(clk_c2 == (h == 15 || h <= 7), $sformatf("clk_c2 h=%0d", h));
        end
    end

    // reset state, with the clock running
    always #1.7 if (!rst_n && $realtime > 0.5) begin
        reset_checks++;
        check(sample1 && tp1, "reset: stage 1 tracking");
        check(ra_rst && !ra_amp, "reset: amplifier in reset");
        check(samp2 && tp2, "reset: stage-2 plates on the bus and VR");
        check(!clk_c1 && !clk_c2, "reset: comparators idle");
        check(d1 == 0 && !shift && d2 == 0 && !dvalid, "reset: registers cleared");
    end

    // a second reset mid-conversion, then the timing table again
    initial begin
        #(t_second) rst_n = 0;
        #0.01 check(sample1 && tp1 && ra_rst && !ra_amp && samp2 && tp2,
                    "reset state at once on rst_n falling");
        #(t_second_release - t_second - 0.01) rst_n = 1;
    end
    always @(posedge rst_n) first = 1;
    always @(posedge clk) if (rst_n && dut.ph == 3'd6) first <= 0;

    // each analog control changes once at most, and only on a clock or reset edge
    realtime t_edge = -1.0;
    always @(clk or rst_n) t_edge = $realtime;
    task automatic edge_check(input string name, inout realtime t_last);
        check($realtime == t_edge, {name, " changes off an edge"});
        check($realtime != t_last, {name, " glitch"});
        t_last = $realtime;
    endtask
    realtime t_s1 = -1, t_rr = -1, t_ra = -1, t_s2 = -1, t_c1 = -1, t_c2 = -1;
    always @(sample1) edge_check("sample1", t_s1);
    always @(ra_rst)  edge_check("ra_rst", t_rr);
    always @(ra_amp)  edge_check("ra_amp", t_ra);
    always @(samp2)   edge_check("samp2", t_s2);
    always @(clk_c1)  edge_check("clk_c1", t_c1);
    always @(clk_c2)  edge_check("clk_c2", t_c2);

    // sampling instants and the residue handed to stage 2
    always @(posedge clk) if (rst_n) begin
        if (dut.ph == 3'd1) vin_s1 = vin_now;                    // c2 rising: stage 1 samples
        if (dut.ph == 3'd6) resid = vin_s1 - 0.075 * (2.0 * dut.d1_hold - 16.0);  // c7 rising
        if (dut.ph == 3'd5) begin                                // c6: next frame's input
            frame++;
            if (frame < 12) vin_now = vin_list[frame];
        end
    end

    // undecided comparator: in frame 10, stage 1's last decision is withheld
    always @(posedge clk) if (frame == 10 && dut.ph == 3'd4) rdy1 <= 0;
    always @(posedge clk) if (dut.ph == 3'd5) rdy1 <= 1;

    always @(posedge clk) if (dvalid) begin
        #1;
        if (nout < 12) begin
            if (nout == 10) begin
                // bit 0 of stage 1 forced to 0 and flagged: code within 16 below
                check(undec == 1, "undecided flagged");
            end else begin
                check(dout == want[nout], $sformatf("code %0d: got %0d want %0d", nout, dout, want[nout]));
                check(undec == 0, "no undecided flag");
            end
        end
        nout++;
    end

    initial begin
        #(t_second_release + 100 * 3);
        check(nout >= 12, "twelve codes out");
        check(reset_checks > 40, "reset state checked");
        $display("reset checks %0d", reset_checks);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
