`timescale 1ns/1ps
// kabel_ctrl_tb: Verilator bench of kabel-octa's first logic issue.
//
// Drives four kabel_ctrl instances from the same inputs (GAIN = 1, POL = +1;
// GAIN = 1, POL = -1; GAIN = 8, POL = +1, each with FRAC = 0, so that a
// decision moves the 14-bit word itself; and the product's GAIN = 1, POL =
// -1, FRAC = 5) and one kabel_sdm on its own, and
// prints one line per case, "case NAME: pass" or "case NAME: FAIL ...", then
// "kabel_ctrl_tb: P passed, N failed" and "failures = N", N the number of
// failed cases. Build and run:
// make -s -C tb run. A case that fails stays in and is counted.
//
// Cases
//   warm_preset      t = 0 and reset with warm: band and dac show the stored
//                    codes, osc_en 1, inj_en 0 (no injection in reset,
//                    design review F23); without warm: 16, 128, 0, 0;
//                    presets follow the inputs.
//   track_entry      release with warm at several words: TRACK on the third
//                    clk edge, word = warm_word; band never differs from
//                    warm_band; dac is warm_word[13:6] at release and, from
//                    the first clk edge on (the sigma-delta runs on the
//                    stored word while the synchroniser still holds RST),
//                    within the sigma-delta's bound around warm_word/64 and
//                    bit-exact against the model of its equations, across
//                    the TRACK entry; osc_en stays 1; inj_en is 0 up to the
//                    third edge and 1 from it, in every DUT.
//   track_dir        each sign sum (+4, +2, 0, -2, -4) moves the word by
//                    exactly POL*GAIN*s a cycle, for POL = +1 and -1 and
//                    GAIN = 1 and 8; the dac mean moves the same way.
//   word_sat_top     s driving the word up from 16378: it stops at 16383,
//                    never wraps; dac 255.
//   word_sat_bottom  s driving the word down from 5: it stops at 0; dac 0.
//   sdm_mean         warm words 0, 1, 31, 63, 64, 65, 4095, 8191, 8192,
//                    12345, 16319, 16320, 16383 held by s = 0: the dac mean
//                    over 4096 cycles equals min(word,16320)/64 within one
//                    word LSB (16320/64 = 255 is the top code; word/64 of
//                    16321..16383 lies above it and is printed beside it).
//   sdm_sweep        the lone kabel_sdm at every word 0..16383, 250 cycles
//                    each from a zero state: bit-exact against a wide-integer
//                    model of its equations, code within -1..+2 of
//                    floor(min(x,16320)/64), model state i1 within -63..63,
//                    mean over the 250 cycles within one LSB of
//                    min(x,16320)/64 (from a zero state a constant word's
//                    pattern closes after 128 cycles, so 250 is chosen to
//                    leave it open).
//   sdm_jumps        the lone kabel_sdm under 1,000,000 random inputs over
//                    0..16383 (en low one cycle in 997) and 100,000
//                    alternations 0/16383: bit-exact, state bounded, code
//                    within its bound.
//   sdm_shaping      tracking from 8192 under pseudo-random bb, 65,536
//                    cycles: spectrum of dac - word/64 (Blackman window) in
//                    bins 60..79 and 600..799; slope 40 +- 5 dB a decade.
//   idle_path        reset and release without warm: IDLE on the third edge,
//                    band 16, dac 128, osc_en 1, inj_en 0 for 2000 cycles
//                    under random bb.
//   reset_reassert   rst_n falls in TRACK: outputs show the preset at once
//                    (inj_en falls at once).
//   track_frac       the product's configuration (FRAC = 5): each sign sum
//                    moves the accumulator by exactly POL*GAIN*s a cycle,
//                    the word is its top 14 bits (so 32 cycles of s move the
//                    word by POL*s), and it saturates at 16383.96875 and at
//                    0 without wrapping.
//   inj_gate         warm, from TRACK: rst_n falls, is held three edges,
//                    rises for one edge (the synchroniser not yet through),
//                    falls for two, rises again. Every change of each DUT's
//                    inj_en is logged: exactly one fall, at rst_n's fall, and
//                    one rise, at the third clk edge after the last release;
//                    band never changes; dac changes only on clk edges or
//                    at a fall of rst_n, and matches the model edge by edge
//                    after the release.
// Every warm start (the cases that use warm_track: track_dir, word_sat_top,
// word_sat_bottom, sdm_mean, sdm_shaping, reset_reassert, track_frac,
// inj_gate) checks the entry as track_entry does (warm_check), in all four
// DUTs: band = warm_band and osc_en 1 throughout; dac = warm_word[13:6] up
// to the first clk edge after release, then the model's codes; inj_en 0 and
// state RST in reset and up to the third edge; from the third edge state
// TRACK and inj_en 1, band and dac going on unchanged.
module kabel_ctrl_tb;

  // ---------------------------------------------------------------- inputs
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        div_clk = 1'b0;
  logic [1:0]  div_state = 2'b00;
  logic [3:0]  bb = 4'b0011;
  logic        warm = 1'b1;
  logic [4:0]  warm_band = 5'd21;
  logic [13:0] warm_word = 14'd10000;

  // ---------------------------------------------------------------- DUTs
  logic [4:0] band_p, band_n, band_g;
  logic [7:0] dac_p, dac_n, dac_g;
  logic osc_en_p, osc_en_n, osc_en_g, inj_en_p, inj_en_n, inj_en_g;

  kabel_ctrl #(.GAIN(1), .POL(1), .FRAC(0)) dut_p (
      .clk, .rst_n, .div_clk, .div_state, .bb, .warm, .warm_band, .warm_word,
      .band(band_p), .dac(dac_p), .osc_en(osc_en_p), .inj_en(inj_en_p));
  kabel_ctrl #(.GAIN(1), .POL(-1), .FRAC(0)) dut_n (
      .clk, .rst_n, .div_clk, .div_state, .bb, .warm, .warm_band, .warm_word,
      .band(band_n), .dac(dac_n), .osc_en(osc_en_n), .inj_en(inj_en_n));
  kabel_ctrl #(.GAIN(8), .POL(1), .FRAC(0)) dut_g (
      .clk, .rst_n, .div_clk, .div_state, .bb, .warm, .warm_band, .warm_word,
      .band(band_g), .dac(dac_g), .osc_en(osc_en_g), .inj_en(inj_en_g));
  // The product's configuration: kabel_ctrl's defaults.
  logic [4:0] band_f;
  logic [7:0] dac_f;
  logic osc_en_f, inj_en_f;
  kabel_ctrl dut_f (
      .clk, .rst_n, .div_clk, .div_state, .bb, .warm, .warm_band, .warm_word,
      .band(band_f), .dac(dac_f), .osc_en(osc_en_f), .inj_en(inj_en_f));

  // The four DUTs' enables as vectors {p, n, g, f}.
  logic [3:0] inj_all, osc_all;
  assign inj_all = {inj_en_p, inj_en_n, inj_en_g, inj_en_f};
  assign osc_all = {osc_en_p, osc_en_n, osc_en_g, osc_en_f};

  // Lone sigma-delta with its own input.
  logic        sdm_en = 1'b0;
  logic [13:0] sdm_x = 14'd0;
  logic [7:0]  sdm_code;
  kabel_sdm u_sdm (.clk, .rst_n, .en(sdm_en), .x(sdm_x), .code(sdm_code));

  // The divider inputs are unused by this issue; keep them moving anyway.
  always #2 div_clk = ~div_clk;
  always @(posedge div_clk) div_state <= {div_state[0], ~div_state[1]};

  // ---------------------------------------------------------------- clock
  // 8 ns period; posedge at 8k + 4. Inputs change at posedge + 2.
  always #4 clk = ~clk;

  localparam int ST_RST = 0, ST_IDLE = 1, ST_TRACK = 2;

  int failures = 0;
  int n_cases = 0;
  int case_errs;
  string case_msg;
  bit t0_ok = 1'b1;
  string t0_msg = "";

  task automatic note_err(input string msg);
    if (case_errs == 0) case_msg = msg;
    case_errs++;
  endtask

  task automatic case_begin();
    case_errs = 0;
    case_msg = "";
  endtask

  task automatic case_end(input string name);
    n_cases++;
    if (case_errs == 0) $display("case %s: pass", name);
    else begin
      $display("case %s: FAIL (%0d errors; first: %s)", name, case_errs, case_msg);
      failures++;
    end
  endtask

  // Wait to 1 ns after the next rising edge (outputs settled).
  task automatic tick();
    @(posedge clk);
    #1;
  endtask

  // Reset all DUTs: rst_n low at posedge + 2, held for n edges.
  task automatic do_reset(input int n);
    @(posedge clk);
    #2 rst_n = 1'b0;
    repeat (n) tick();
  endtask

  // Release at posedge + 2 (between edges, as por would).
  task automatic release_rst();
    @(posedge clk);
    #2 rst_n = 1'b1;
  endtask

  // The sigma-delta's equations (kabel_sdm), one clk edge on the state i1s,
  // i2s: returns the code.
  function automatic int sdm_ref(input int x, input bit en, inout int i1s, inout int i2s);
    int xc, i1, i2, v, q, y, i1n, s2;
    xc = (x > 16320) ? 16320 : x;
    i1 = en ? i1s : 0;
    i2 = en ? i2s : 0;
    v = xc + i1 + i2;
    q = v >>> 6;  // floor(v/64) for negative v as well
    y = (q < 0) ? 0 : (q > 255 ? 255 : q);
    i1n = i1 + xc - 64 * y;
    s2 = i2 + i1n;
    i1s = i1n;
    i2s = (s2 < 0) ? 0 : (s2 > 63 ? 63 : s2);
    return y;
  endfunction

  // The DUTs' sigma-delta from the warm start on (it leaves reset with rst_n
  // and runs on warm_word from the first edge; s = 0 keeps word_d there).
  int e_i1, e_i2, e_code;
  task automatic entry_model_start();
    e_i1 = 0;
    e_i2 = 0;
    e_code = -1;
  endtask
  task automatic entry_model_step(input logic [13:0] w);
    e_code = sdm_ref(int'(w), 1'b1, e_i1, e_i2);
  endtask

  // Warm start at (w, b) under s = 0, k clk edges after the release (k < 0:
  // rst_n low; k = 0: released, before the first edge). All four DUTs:
  // band = b and osc_en = 1 throughout; inj_en = 0 and state RST up to the
  // third edge, inj_en = 1 and state TRACK from it; dac = w[13:6] up to the
  // first edge, then the model's code.
  task automatic warm_check(input logic [13:0] w, input logic [4:0] b, input int k,
                            input string tag);
    logic [3:0] inj_want;
    logic [1:0] st_want;
    int dac_want;
    inj_want = (k >= 3) ? 4'b1111 : 4'b0000;
    st_want = (k >= 3) ? 2'(ST_TRACK) : 2'(ST_RST);
    dac_want = (k <= 0) ? int'(w[13:6]) : e_code;
    if (band_p !== b || band_n !== b || band_g !== b || band_f !== b)
      note_err($sformatf("%s word %0d, edge %0d: band %0d/%0d/%0d/%0d, not %0d", tag, w, k,
                         band_p, band_n, band_g, band_f, b));
    if (osc_all !== 4'b1111)
      note_err($sformatf("%s word %0d, edge %0d: osc_en %4b", tag, w, k, osc_all));
    if (inj_all !== inj_want)
      note_err($sformatf("%s word %0d, edge %0d: inj_en %4b, not %4b", tag, w, k, inj_all,
                         inj_want));
    if (dut_p.state !== st_want || dut_n.state !== st_want || dut_g.state !== st_want ||
        dut_f.state !== st_want)
      note_err($sformatf("%s word %0d, edge %0d: state %0d/%0d/%0d/%0d, not %0d", tag, w, k,
                         dut_p.state, dut_n.state, dut_g.state, dut_f.state, st_want));
    if (int'(dac_p) != dac_want || int'(dac_n) != dac_want || int'(dac_g) != dac_want ||
        int'(dac_f) != dac_want || $isunknown({dac_p, dac_n, dac_g, dac_f}))
      note_err($sformatf("%s word %0d, edge %0d: dac %0d/%0d/%0d/%0d, not %0d", tag, w, k,
                         dac_p, dac_n, dac_g, dac_f, dac_want));
  endtask

  // Warm start at (w0, b0) with s = 0, then n edges after the release,
  // checking the preset in reset and the entry edge by edge (warm_check).
  task automatic warm_track(input logic [13:0] w0, input logic [4:0] b0, input int n);
    warm = 1'b1;
    warm_word = w0;
    warm_band = b0;
    bb = 4'b0011;
    do_reset(4);
    warm_check(w0, b0, -1, "warm_track");
    release_rst();
    #0.5;
    warm_check(w0, b0, 0, "warm_track");
    entry_model_start();
    for (int k = 1; k <= n; k++) begin
      tick();
      entry_model_step(w0);
      warm_check(w0, b0, k, "warm_track");
    end
    if (n < 3) note_err($sformatf("warm_track: %0d edges do not reach TRACK", n));
  endtask

  // Deterministic pseudo-random numbers (xorshift32).
  logic [31:0] rng = 32'h1234_5678;
  function automatic logic [31:0] next_rand(inout logic [31:0] r);
    r ^= r << 13;
    r ^= r >> 17;
    r ^= r << 5;
    return r;
  endfunction

  // Number of ones in a bb pattern and its sign sum.
  function automatic int sign_sum(input logic [3:0] b);
    return 2 * (int'(b[0]) + int'(b[1]) + int'(b[2]) + int'(b[3])) - 4;
  endfunction

  // ------------------------------------------------------------ warm_preset
  task automatic case_warm_preset();
    case_begin();
    // t = 0 values were checked by the initial block (see t0_ok).
    if (!t0_ok) note_err(t0_msg);
    // In reset, warm: outputs follow the stored codes.
    do_reset(3);
    for (int k = 0; k < 4; k++) begin
      warm = 1'b1;
      warm_band = 5'(3 + 7 * k);
      warm_word = 14'(1000 + 4321 * k);
      tick();
      #2;
      if (band_p !== warm_band || dac_p !== warm_word[13:6] || osc_en_p !== 1'b1 ||
          inj_en_p !== 1'b0)
        note_err($sformatf("warm preset band %0d dac %0d osc %0b inj %0b for %0d/%0d",
                           band_p, dac_p, osc_en_p, inj_en_p, warm_band, warm_word));
      if (osc_all !== 4'b1111 || inj_all !== 4'b0000)
        note_err($sformatf("warm preset: osc_en %4b inj_en %4b over the four DUTs", osc_all,
                           inj_all));
    end
    warm = 1'b0;
    tick();
    #2;
    if (band_p !== 5'd16 || dac_p !== 8'd128 || osc_en_p !== 1'b0 || inj_en_p !== 1'b0)
      note_err($sformatf("cold preset band %0d dac %0d osc %0b inj %0b",
                         band_p, dac_p, osc_en_p, inj_en_p));
    if (osc_all !== 4'b0000 || inj_all !== 4'b0000)
      note_err($sformatf("cold preset: osc_en %4b inj_en %4b over the four DUTs", osc_all,
                         inj_all));
    if (dut_p.state !== 2'(ST_RST)) note_err("state left RST while reset");
    case_end("warm_preset");
  endtask

  // ------------------------------------------------------------ track_entry
  task automatic entry_one(input logic [13:0] w, input logic [4:0] b);
    int edges_after;
    int entered_at;
    int first_mod_checked;
    warm = 1'b1;
    warm_word = w;
    warm_band = b;
    bb = 4'b0011;  // s = 0: the word stays at w
    do_reset(4);
    warm_check(w, b, -1, "track_entry");
    release_rst();
    entered_at = -1;
    first_mod_checked = 0;
    // Just after the asynchronous release: still the preset, no injection.
    #0.5;
    if (band_p !== b || dac_p !== w[13:6] || osc_en_p !== 1'b1 || inj_en_p !== 1'b0)
      note_err($sformatf("word %0d: band %0d dac %0d inj_en %0b at release", w, band_p, dac_p,
                         inj_en_p));
    warm_check(w, b, 0, "track_entry");
    entry_model_start();
    for (edges_after = 1; edges_after <= 12; edges_after++) begin
      // Sample 1 ns after each edge and mid-cycle.
      for (int ph = 0; ph < 2; ph++) begin
        if (ph == 0) begin
          @(posedge clk);
          #1;
          entry_model_step(w);
          if (entered_at < 0 && dut_p.state === 2'(ST_TRACK)) begin
            entered_at = edges_after;
            if (dut_p.u_track.word !== w)
              note_err($sformatf("word %0d: word %0d at TRACK entry", w, dut_p.u_track.word));
          end
        end else #4;
        if (band_p !== b)
          note_err($sformatf("word %0d: band %0d, not %0d, %0d edges after release",
                             w, band_p, b, edges_after));
        // inj_en 0 through RST, 1 from the first TRACK cycle on.
        if (osc_en_p !== 1'b1 || inj_en_p !== ((edges_after >= 3) ? 1'b1 : 1'b0) ||
            inj_en_p !== (dut_p.state === 2'(ST_TRACK)))
          note_err($sformatf("word %0d: osc_en %0b inj_en %0b %0d edges after release",
                             w, osc_en_p, inj_en_p, edges_after));
        warm_check(w, b, edges_after, "track_entry");
        begin
          int xc = (int'(w) > 16320) ? 16320 : int'(w);
          int lo = (xc - 63) >>> 6;
          int hi = (xc + 126) >>> 6;
          if (lo < 0) lo = 0;
          if (hi > 255) hi = 255;
          if (int'(dac_p) < lo || int'(dac_p) > hi)
            note_err($sformatf("word %0d: dac %0d outside %0d..%0d in TRACK", w, dac_p, lo, hi));
          first_mod_checked = 1;
        end
      end
    end
    if (entered_at != 3)
      note_err($sformatf("word %0d: TRACK entered %0d edges after release, not 3", w, entered_at));
    if (first_mod_checked == 0) note_err("no tracking cycle checked");
  endtask

  task automatic case_track_entry();
    logic [13:0] words[8] = '{14'd0, 14'd63, 14'd64, 14'd8191, 14'd8192, 14'd10000,
                               14'd16320, 14'd16383};
    logic [4:0] bands[8] = '{5'd0, 5'd31, 5'd1, 5'd16, 5'd15, 5'd21, 5'd30, 5'd31};
    case_begin();
    for (int i = 0; i < 8; i++) entry_one(words[i], bands[i]);
    case_end("track_entry");
  endtask

  // ------------------------------------------------------------ track_dir
  task automatic case_track_dir();
    logic [3:0] pats[9] = '{4'b1111, 4'b0111, 4'b1011, 4'b1110, 4'b0011, 4'b0101,
                             4'b0001, 4'b1000, 4'b0000};
    case_begin();
    warm_track(14'd8192, 5'd12, 4);
    if (dut_p.state !== 2'(ST_TRACK)) note_err("not in TRACK");
    for (int i = 0; i < 9; i++) begin
      int s = sign_sum(pats[i]);
      int wp0, wn0, wg0, dp, dn, dg;
      real mp0, mp1, mn0, mn1;
      // Mean dac over 64 cycles before, held pattern s = 0.
      bb = 4'b0011;
      mp0 = 0.0;
      mn0 = 0.0;
      repeat (64) begin
        tick();
        mp0 += real'(dac_p);
        mn0 += real'(dac_n);
      end
      @(posedge clk);
      #2 bb = pats[i];
      wp0 = int'(dut_p.u_track.word);
      wn0 = int'(dut_n.u_track.word);
      wg0 = int'(dut_g.u_track.word);
      for (int k = 1; k <= 16; k++) begin
        tick();
        dp = int'(dut_p.u_track.word) - wp0;
        dn = int'(dut_n.u_track.word) - wn0;
        dg = int'(dut_g.u_track.word) - wg0;
        if (dp != k * s || dn != -k * s || dg != 8 * k * s)
          note_err($sformatf("bb %4b (s %0d), cycle %0d: steps %0d/%0d/%0d, not %0d/%0d/%0d",
                             pats[i], s, k, dp, dn, dg, k * s, -k * s, 8 * k * s));
      end
      // Mean dac over 64 cycles after, s = 0 again.
      #1 bb = 4'b0011;
      mp1 = 0.0;
      mn1 = 0.0;
      repeat (64) begin
        tick();
        mp1 += real'(dac_p);
        mn1 += real'(dac_n);
      end
      // 16 cycles of s move the word by 16*s LSBs = s/4 code: direction of
      // the 64-cycle dac mean (64*mean is in LSBs of a 64-cycle sum).
      if (s != 0) begin
        if ((s > 0 && !(mp1 > mp0)) || (s < 0 && !(mp1 < mp0)))
          note_err($sformatf("bb %4b: POL +1 dac mean %0.3f -> %0.3f", pats[i], mp0 / 64,
                             mp1 / 64));
        if ((s > 0 && !(mn1 < mn0)) || (s < 0 && !(mn1 > mn0)))
          note_err($sformatf("bb %4b: POL -1 dac mean %0.3f -> %0.3f", pats[i], mn0 / 64,
                             mn1 / 64));
      end
    end
    case_end("track_dir");
  endtask

  // ------------------------------------------------------------ word saturation
  task automatic sat_run(input logic [13:0] w0, input logic [3:0] pat, input int which,
                         input int target, input string tag);
    int prev, cur;
    int dac_end;
    warm_track(w0, 5'd7, 3);
    @(posedge clk);
    #2 bb = pat;
    prev = int'(w0);
    for (int k = 0; k < 40; k++) begin
      tick();
      case (which)
        0: cur = int'(dut_p.u_track.word);
        1: cur = int'(dut_n.u_track.word);
        default: cur = int'(dut_g.u_track.word);
      endcase
      if ((target > 8192 && cur < prev) || (target < 8192 && cur > prev))
        note_err($sformatf("%s: word went %0d -> %0d (wrap or wrong way)", tag, prev, cur));
      prev = cur;
      if (k >= 30) begin
        case (which)
          0: dac_end = int'(dac_p);
          1: dac_end = int'(dac_n);
          default: dac_end = int'(dac_g);
        endcase
        if (dac_end != (target > 8192 ? 255 : 0))
          note_err($sformatf("%s: dac %0d at the end", tag, dac_end));
      end
    end
    if (prev != target) note_err($sformatf("%s: word %0d, not %0d", tag, prev, target));
  endtask

  task automatic case_word_sat_top();
    case_begin();
    sat_run(14'd16378, 4'b1111, 0, 16383, "POL +1 s +4");
    sat_run(14'd16378, 4'b0000, 1, 16383, "POL -1 s -4");
    sat_run(14'd16300, 4'b1111, 2, 16383, "GAIN 8 s +4");
    case_end("word_sat_top");
  endtask

  task automatic case_word_sat_bottom();
    case_begin();
    sat_run(14'd5, 4'b0000, 0, 0, "POL +1 s -4");
    sat_run(14'd5, 4'b1111, 1, 0, "POL -1 s +4");
    sat_run(14'd90, 4'b0000, 2, 0, "GAIN 8 s -4");
    case_end("word_sat_bottom");
  endtask

  // ------------------------------------------------------------ sdm_mean
  task automatic case_sdm_mean();
    logic [13:0] words[13] = '{14'd0, 14'd1, 14'd31, 14'd63, 14'd64, 14'd65, 14'd4095,
                                14'd8191, 14'd8192, 14'd12345, 14'd16319, 14'd16320,
                                14'd16383};
    case_begin();
    for (int i = 0; i < 13; i++) begin
      longint sum = 0;
      real mean, target, err_lsb;
      int lo = 255, hi = 0;
      warm_track(words[i], 5'd16, 3);
      if (dut_p.state !== 2'(ST_TRACK)) note_err("not in TRACK");
      repeat (4096) begin
        tick();
        sum += longint'(dac_p);
        if (int'(dac_p) < lo) lo = int'(dac_p);
        if (int'(dac_p) > hi) hi = int'(dac_p);
      end
      mean = real'(sum) / 4096.0;
      target = real'((words[i] > 14'd16320) ? 16320 : int'(words[i])) / 64.0;
      err_lsb = (mean - target) * 64.0;
      $display("  sdm_mean word %5d: mean %9.5f codes, target %9.5f, error %8.4f LSB, codes %0d..%0d, word/64 %9.5f",
               words[i], mean, target, err_lsb, lo, hi, real'(words[i]) / 64.0);
      if (err_lsb > 1.0 || err_lsb < -1.0)
        note_err($sformatf("word %0d: mean error %0.4f LSB", words[i], err_lsb));
      if (dut_p.u_track.word !== words[i]) note_err("word moved under s = 0");
    end
    case_end("sdm_mean");
  endtask

  // ------------------------------------------------------------ lone SDM model
  int m_i1, m_i2;
  int m_i1_min, m_i1_max;

  function automatic int model_step(input int x, input bit en);
    int y;
    y = sdm_ref(x, en, m_i1, m_i2);
    if (m_i1 < m_i1_min) m_i1_min = m_i1;
    if (m_i1 > m_i1_max) m_i1_max = m_i1;
    return y;
  endfunction

  // One lone-SDM cycle: present x (and en) at posedge + 2, check after the
  // next edge. Returns the code.
  task automatic sdm_cycle(input int x, input bit en, output int code);
    int y, xc, lo, hi;
    sdm_x = 14'(x);
    sdm_en = en;
    y = model_step(x, en);
    @(posedge clk);
    #1;
    code = int'(sdm_code);
    if (code != y) note_err($sformatf("x %0d: code %0d, model %0d", x, code, y));
    xc = (x > 16320) ? 16320 : x;
    lo = (xc - 63) >>> 6;
    hi = (xc + 126) >>> 6;
    if (lo < 0) lo = 0;
    if (hi > 255) hi = 255;
    if (code < lo || code > hi) note_err($sformatf("x %0d: code %0d outside %0d..%0d",
                                                   x, code, lo, hi));
    #1;
  endtask

  task automatic sdm_start();
    do_reset(2);
    release_rst();
    repeat (3) tick();
    #1;
    m_i1 = 0;
    m_i2 = 0;
    m_i1_min = 0;
    m_i1_max = 0;
  endtask

  localparam int SWEEP_N = 250;  // not a multiple of 128: a constant word's pattern need not close

  task automatic case_sdm_sweep();
    int code;
    real worst = -1.0;
    int worst_word = -1;
    case_begin();
    sdm_start();
    for (int w = 0; w < 16384; w++) begin
      longint sum = 0;
      real err;
      int xc = (w > 16320) ? 16320 : w;
      sdm_cycle(w, 1'b0, code);  // start from a zero state, as at TRACK entry
      sum += longint'(code);
      for (int k = 1; k < SWEEP_N; k++) begin
        sdm_cycle(w, 1'b1, code);
        sum += longint'(code);
      end
      err = (real'(sum) / real'(SWEEP_N)) * 64.0 - real'(xc);
      if (err < 0) err = -err;
      if (err > worst) begin
        worst = err;
        worst_word = w;
      end
      if (err > 1.0) note_err($sformatf("word %0d: mean error %0.4f LSB", w, err));
    end
    if (m_i1_min < -63 || m_i1_max > 63)
      note_err($sformatf("model i1 range %0d..%0d", m_i1_min, m_i1_max));
    $display("  sdm_sweep: worst mean error %0.4f LSB (word %0d), i1 range %0d..%0d",
             worst, worst_word, m_i1_min, m_i1_max);
    case_end("sdm_sweep");
  endtask

  task automatic case_sdm_jumps();
    int code;
    logic [31:0] r = 32'hCAFE_F00D;
    case_begin();
    sdm_start();
    sdm_cycle(0, 1'b0, code);
    for (int k = 0; k < 1000000; k++) begin
      void'(next_rand(r));
      // en low one cycle in 997: the step from a zero state.
      sdm_cycle(int'(r % 16384), (k % 997) != 500, code);
    end
    for (int k = 0; k < 100000; k++) sdm_cycle((k % 2 == 1) ? 16383 : 0, 1'b1, code);
    if (m_i1_min < -63 || m_i1_max > 63)
      note_err($sformatf("model i1 range %0d..%0d", m_i1_min, m_i1_max));
    $display("  sdm_jumps: i1 range %0d..%0d", m_i1_min, m_i1_max);
    case_end("sdm_jumps");
  endtask

  // ------------------------------------------------------------ sdm_shaping
  localparam int NFFT = 65536;
  real err_seq[NFFT];

  function automatic real band_power(input int k0, input int k1);
    real acc = 0.0;
    for (int k = k0; k <= k1; k++) begin
      real re = 0.0, im = 0.0;
      real c = $cos(2.0 * 3.141592653589793 * real'(k) / real'(NFFT));
      real s = -$sin(2.0 * 3.141592653589793 * real'(k) / real'(NFFT));
      real pr = 1.0, pi = 0.0;
      for (int n = 0; n < NFFT; n++) begin
        real t;
        re += err_seq[n] * pr;
        im += err_seq[n] * pi;
        t = pr * c - pi * s;
        pi = pr * s + pi * c;
        pr = t;
      end
      acc += re * re + im * im;
    end
    return acc / real'(k1 - k0 + 1);
  endfunction

  task automatic case_sdm_shaping();
    logic [31:0] r = 32'h0BAD_5EED;
    real pa, pb, fa, fb, slope;
    int lo_word = 16383, hi_word = 0;
    case_begin();
    warm_track(14'd8192, 5'd16, 3);
    // Settle 1024 cycles, then record NFFT cycles. The input of each code
    // is word_d just before its edge.
    @(posedge clk);
    #2;
    for (int n = -1024; n < NFFT; n++) begin
      int wd;
      void'(next_rand(r));
      bb = r[3:0];
      #5;
      wd = int'(dut_p.word_d);
      @(posedge clk);
      #0.5;
      if (n >= 0) begin
        real w = 0.42 - 0.5 * $cos(2.0 * 3.141592653589793 * real'(n) / real'(NFFT - 1))
               + 0.08 * $cos(4.0 * 3.141592653589793 * real'(n) / real'(NFFT - 1));
        int xc = (wd > 16320) ? 16320 : wd;
        err_seq[n] = w * (real'(dac_p) - real'(xc) / 64.0);
        if (wd < lo_word) lo_word = wd;
        if (wd > hi_word) hi_word = wd;
      end
      #1.5;
    end
    pa = band_power(60, 79);
    pb = band_power(600, 799);
    fa = 69.5 / real'(NFFT);
    fb = 699.5 / real'(NFFT);
    slope = 10.0 * $log10(pb / pa) / $log10(fb / fa);
    $display("  sdm_shaping: word %0d..%0d, power bins 60-79 %0.3e, 600-799 %0.3e, slope %0.2f dB/decade",
             lo_word, hi_word, pa, pb, slope);
    if (!(slope >= 35.0 && slope <= 45.0))
      note_err($sformatf("slope %0.2f dB/decade", slope));
    case_end("sdm_shaping");
  endtask

  // ------------------------------------------------------------ idle_path
  task automatic case_idle_path();
    logic [31:0] r = 32'h5151_A0A0;
    int entered = -1;
    case_begin();
    warm = 1'b0;
    warm_word = 14'd3000;
    warm_band = 5'd3;
    bb = 4'b0011;
    do_reset(4);
    if (band_p !== 5'd16 || dac_p !== 8'd128 || osc_en_p !== 1'b0 || inj_en_p !== 1'b0)
      note_err("cold preset wrong");
    release_rst();
    for (int k = 1; k <= 2000; k++) begin
      void'(next_rand(r));
      @(posedge clk);
      #1;
      if (entered < 0 && dut_p.state === 2'(ST_IDLE)) entered = k;
      if (band_p !== 5'd16 || dac_p !== 8'd128)
        note_err($sformatf("band %0d dac %0d, %0d edges after release", band_p, dac_p, k));
      if (entered > 0) begin
        if (osc_en_p !== 1'b1 || inj_en_p !== 1'b0)
          note_err($sformatf("IDLE osc_en %0b inj_en %0b", osc_en_p, inj_en_p));
        if (dut_p.state !== 2'(ST_IDLE)) note_err("left IDLE");
      end else if (osc_en_p !== 1'b0 || inj_en_p !== 1'b0)
        note_err("enables before IDLE");
      #1 bb = r[3:0];
    end
    if (entered != 3) note_err($sformatf("IDLE entered %0d edges after release, not 3", entered));
    case_end("idle_path");
  endtask

  // ------------------------------------------------------------ reset_reassert
  // ------------------------------------------------------------ track_frac
  task automatic frac_sat(input logic [13:0] w0, input logic [3:0] pat, input int target,
                          input string tag);
    longint prev, cur;
    warm_track(w0, 5'd9, 3);
    @(posedge clk);
    #2 bb = pat;
    prev = longint'(dut_f.u_track.acc);
    for (int k = 0; k < 60; k++) begin
      tick();
      cur = longint'(dut_f.u_track.acc);
      if ((target > 0 && cur < prev) || (target == 0 && cur > prev))
        note_err($sformatf("%s: accumulator went %0d -> %0d (wrap or wrong way)", tag, prev, cur));
      prev = cur;
    end
    if (target > 0 && (dut_f.u_track.acc !== '1 || dut_f.u_track.word !== 14'd16383))
      note_err($sformatf("%s: accumulator %0d, word %0d at the end", tag, dut_f.u_track.acc,
                         dut_f.u_track.word));
    if (target == 0 && (dut_f.u_track.acc !== '0 || dut_f.u_track.word !== 14'd0))
      note_err($sformatf("%s: accumulator %0d, word %0d at the end", tag, dut_f.u_track.acc,
                         dut_f.u_track.word));
  endtask

  task automatic case_track_frac();
    logic [3:0] pats[5] = '{4'b1111, 4'b0111, 4'b0011, 4'b0001, 4'b0000};
    case_begin();
    warm_track(14'd8192, 5'd12, 4);
    if (dut_f.state !== 2'(ST_TRACK)) note_err("not in TRACK");
    for (int i = 0; i < 5; i++) begin
      int s = sign_sum(pats[i]);
      longint a0, a;
      int w0, w;
      @(posedge clk);
      #2 bb = pats[i];
      a0 = longint'(dut_f.u_track.acc);
      w0 = int'(dut_f.u_track.word);
      for (int k = 1; k <= 64; k++) begin
        int want;
        want = 0 - k * s;
        tick();
        a = longint'(dut_f.u_track.acc);
        w = int'(dut_f.u_track.word);
        if (a - a0 != longint'(want))
          note_err($sformatf("bb %4b (s %0d), cycle %0d: accumulator step %0d, not %0d", pats[i], s, k,
                             a - a0, want));
        if (longint'(w) != a / 32)
          note_err($sformatf("bb %4b, cycle %0d: word %0d, accumulator %0d", pats[i], k, w, a));
      end
      if (w - w0 != 0 - 2 * s)
        note_err($sformatf("bb %4b: 64 cycles moved the word by %0d, not %0d", pats[i], w - w0, 0 - 2 * s));
      #1 bb = 4'b0011;
    end
    frac_sat(14'd16381, 4'b0000, 16383, "s -4 up to the top");
    frac_sat(14'd2, 4'b1111, 0, "s +4 down to 0");
    case_end("track_frac");
  endtask

  task automatic case_reset_reassert();
    case_begin();
    warm_track(14'd5000, 5'd9, 10);
    bb = 4'b1111;
    repeat (50) tick();
    if (dut_p.state !== 2'(ST_TRACK)) note_err("not in TRACK");
    // Change the stored codes, then assert reset between edges.
    warm_word = 14'd7000;
    warm_band = 5'd2;
    #1 rst_n = 1'b0;
    #0.1;
    if (band_p !== 5'd2 || dac_p !== 8'(7000 / 64) || osc_en_p !== 1'b1 || inj_en_p !== 1'b0)
      note_err($sformatf("after rst_n fell: band %0d dac %0d inj_en %0b", band_p, dac_p,
                         inj_en_p));
    if (inj_all !== 4'b0000) note_err($sformatf("after rst_n fell: inj_en %4b", inj_all));
    case_end("reset_reassert");
  endtask

  // ------------------------------------------------------------ inj_gate
  // Monitors: every change of each DUT's inj_en (time and value), and of
  // band and dac, while mon is set.
  localparam int LOGN = 8;
  bit mon = 1'b0;
  realtime inj_t[4][LOGN];
  logic inj_v[4][LOGN];
  int inj_n[4];
  int band_changes, dac_bad;
  realtime rst_falls[4];
  int n_rst_falls;

  task automatic log_inj(input int d, input logic v);
    if (inj_n[d] < LOGN) begin
      inj_t[d][inj_n[d]] = $realtime;
      inj_v[d][inj_n[d]] = v;
    end
    inj_n[d]++;
  endtask

  // A dac change is allowed on a clk edge (8k + 4 ns) or at a fall of rst_n.
  task automatic log_dac();
    realtime t = $realtime;
    real ph = t - 8.0 * $floor(t / 8.0);
    bit ok = (ph > 4.0 - 1e-6 && ph < 4.0 + 1e-6);
    for (int i = 0; i < n_rst_falls; i++)
      if (t > rst_falls[i] - 1e-6 && t < rst_falls[i] + 1e-6) ok = 1'b1;
    if (!ok) dac_bad++;
  endtask

  always @(inj_en_p) if (mon) log_inj(0, inj_en_p);
  always @(inj_en_n) if (mon) log_inj(1, inj_en_n);
  always @(inj_en_g) if (mon) log_inj(2, inj_en_g);
  always @(inj_en_f) if (mon) log_inj(3, inj_en_f);
  always @(band_p or band_n or band_g or band_f) if (mon) band_changes++;
  always @(dac_p or dac_n or dac_g or dac_f) if (mon) log_dac();

  // rst_n falls at posedge + 2 and is held for n edges; checks the preset.
  task automatic gate_fall(input logic [13:0] w, input logic [4:0] b, input int n);
    @(posedge clk);
    #2;
    rst_falls[n_rst_falls] = $realtime;
    n_rst_falls++;
    rst_n = 1'b0;
    for (int k = 0; k < n; k++) begin
      #0.5 warm_check(w, b, -1, "inj_gate");
      tick();
      warm_check(w, b, -1, "inj_gate");
    end
  endtask

  task automatic gate_one(input logic [13:0] w, input logic [4:0] b);
    realtime t_rise;
    warm_track(w, b, 6);
    for (int d = 0; d < 4; d++) inj_n[d] = 0;
    band_changes = 0;
    dac_bad = 0;
    n_rst_falls = 0;
    t_rise = -1.0;
    mon = 1'b1;
    gate_fall(w, b, 3);
    // A short release: one edge, the synchroniser not yet through.
    release_rst();
    #0.5 warm_check(w, b, 0, "inj_gate");
    entry_model_start();
    tick();
    entry_model_step(w);
    warm_check(w, b, 1, "inj_gate");
    gate_fall(w, b, 2);
    // The release that goes through.
    release_rst();
    #0.5 warm_check(w, b, 0, "inj_gate");
    entry_model_start();
    for (int k = 1; k <= 8; k++) begin
      @(posedge clk);
      if (k == 3) t_rise = $realtime;
      #1;
      entry_model_step(w);
      warm_check(w, b, k, "inj_gate");
      #4 warm_check(w, b, k, "inj_gate");
    end
    mon = 1'b0;
    for (int d = 0; d < 4; d++) begin
      if (inj_n[d] != 2)
        note_err($sformatf("word %0d: DUT %0d's inj_en changed %0d times, not 2", w, d,
                           inj_n[d]));
      else if (inj_v[d][0] !== 1'b0 || inj_t[d][0] != rst_falls[0] ||
               inj_v[d][1] !== 1'b1 || inj_t[d][1] != t_rise)
        note_err($sformatf({"word %0d: DUT %0d's inj_en %0b at %0.3f ns, %0b at %0.3f ns;",
                            " want 0 at %0.3f, 1 at %0.3f"},
                           w, d, inj_v[d][0], inj_t[d][0], inj_v[d][1], inj_t[d][1],
                           rst_falls[0], t_rise));
    end
    if (band_changes != 0) note_err($sformatf("word %0d: band changed %0d times", w, band_changes));
    if (dac_bad != 0)
      note_err($sformatf("word %0d: dac changed %0d times off the clk edges and rst_n falls", w,
                         dac_bad));
  endtask

  task automatic case_inj_gate();
    case_begin();
    gate_one(14'd10000, 5'd21);
    gate_one(14'd0, 5'd0);
    gate_one(14'd16383, 5'd31);
    gate_one(14'd8191, 5'd16);
    case_end("inj_gate");
  endtask

  // ------------------------------------------------------------ t = 0
  initial begin
    #0.5;
    if (band_p !== 5'd21 || dac_p !== 8'(10000 / 64) || osc_en_p !== 1'b1 || inj_en_p !== 1'b0 ||
        osc_all !== 4'b1111 || inj_all !== 4'b0000) begin
      t0_ok = 1'b0;
      t0_msg = $sformatf("t = 0: band %0d dac %0d osc %0b inj %0b", band_p, dac_p, osc_en_p,
                         inj_en_p);
    end
  end

  // ------------------------------------------------------------ run
  initial begin
    #1;
    case_warm_preset();
    case_track_entry();
    case_track_dir();
    case_word_sat_top();
    case_word_sat_bottom();
    case_sdm_mean();
    case_sdm_sweep();
    case_sdm_jumps();
    case_sdm_shaping();
    case_idle_path();
    case_reset_reassert();
    case_track_frac();
    case_inj_gate();
    $display("kabel_ctrl_tb: %0d passed, %0d failed", n_cases - failures, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
