// Properties of kuwen_agc proved with SymbiYosys (kuwen_agc.sby). The analog chain is an
// environment the solver chooses: any slicer sequence, any wake code and threshold (held), and a
// constant input level, i.e. a window of ladder entries [lo_edge, hi_edge] that the level
// comparators report (above hi_edge: lvl_hi; below lo_edge: lvl_lo), at least one entry wide (the
// references wider than the largest ladder step, README). Reset is low in the first cycle only.
module kuwen_agc_props #(parameter integer CODE_W = 5) (
    input wire clk,
    input wire rst_n,
    input wire slice,
    input wire [15:0] wake_code,
    input wire [4:0] wake_thr,
    input wire [4:0] lo_edge,          // the window, in ladder entries, held (below)
    input wire [4:0] hi_edge
);
    localparam integer IDX_W = 5;
    `include "kuwen_agc_ladder.vh"
    localparam integer TOP = ladder_len(CODE_W) - 1;

    wire comp_clk, det_rst, wake, bit_stb, bit_val;
    wire [CODE_W-1:0] g1, g2;
    wire [IDX_W-1:0] gain_idx;
    wire lvl_hi = gain_idx > hi_edge;
    wire lvl_lo = gain_idx < lo_edge;

    kuwen_agc #(.CODE_W(CODE_W), .IDX_W(IDX_W)) dut (
        .clk, .rst_n, .slice, .lvl_hi, .lvl_lo, .wake_code, .wake_thr, .comp_clk, .g1, .g2,
        .det_rst, .wake, .gain_idx, .bit_stb, .bit_val);

    reg init = 1'b1;
    always @(posedge clk) init <= 1'b0;
    always @(*) begin
        assume(lo_edge <= hi_edge);
        assume(hi_edge <= TOP[IDX_W-1:0]);
        if (init) assume(!rst_n);
        else assume(rst_n);       // one reset, at the start (resets later: the testbench)
    end
    // the input level, the wake code and the threshold are held from the first cycle on
    reg [15:0] code_q;
    reg [4:0] thr_q, lo_q, hi_q;
    always @(posedge clk) begin
        code_q <= wake_code;
        thr_q <= wake_thr;
        lo_q <= lo_edge;
        hi_q <= hi_edge;
        if (!init) begin
            assume(wake_code == code_q);
            assume(wake_thr == thr_q);
            assume(lo_edge == lo_q);
            assume(hi_edge == hi_q);
        end
    end

    // bits decided since reset (saturating)
    reg [5:0] n_bits;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) n_bits <= 6'd0;
        else if (bit_stb && n_bits != 6'd63) n_bits <= n_bits + 6'd1;

    // the ladder entry's codes
    integer n1_i, n2_i;
    always @(*) begin
        n1_i = ladder_n1(CODE_W, {27'd0, gain_idx});
        n2_i = ladder_n2(CODE_W, {27'd0, gain_idx});
    end

    reg [IDX_W-1:0] idx_q;
    reg past_valid = 1'b0;
    always @(posedge clk) begin
        past_valid <= rst_n;
        idx_q <= gain_idx;
    end
    wire in_window   = (gain_idx >= lo_edge) && (gain_idx <= hi_edge);
    wire was_inside  = (idx_q >= lo_edge) && (idx_q <= hi_edge);

`ifndef WAKE_ONLY
    always @(*) if (rst_n && !init) begin
        // 1. the gain code stays in range: a ladder entry, and both stages' codes are its pair
        assert(gain_idx <= TOP[IDX_W-1:0]);
        assert(g1 == n1_i[CODE_W-1:0] && g2 == n2_i[CODE_W-1:0]);
        assert(g1 != {CODE_W{1'b0}} && g2 != {CODE_W{1'b0}});
    end
`endif
`ifndef AGC_ONLY
    // 2. wake only after 16 bits (the 16th decision raises wake and bit_stb together)
    always @(*) if (rst_n && !init)
        if (wake) assert(n_bits >= 6'd16 || (n_bits == 6'd15 && bit_stb));
`endif
`ifndef WAKE_ONLY
    always @(posedge clk) if (past_valid && rst_n && !init) begin
        // 3. no hunting with a constant input: inside the window the code stays; outside, it
        //    never moves away from the window
        if (was_inside) assert(in_window);
        if (idx_q > hi_edge) assert(gain_idx <= idx_q);
        if (idx_q < lo_edge) assert(gain_idx >= idx_q);
    end
`endif
endmodule
