`timescale 1ns/1ps

// Frame sequencer and SAR register of kagtac. A 4-bit counter on the rising
// cclk edge walks the 16 cycles of a frame, and the controls that change in
// mid-cycle come from falling-edge flops that are ANDed with rising-edge ones,
// so every output switches from one flop edge and never glitches. The first
// frame after reset keeps the integrator in reset and auto-zero, and every
// later frame arms the edge path, transfers, samples and runs one conversion.
module sar_logic (
    input  logic       cclk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       wopen,
    input  logic       wlive,
    output logic       arm,
    output logic       sh,
    output logic       rs,
    output logic       cmr,
    output logic       pre,
    output logic       top,
    output logic       trk,
    output logic       clkc,
    output logic [9:0] hi,
    output logic [9:0] lo,
    output logic [9:0] code,
    output logic       valid
);

    // Reset synchronizer
    logic [1:0] sync;
    logic       run;

    always_ff @(posedge cclk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // Frame counter
    // live is low through the first frame after reset, which holds the
    // integrator in reset and auto-zero and arms nothing.
    logic [3:0] cycle, next_cycle;
    logic       live, next_live;

    assign next_cycle = cycle + 4'd1;
    assign next_live  = live | (cycle == 4'd15);

    always_ff @(posedge cclk or negedge run)
        if (!run) begin
            cycle <= 4'd0;
            live  <= 1'b0;
        end else begin
            cycle <= next_cycle;
            live  <= next_live;
        end

    // Rising-edge phase flops
    logic arm_q, sh_p, rs_p, pre_p, top_p, converting;

    always_ff @(posedge cclk or negedge run)
        if (!run) begin
            arm_q      <= 1'b0;
            sh_p       <= 1'b1;
            rs_p       <= 1'b1;
            pre_p      <= 1'b0;
            top_p      <= 1'b0;
            converting <= 1'b0;
        end else begin
            arm_q      <= next_live && next_cycle == 4'd0;
            sh_p       <= !next_live || next_cycle != 4'd0;
            rs_p       <= next_live ? (next_cycle >= 4'd6 && next_cycle <= 4'd14) : next_cycle != 4'd15;
            pre_p      <= next_live && next_cycle >= 4'd1 && next_cycle <= 4'd6;
            top_p      <= next_live && next_cycle >= 4'd1 && next_cycle <= 4'd5;
            converting <= (live && next_cycle >= 4'd7) || (converting && next_cycle == 4'd0);
        end

    // Falling-edge phase flops
    // The hold frame ends like every other frame (rs opens at 15.0 and sh at
    // 15.5), so the first armed frame starts from a normal auto-zero.
    logic sh_n, rs_n, pre_n, top_n, trk_q;

    always_ff @(negedge cclk or negedge run)
        if (!run) begin
            sh_n  <= 1'b1;
            rs_n  <= 1'b1;
            pre_n <= 1'b1;
            top_n <= 1'b0;
            trk_q <= 1'b0;
        end else begin
            sh_n  <= cycle != 4'd15;
            rs_n  <= live ? (cycle >= 4'd6 && cycle <= 4'd14) : cycle != 4'd15;
            pre_n <= cycle != 4'd6;
            top_n <= live && cycle >= 4'd1 && cycle <= 4'd5;
            trk_q <= live && cycle >= 4'd1 && cycle <= 4'd5;
        end

    assign arm = arm_q;
    assign sh  = sh_p & sh_n;
    assign rs  = rs_p & rs_n;
    assign pre = pre_p & pre_n;
    assign top = top_p & top_n;
    assign trk = trk_q;

    // CMFB refresh
    // cmr moves the refresh capacitors to vcm and vcr in the first half of
    // every reset cycle, which gives the SC-CMFB a DC loop while rs is high.
    // The enable changes only while cclk is low, and the last pulse ends at
    // 14.5, half a cycle before rs opens. The enable is set in reset, so cmr
    // follows cclk while rst_n is low and through the hold frame.
    logic cmr_en;

    always_ff @(negedge cclk or negedge run)
        if (!run) cmr_en <= 1'b1;
        else      cmr_en <= (!live || cycle >= 4'd6) && cycle <= 4'd13;

    assign cmr = cmr_en & cclk;

    // Comparator clock
    // converting changes only on the rising edge, while ~cclk is low, so the
    // gate cannot clip a pulse.
    assign clkc = converting & ~cclk;

    // SAR register
    // The bit under trial in cycle n (7 to 15, then 0 of the next frame) is
    // 16 - n, and its decision is taken at the end of that cycle.
    logic [9:0] bits, next_bits;
    logic [3:0] trial;

    assign trial = 4'd0 - cycle;

    always_comb begin
        next_bits = bits;
        if (live && next_cycle == 4'd7) begin
            next_bits = 10'b10_0000_0000;
        end else if (converting) begin
            next_bits[trial] = cmp;
            if (trial != 4'd0) next_bits[trial - 4'd1] = 1'b1;
        end
    end

    // Window flags
    // wlive is the window level without arm, so the edge that ends arm still
    // sees it. wopen is held by the edge path until reset and is taken at 2.0.
    logic none, over;

    always_ff @(posedge cclk or negedge run)
        if (!run) begin
            none <= 1'b1;
            over <= 1'b0;
        end else begin
            if (next_cycle == 4'd1) over <= wlive;
            if (next_cycle == 4'd2) none <= !wopen;
        end

    always_ff @(posedge cclk or negedge run)
        if (!run) begin
            bits  <= 10'd0;
            hi    <= 10'd0;
            lo    <= 10'd0;
            code  <= 10'd0;
            valid <= 1'b0;
        end else begin
            bits  <= next_bits;
            valid <= converting && cycle == 4'd0;
            if (converting && cycle == 4'd0)
                code <= over ? 10'h3ff : none ? 10'd0 : next_bits;
            if ((live && next_cycle >= 4'd7) || (converting && next_cycle == 4'd0)) begin
                hi <= next_bits;
                lo <= ~next_bits;
            end else begin
                hi <= 10'd0;
                lo <= 10'd0;
            end
        end

endmodule
