// kuwen_agc: AGC of the two cascaded gain stages and the 16-bit wake-code correlator of the
// 1 kbit/s OOK wake-up receiver. One clock (CLK_HZ = 32 kHz), one asynchronous active-low reset,
// no latches, no initial blocks: synthesized with Yosys (read_slang) onto sky130_fd_sc_hd.
//
// Timing. comp_clk = clk / 2 = 16 kHz clocks the dynamic comparators (16 decisions per bit): they
// decide on its rising edge and hold their latched outputs; the logic samples them at the clk edge
// that ends comp_clk's high phase, half a comparator period (31 us) after the decision.
//
// Bits. The slicer's samples carry the bit timing: a change of the slicer output marks a bit edge
// (phase 0); with no edge the phase runs on modulo 16. A bit is decided at phase DEC_PH by the
// majority of the seven samples at phases DEC_PH-6..DEC_PH (the middle of the bit, after the
// stage's and the comparator's delay). When the slicer toggles on noise and no phase lasts, a
// decision is forced FORCE_AT samples after the last one: the AGC keeps judging the level.
//
// AGC. The level comparators say whether the envelope detector's output is above the window's
// upper reference (lvl_hi) or below its lower one (lvl_lo). Per bit window (decision to decision):
//   over  = lvl_hi in at least two samples  -> gain down (fast attack)
//   under = lvl_lo in every sample          -> gain up
//   else                                    -> hold: the window between the references is the
//                                              hysteresis; it must be wider than the largest
//                                              ladder step (then every constant input has a code
//                                              inside it, and no constant input makes it hunt).
// Moves are taken at a bit decision only, so the stages switch between two decisions, with the
// rest of the bit and the whole next one to settle; and only at a bit decided 0, when the input
// sits at its baseline and the switched bank plates move no signal charge (a move taken during a
// one would shift the AC-coupled stage's baseline by the switched capacitance times the signal,
// for the pseudo-resistor's 80 ms). A move up is also taken after UP_WAIT under-window windows
// with no 0 decided: a signal too small for the slicer to read; and a move down after as many
// over-window windows with no 0 decided: a signal so large that the clipping stages hold their
// output's baseline above the slicer's level (seen with the 0-30 dB stage at 200 mVpp). The search: moves in one
// direction double the step (1, 2, 4, 8 ladder entries); after the first reversal the target
// lies within the last step, and every further move halves it (binary search down to 1); a bit
// window inside the window ends the search. det_rst clears the detector for one comparator period
// after a move down (it would hold the higher peak); HOLD_BITS windows are not judged after a move.
//
// Wake. Decided bits shift into a 16-bit register; once 16 bits have been received since reset,
// wake rises (and stays until reset) when at most wake_thr bits differ from wake_code and the
// level is locked (the last judged window inside it, or over it at the lowest gain; no move
// since): on noise alone the level is under the window and the slicer's random bits cannot wake it.
// wake_code[15] is the first bit sent.
module kuwen_agc #(
    parameter integer CODE_W    = 5,   // bank bits of one gain stage (5: gain n/2, n = 1..31)
    parameter integer IDX_W     = 5,   // ladder index width (the gain plan's 18 entries)
    parameter integer HOLD_BITS = 0,   // bit windows not judged after a gain move (detector attack)
    parameter integer UP_WAIT   = 2,   // over- or under-window windows with no 0 decided before a move
    parameter integer DEC_PH    = 10,  // phase of the bit decision (0 = the bit's edge)
    parameter integer FORCE_AT  = 20,  // samples after a decision that force the next one
    parameter [IDX_W-1:0] RESET_IDX = {IDX_W{1'b1}}  // entry after reset (above the top: the top gain,
                                                      // where an idle receiver listens)
) (
    input  wire              clk,
    input  wire              rst_n,
    input  wire              slice,       // data slicer: stage output above mid level
    input  wire              lvl_hi,      // detector above the window's upper reference
    input  wire              lvl_lo,      // detector below the window's lower reference
    input  wire [15:0]       wake_code,
    input  wire [4:0]        wake_thr,    // bits that may differ (0..16)
    output reg               comp_clk,
    output reg  [CODE_W-1:0] g1,          // first stage's bank code
    output reg  [CODE_W-1:0] g2,          // second stage's bank code
    output reg               det_rst,
    output reg               wake,
    output reg  [IDX_W-1:0]  gain_idx,    // ladder entry (0 = lowest gain)
    output reg               bit_stb,     // one clk at each bit decision
    output reg               bit_val
);
    `include "kuwen_agc_ladder.vh"
    localparam integer LEN = ladder_len(CODE_W);
    localparam integer TOP_I = LEN - 1;
    localparam [IDX_W-1:0] TOP = TOP_I[IDX_W-1:0];
    localparam [IDX_W-1:0] IDX0 = (RESET_IDX > TOP) ? TOP : RESET_IDX;
    localparam integer IDX0_I = {{(32-IDX_W){1'b0}}, IDX0};
    localparam integer N1_0 = ladder_n1(CODE_W, IDX0_I);
    localparam integer N2_0 = ladder_n2(CODE_W, IDX0_I);

    // the gain plan's ladder, one code pair per entry (a ROM in gates)
    wire [IDX_W-1:0]  idx_next;
    reg  [CODE_W-1:0] rom1, rom2;
    integer e;
    /* verilator lint_off UNUSEDSIGNAL */   // the plan's codes as integers; CODE_W bits are used
    integer n1_e, n2_e;
    /* verilator lint_on UNUSEDSIGNAL */
    always @(*) begin
        rom1 = {CODE_W{1'b0}};
        rom2 = {CODE_W{1'b0}};
        for (e = 0; e < LEN; e = e + 1) begin
            n1_e = ladder_n1(CODE_W, e);
            n2_e = ladder_n2(CODE_W, e);
            if (idx_next == e[IDX_W-1:0]) begin
                rom1 = n1_e[CODE_W-1:0];
                rom2 = n2_e[CODE_W-1:0];
            end
        end
    end

    // ---- sampling and bit timing -------------------------------------------------------------
    wire smp = comp_clk;                  // this clk edge ends comp_clk's high phase
    reg        d_prev;
    reg  [3:0] ph;
    reg  [2:0] ones;
    wire       bit_edge = smp & (slice != d_prev);
    wire [3:0] ph_now   = bit_edge ? 4'd0 : ph + 4'd1;
    reg  [4:0] since;                     // samples since the last decision
    wire [4:0] since_now = since + 5'd1;
    // a decision at the bit's phase, or forced when no edge has set the phase for FORCE_AT
    // samples (a slicer that toggles on noise still gives the AGC one judgement per bit)
    wire       decide   = smp & (((ph_now == DEC_PH[3:0]) & (since_now >= 5'd8)) | (since_now >= FORCE_AT[4:0]));
    wire [2:0] ones_now = ((ph_now == DEC_PH[3:0] - 4'd6) ? 3'd0 : ones) + {2'b0, slice};
    wire       bit_now  = ones_now >= 3'd4;

    // ---- level per bit window ----------------------------------------------------------------
    reg  [1:0] hi_cnt;
    reg        lo_all;
    wire [1:0] hi_cnt_now = (hi_cnt == 2'd3) ? 2'd3 : hi_cnt + {1'b0, lvl_hi};
    wire       over  = hi_cnt_now >= 2'd2;
    wire       under = lo_all & lvl_lo;

    // ---- AGC state ---------------------------------------------------------------------------
    reg  [1:0] hold;                      // bit windows still not judged
    reg  [1:0] up_run;                    // under-window windows in a row
    reg  [1:0] down_run;                  // over-window windows in a row
    reg  [3:0] last_step;                 // ladder entries of the last move
    reg        last_up;                   // direction of the last move
    reg        searching;                 // moves since the window was left (last_up meaningful)
    reg        bracketed;                 // a reversal since: the target lies within the last step

    wire judge      = decide & (hold == 2'd0);
    wire want_down  = judge & over & (gain_idx != {IDX_W{1'b0}});
    wire want_up    = judge & ~over & under & (gain_idx != TOP);
    wire [1:0] up_run_now = want_up ? ((up_run == 2'd3) ? 2'd3 : up_run + 2'd1) : 2'd0;
    wire [1:0] down_run_now = want_down ? ((down_run == 2'd3) ? 2'd3 : down_run + 2'd1) : 2'd0;
    // moves at a bit decided 0 (the input at its baseline); a move up also after UP_WAIT
    // under-window windows with no 0 decided (too small a signal for the slicer to read), and a
    // move down after as many over-window windows with no 0 decided: a signal so large that the
    // stages clip holds their outputs' baseline above the slicer's level, so no bit reads 0
    wire move_down  = want_down & (~bit_now | (down_run_now >= UP_WAIT[1:0]));
    wire move_up    = want_up & (~bit_now | (up_run_now >= UP_WAIT[1:0]));
    wire move       = move_down | move_up;
    wire reversal   = searching & (last_up != move_up);
    wire [3:0] half = (last_step == 4'd1) ? 4'd1 : {1'b0, last_step[3:1]};
    wire [3:0] step_now = ~searching        ? 4'd1
                        : (bracketed | reversal) ? half
                        : (last_step == 4'd8) ? 4'd8 : {last_step[2:0], 1'b0};
    wire [IDX_W:0] up_sum = {1'b0, gain_idx} + {{(IDX_W-3){1'b0}}, step_now};
    assign idx_next = move_up   ? ((up_sum > {1'b0, TOP}) ? TOP : up_sum[IDX_W-1:0])
                    : move_down ? ((gain_idx > {{(IDX_W-4){1'b0}}, step_now}) ? gain_idx - {{(IDX_W-4){1'b0}}, step_now}
                                                                               : {IDX_W{1'b0}})
                    : gain_idx;
    wire [IDX_W-1:0] idx_delta = move_up ? idx_next - gain_idx : gain_idx - idx_next;
    wire [3:0] step_taken = (idx_delta == {IDX_W{1'b0}}) ? 4'd1 : idx_delta[3:0];

    // ---- correlator --------------------------------------------------------------------------
    reg  [14:0] sr;                       // the last 15 bits; with the new one, 16
    reg  [4:0]  nbits;                    // bits received, saturating at 16
    wire [15:0] sr_now = {sr[14:0], bit_now};
    wire [15:0] diff   = sr_now ^ wake_code;
    reg  [4:0]  n_diff;
    integer k;
    always @(*) begin
        n_diff = 5'd0;
        for (k = 0; k < 16; k = k + 1)
            n_diff = n_diff + {4'd0, diff[k]};
    end
    wire full_now = (nbits == 5'd16) | (nbits == 5'd15);
    // the signal's level is inside the window: the last judged window was neither over nor under,
    // with no move since. Noise alone leaves the detector under the window at the top gain, so
    // the correlator cannot wake on noise's random bits (README: false wakes).
    reg  locked;
    wire match    = decide & full_now & (n_diff <= wake_thr) & locked;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_clk  <= 1'b0;
            d_prev    <= 1'b0;
            ph        <= 4'd0;
            since     <= 5'd0;
            ones      <= 3'd0;
            hi_cnt    <= 2'd0;
            lo_all    <= 1'b1;
            hold      <= 2'd0;
            up_run    <= 2'd0;
            down_run  <= 2'd0;
            last_step <= 4'd1;
            last_up   <= 1'b0;
            searching <= 1'b0;
            bracketed <= 1'b0;
            gain_idx  <= IDX0;
            g1        <= N1_0[CODE_W-1:0];
            g2        <= N2_0[CODE_W-1:0];
            det_rst   <= 1'b1;          // the detector starts empty
            sr        <= 15'd0;
            nbits     <= 5'd0;
            wake      <= 1'b0;
            locked    <= 1'b0;
            bit_stb   <= 1'b0;
            bit_val   <= 1'b0;
        end else begin
            comp_clk <= ~comp_clk;
            bit_stb  <= decide;
            // gain codes are registered from the index: the banks see one clean change per move
            g1 <= rom1;
            g2 <= rom2;
            if (smp) begin
                d_prev <= slice;
                ph     <= ph_now;
                ones   <= ones_now;
                since  <= decide ? 5'd0 : since_now;
                det_rst <= 1'b0;
                if (decide) begin
                    bit_val <= bit_now;
                    hi_cnt  <= 2'd0;
                    lo_all  <= 1'b1;
                    sr      <= sr_now[14:0];
                    if (nbits != 5'd16) nbits <= nbits + 5'd1;
                    if (match) wake <= 1'b1;
                    if (hold != 2'd0) hold <= hold - 2'd1;
                    // locked: the last judged window inside the references, or over them at the
                    // lowest gain (an input above the range is a signal too, and cannot be brought
                    // lower); under them at the top gain is what noise alone gives: never locked
                    if (move | (judge & under) | (judge & over & (gain_idx != {IDX_W{1'b0}}))) locked <= 1'b0;
                    else if (judge) locked <= 1'b1;
                    up_run <= move ? 2'd0 : up_run_now;
                    down_run <= move ? 2'd0 : down_run_now;
                    if (move) begin
                        gain_idx  <= idx_next;
                        last_step <= step_taken;  // short of step_now where the ladder ends
                        last_up   <= move_up;
                        searching <= 1'b1;
                        bracketed <= bracketed | reversal;
                        hold      <= HOLD_BITS[1:0];
                        det_rst   <= move_down;   // forget the higher peak; up: the next one lifts it
                    end else if (judge & ~over & ~under) begin
                        searching <= 1'b0;       // inside the window: the next move starts at 1
                        bracketed <= 1'b0;
                    end
                end else begin
                    hi_cnt <= hi_cnt_now;
                    lo_all <= under;
                end
            end
        end
    end
endmodule
