`timescale 1ns/1ps
module kaudra_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp1,     // comparator 1: 1 = input above the trial level
    input  logic       rdy1,     // comparator 1 decided
    input  logic       cmp2,     // comparator 2: 1 = residue above the trial level
    input  logic       rdy2,     // comparator 2 decided
    output logic       sample1,  // stage-1 bottom plates on the input
    output logic       tp1,      // stage-1 top plates on VCM
    output logic [3:0] d1,       // stage-1 CDAC bits (1 = P side on VREFP)
    output logic       shift,    // stage-1 half-LSB shift of the residue
    output logic       ra_rst,   // residue amplifier in reset
    output logic       ra_amp,   // residue amplifier amplifying
    output logic       samp2,    // stage-2 bottom plates on the RA output bus
    output logic       tp2,      // stage-2 top plates on VR
    output logic [4:0] d2,       // stage-2 CDAC bits
    output logic       clk_c1,   // comparator 1 clock (high = evaluate)
    output logic       clk_c2,   // comparator 2 clock (high = evaluate)
    output logic [7:0] dout,     // corrected code
    output logic       dvalid,   // dout is new (one clock)
    output logic       undec     // a comparator of this code was undecided
);
    logic [2:0] ph;               // clock index within the conversion
    logic [2:0] ph_next;
    assign ph_next = ph + 3'd1;

    // timing flops
    // While rst_n is low the reset values hold stage 1 tracking, the residue
    // amplifier in reset and the stage-2 plates on the amplifier's bus, so
    // every floating node of the core sits on VCM or VR through a closed
    // switch. Each control still leaves a flop or the OR of two overlapping
    // flops, so none can glitch.
    logic trk_n;                  // negedge: high from c7 falling to c0 falling
    logic trk_p;                  // high during c0, c1
    logic rst_p;                  // high during c0..c5
    logic en1, en2;               // comparator clock enables
    logic samp2_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph      <= 3'd0;
            trk_p   <= 1'b1;
            rst_p   <= 1'b1;
            ra_amp  <= 1'b0;
            samp2_q <= 1'b1;
            en1     <= 1'b0;
            en2     <= 1'b0;
        end else begin
            ph      <= ph_next;
            trk_p   <= (ph_next == 3'd0) || (ph_next == 3'd1);
            rst_p   <= (ph_next <= 3'd5);
            ra_amp  <= (ph_next == 3'd6);
            samp2_q <= (ph_next == 3'd5) || (ph_next == 3'd6);
            en1     <= (ph_next >= 3'd2) && (ph_next <= 3'd5);
            en2     <= (ph_next == 3'd7) || (ph_next <= 3'd3);
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) trk_n <= 1'b0;
        else        trk_n <= (ph == 3'd7);
    end

    // Overlapping flops: trk_n rises at c7 falling and falls at c0 falling,
    // trk_p holds from c0 rising to c2 rising, so their OR has no gap.
    assign sample1 = trk_n | trk_p;
    assign tp1     = sample1;     // top and bottom plates leave together; the
                                  // CDAC cell delays its bottom plates
    assign ra_rst  = trk_n | rst_p;
    assign samp2   = samp2_q;
    assign tp2     = samp2_q;     // cdac5 delays its bottom plates inside

    // Comparator clocks: the enables change just after CLK rises, while ~clk
    // is already low, so the AND has no glitch.
    assign clk_c1 = ~clk & en1;
    assign clk_c2 = ~clk & en2;

    // SAR registers
    logic bit1, bit2;
    assign bit1 = rdy1 & cmp1;    // undecided -> 0
    assign bit2 = rdy2 & cmp2;

    logic       und1, und2;       // undecided so far in this stage's conversion
    logic [3:0] d1_hold;          // stage-1 code, aligned with stage 2
    logic       und1_hold;
    logic       primed;           // a whole stage-1 conversion has happened

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d1 <= 4'd0; shift <= 1'b0; und1 <= 1'b0;
            d1_hold <= 4'd0; und1_hold <= 1'b0; primed <= 1'b0;
        end else begin
            case (ph)
                3'd1: begin d1 <= 4'b1000; shift <= 1'b0; und1 <= 1'b0; end
                3'd2: begin d1[3] <= bit1; d1[2] <= 1'b1; und1 <= und1 | ~rdy1; end
                3'd3: begin d1[2] <= bit1; d1[1] <= 1'b1; und1 <= und1 | ~rdy1; end
                3'd4: begin d1[1] <= bit1; d1[0] <= 1'b1; und1 <= und1 | ~rdy1; end
                3'd5: begin
                    d1[0]     <= bit1;
                    shift     <= 1'b1;
                    d1_hold   <= {d1[3:1], bit1};
                    und1_hold <= und1 | ~rdy1;
                    primed    <= 1'b1;
                end
                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d2 <= 5'd0; und2 <= 1'b0;
        end else begin
            case (ph)
                3'd6: begin d2 <= 5'b10000; und2 <= 1'b0; end
                3'd7: begin d2[4] <= bit2; d2[3] <= 1'b1; und2 <= und2 | ~rdy2; end
                3'd0: begin d2[3] <= bit2; d2[2] <= 1'b1; und2 <= und2 | ~rdy2; end
                3'd1: begin d2[2] <= bit2; d2[1] <= 1'b1; und2 <= und2 | ~rdy2; end
                3'd2: begin d2[1] <= bit2; d2[0] <= 1'b1; und2 <= und2 | ~rdy2; end
                3'd3: begin d2[0] <= bit2;                und2 <= und2 | ~rdy2; end
                default: ;
            endcase
        end
    end

    // correction and output register
    logic signed [9:0] sum;
    assign sum = $signed({2'b00, d1_hold, 4'b0000}) + $signed({5'b00000, d2}) - 10'sd8;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout <= 8'd0; dvalid <= 1'b0; undec <= 1'b0;
        end else begin
            dvalid <= (ph == 3'd4) && primed;
            if (ph == 3'd4) begin
                if (sum < 0)            dout <= 8'd0;
                else if (sum > 10'sd255) dout <= 8'd255;
                else                     dout <= sum[7:0];
                undec <= und1_hold | und2;
            end
        end
    end
endmodule
