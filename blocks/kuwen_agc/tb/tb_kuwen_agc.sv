// Logic testbench of kuwen_agc (Verilator --binary --timing). The analog chain is modelled at the
// level the logic sees it: the second stage's output amplitude is the input's plus the ladder
// gain (from the g1, g2 codes the DUT drives: gain n1 n2 / 4), a peak detector that follows a
// one-bit within ATTACK samples and holds over zeros (det_rst clears it), two level comparators
// against the window's references, and a slicer that reads the bit after EDGE_DELAY samples and,
// below its sensitivity, a fixed or random level. Every check prints FAIL and the run ends
// with a non-zero exit on any.
`timescale 1ns / 1ns
module tb_kuwen_agc;
    parameter integer CODE_W = 5;
    parameter integer SETTLE_BOUND = 16;      // bits, the README's stated bound
    parameter integer RESET_SETTLE_BOUND = 14; // bits from reset (the top gain), any level: the
                                               // co-simulation's preamble is one bit longer
    localparam integer IDX_W = 5;
    localparam integer CLK_HALF = 15625;          // 32 kHz
    localparam real TARGET_DB = 20.0 * 0.434294482 * $ln(0.5);   // 0.5 Vpp
    localparam real UPPER_DB = TARGET_DB + 1.6;    // window references of the model
    localparam real LOWER_DB = TARGET_DB - 1.6;

    reg clk = 0, rst_n = 0;
    reg slice = 0, lvl_hi = 0, lvl_lo = 1;
    reg [15:0] wake_code = 16'hB38E;
    reg [4:0] wake_thr = 5'd2;
    wire comp_clk, det_rst, wake, bit_stb, bit_val;
    wire [CODE_W-1:0] g1, g2;
    wire [IDX_W-1:0] gain_idx;

    kuwen_agc #(.CODE_W(CODE_W), .IDX_W(IDX_W)) dut (
        .clk, .rst_n, .slice, .lvl_hi, .lvl_lo, .wake_code, .wake_thr, .comp_clk, .g1, .g2,
        .det_rst, .wake, .gain_idx, .bit_stb, .bit_val);

    always #CLK_HALF clk = ~clk;

    integer fails = 0;
    task automatic fail(input string what);
        fails = fails + 1;
        $display("FAIL %s (t = %0t)", what, $time);
    endtask

    // ---- the analog model, one step per comparator decision (rising comp_clk) ----------------
    real in_db = -60.0;           // input amplitude, dB re 1 Vpp
    real det_db = -200.0;         // detector output, dB re 1 Vpp of the stage's output
    integer attack = 4;           // samples a one-bit takes to bring the detector up
    integer edge_delay = 1;       // samples from a bit edge to the slicer's change
    integer low_mode = 0;         // slicer below its sensitivity: 0 reads 0, 1 reads 1, 2 random
    real slicer_min_db = -40.0;   // slicer sensitivity (10 mVpp at the stage's output)
    bit random_data = 0;          // slicer driven by noise only (no signal)
    bit tx [0:511];               // the bits sent
    integer nbits_tx = 0;
    integer samples_per_bit = 16;
    integer sample_no = 0;        // comparator decisions since the record started
    integer phase0 = 0;           // decision at which bit 0 starts
    integer seed = 7;

    function automatic real gain_db(input integer n1, input integer n2);
        gain_db = 20.0 * 0.434294482 * $ln(n1 * n2 / 4.0);
    endfunction

    function automatic real out_db();
        out_db = in_db + gain_db(int'(g1), int'(g2));
    endfunction

    function automatic bit sent(input integer s);
        integer b;
        b = (s - phase0) / samples_per_bit;
        if (s < phase0 || b >= nbits_tx) sent = 0;
        else sent = tx[b];
    endfunction

    always @(posedge comp_clk) begin
        bit now_bit, seen;
        now_bit = sent(sample_no);
        if (det_rst) det_db = -200.0;
        if (now_bit) begin
            // first-order attack in dB steps: within `attack` samples of a one
            if (det_db < out_db() - 0.01)
                det_db = (det_db < out_db() - 40.0) ? out_db() - 40.0 + 40.0 / attack : det_db + (out_db() - det_db) / attack * 2.0;
            if (det_db > out_db()) det_db = out_db();
        end
        lvl_hi <= det_db > UPPER_DB;
        lvl_lo <= det_db < LOWER_DB;
        seen = sent(sample_no - edge_delay);
        if (random_data) slice <= 1'($urandom % 2);
        else if (out_db() >= slicer_min_db) slice <= seen;
        else slice <= (low_mode == 2) ? 1'($urandom % 2) : low_mode[0];
        sample_no = sample_no + 1;
    end

    // ---- checks that hold at every clock ------------------------------------------------------
    integer n1_exp, n2_exp, i_stb = 0;
    bit last_bit = 0;
    always @(posedge clk) if (rst_n) begin
        if (gain_idx > 17) fail($sformatf("gain index %0d out of the ladder", gain_idx));
        if (bit_stb) last_bit = bit_val;
    end
    // a move down happens only after a bit decided 0; every move at a bit decision
    reg [IDX_W-1:0] idx_q;
    bit starting = 0;
    always @(posedge clk) begin
        if (rst_n && !starting && gain_idx != idx_q) begin
            if (!bit_stb) fail("gain moved away from a bit decision");
            if (gain_idx < idx_q && bit_val) fail("gain moved down after a bit decided 1");
        end
        idx_q <= gain_idx;
    end

    always @(posedge bit_stb) if (verbose)
        $display("   bit %b idx %0d hi %b lo %b det %.1f out %.1f hold %0d step %0d", bit_val, gain_idx,
                 lvl_hi, lvl_lo, det_db, out_db(), dut.hold, dut.last_step);

    // ---- stimuli ------------------------------------------------------------------------------
    task automatic reset_dut(input integer start_idx);
        rst_n = 0;
        repeat (2) @(posedge clk);
        // the start code: force the index (the RTL resets to the top; starts elsewhere are the
        // state after a previous packet), then let it run
        #1 rst_n = 1;
        if (start_idx >= 0) begin
            starting = 1;
            force dut.gain_idx = start_idx[IDX_W-1:0];
            @(posedge clk); #1 release dut.gain_idx;
            @(posedge clk); #1 starting = 0;
        end
        sample_no = 0;
        det_db = -200.0;
    endtask

    task automatic frame(input integer pre_bits, input bit [15:0] code, input integer post_bits);
        integer k;
        nbits_tx = 0;
        for (k = 0; k < pre_bits; k++) begin tx[nbits_tx] = k % 2 == 0; nbits_tx++; end
        for (k = 15; k >= 0; k--) begin tx[nbits_tx] = code[k]; nbits_tx++; end
        for (k = 0; k < post_bits; k++) begin tx[nbits_tx] = k % 2 == 0; nbits_tx++; end
    endtask

    task automatic run_bits(input integer n);
        repeat (n * samples_per_bit) @(posedge comp_clk);
    endtask

    // settling from every start code at every input level: bits until the last move, the output
    // inside 0.5 Vpp +-2 dB after it, and no move in the 40 bits after it (no hunting)
    integer worst_settle = 0;
    bit verbose = 0;
    task automatic settle_case(input real level_db, input integer start_idx, input integer lm);
        integer last_move, k, moves_after;
        reg [IDX_W-1:0] prev;
        in_db = level_db;
        low_mode = lm;
        phase0 = 3;
        frame(60, 16'h0000, 60);            // alternating preamble: the settling record
        reset_dut(start_idx);
        last_move = 0;
        prev = gain_idx;
        for (k = 1; k <= 60; k++) begin
            run_bits(1);
            if (gain_idx != prev) last_move = k;
            prev = gain_idx;
        end
        moves_after = 0;
        for (k = 1; k <= 40; k++) begin
            run_bits(1);
            if (gain_idx != prev) moves_after++;
            prev = gain_idx;
        end
        if (verbose) $display("  level %.1f start %0d: idx %0d out %.2f", level_db, start_idx, gain_idx, out_db());
        if (moves_after != 0)
            fail($sformatf("level %.1f dB start %0d: %0d moves after settling (hunting)", level_db, start_idx, moves_after));
        if (out_db() > TARGET_DB + 2.0 || out_db() < TARGET_DB - 2.0)
            fail($sformatf("level %.1f dB start %0d: output %.2f dB re 1 Vpp outside 0.5 Vpp +-2 dB", level_db, start_idx, out_db()));
        if (last_move > worst_settle) begin
            worst_settle = last_move;
            $display("  settling %0d bits: level %.1f dB, start %0d, slicer mode %0d, end entry %0d", last_move, level_db, start_idx, lm, gain_idx);
        end
    endtask

    // the wake correlator: sent code at distance d from the programmed one
    task automatic wake_case(input integer d, input integer thr, input integer ph, input bit expect_wake,
                             input integer spb, input real level_db = TARGET_DB - 30.0);
        bit [15:0] sent_code;
        integer k;
        sent_code = wake_code;
        for (k = 0; k < d; k++) sent_code[(k * 5 + 3) % 16] = ~sent_code[(k * 5 + 3) % 16];
        wake_thr = thr[4:0];
        in_db = level_db;           // the gain settles in the preamble
        phase0 = ph;
        samples_per_bit = spb;
        frame(24, sent_code, 4);
        reset_dut(-1);
        run_bits(24 + 16 + 4 + 2);
        if (wake !== expect_wake)
            fail($sformatf("wake %b for a code at distance %0d, threshold %0d, phase %0d, %0d samples/bit",
                           wake, d, thr, ph, spb));
        samples_per_bit = 16;
    endtask

    // records of 40 decided bits from reset, counting those that woke
    task automatic count_wakes(input integer n, output integer woke);
        woke = 0;
        for (int t = 0; t < n; t++) begin
            reset_dut(-1);
            repeat (40) @(posedge bit_stb);
            @(posedge clk);
            woke += wake;
        end
    endtask

    integer lv, st, lm, d, thr, ph, n_false, trials;
    real level;
    initial begin
        if ($value$plusargs("one_level=%d", lv)) begin
            // one settling case, traced: +one_level=<dB above 2 mV> +one_start=<entry> +one_mode=<0..2>
            verbose = 1;
            void'($value$plusargs("one_start=%d", st));
            void'($value$plusargs("one_mode=%d", lm));
            settle_case(20.0 * 0.434294482 * $ln(2e-3) + lv, st, lm);
            $finish;
        end
        verbose = 0;
        // 1. settling: every start code, input 2..200 mVpp in 1 dB steps, slicer below its
        //    sensitivity reading 0, 1 or noise
        for (lv = 0; lv <= 40; lv++) begin
            level = 20.0 * 0.434294482 * $ln(2e-3) + lv;
            for (st = 0; st < 18; st++)
                settle_case(level, st, (lv + st) % 3);
        end
        $display("settling: worst %0d bits from any start code, 2..200 mVpp in 1 dB steps", worst_settle);
        if (worst_settle > SETTLE_BOUND) fail($sformatf("settling took %0d bits, stated bound %0d", worst_settle, SETTLE_BOUND));

        // 1b. settling from reset (the top gain, where a receiver listens) at every 0.25 dB of
        //     2..200 mVpp and every slicer mode: the bound the co-simulation's preamble is sized by
        worst_settle = 0;
        for (lv = 0; lv <= 160; lv++) begin
            level = 20.0 * 0.434294482 * $ln(2e-3) + 0.25 * lv;
            for (lm = 0; lm < 3; lm++)
                settle_case(level, -1, lm);
        end
        $display("settling from reset: worst %0d bits, 2..200 mVpp in 0.25 dB steps", worst_settle);
        if (worst_settle > RESET_SETTLE_BOUND)
            fail($sformatf("settling from reset took %0d bits, stated bound %0d", worst_settle, RESET_SETTLE_BOUND));

        // 2. wake: distance 0..thr wakes, thr+1 does not; thresholds 0, 2, 4; bit phases; the
        //    bit clock 1 sample slow and fast over the record
        for (thr = 0; thr <= 4; thr += 2)
            for (d = 0; d <= thr + 1; d++)
                wake_case(d, thr, 5, d <= thr, 16);
        for (ph = 0; ph < 16; ph += 3) wake_case(0, 0, ph, 1, 16);
        // an input above the range: the lowest gain, over the window, still wakes
        wake_case(0, 2, 5, 1, 16, TARGET_DB - gain_db(4, 2) + 4.0);
        wake_case(0, 0, 2, 1, 15);
        wake_case(0, 0, 2, 1, 17);
        wake_case(3, 2, 2, 0, 17);

        // 3. wake never before 16 bits: threshold 16 accepts any code, so wake rises at the 16th
        //    decided bit and not one earlier (the level held inside the window at the top gain)
        frame(400, 16'h0000, 0);
        phase0 = 3;
        wake_thr = 5'd16;
        random_data = 1;
        reset_dut(-1);
        in_db = TARGET_DB - gain_db(int'(g1), int'(g2));
        repeat (15) @(posedge bit_stb);
        @(posedge clk); @(posedge clk);
        if (wake) fail("wake before 16 bits");
        @(posedge bit_stb); @(posedge clk); @(posedge clk);
        if (!wake) fail("threshold 16 did not wake at the 16th bit");

        // 4. random slicer data with the level inside the window, threshold 2: false wakes over 200
        //    records of 40 bits against the binomial rate (137 / 65536 per bit position after the
        //    16th); then noise alone (the level under the window): no wake at all
        wake_thr = 5'd2;
        trials = 200;
        count_wakes(trials, n_false);
        $display("random bits in the window: %0d false wakes in %0d records of 40 bits (binomial expectation %.2f)",
                 n_false, trials, trials * (1.0 - (1.0 - 137.0 / 65536.0) ** 24));
        if (n_false < 3 || n_false > 25) fail("false-wake rate of random data not the binomial figure");
        in_db = -120.0;
        count_wakes(trials, n_false);
        $display("noise alone (under the window): %0d wakes in %0d records of 40 bits", n_false, trials);
        if (n_false != 0) fail("wake on noise alone");
        random_data = 0;

        // 5. reset in the middle of a frame: index back to the top, wake cleared
        in_db = TARGET_DB - 20.0;
        frame(24, wake_code, 4);
        reset_dut(-1);
        run_bits(44);
        if (!wake) fail("no wake before the mid-frame reset");
        rst_n = 0; #100;
        if (wake || gain_idx != 17) fail("reset did not clear wake and return to the top gain");
        rst_n = 1;

        if (fails == 0) $display("PASS tb_kuwen_agc CODE_W=%0d", CODE_W);
        else $display("FAILED %0d checks", fails);
        $finish;
    end
    final if (fails != 0) $fatal(1, "tb_kuwen_agc failed");
endmodule
