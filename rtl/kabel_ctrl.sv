// kabel_ctrl: top of kabel-octa's logic (first issue).
//
// What this issue holds: the reset synchroniser, the warm-start preset, the
// tracking filter (kabel_track) and the second-order sigma-delta (kabel_sdm)
// into the DAC code. What it does NOT hold yet: start-up sequencing, the band
// search, fine acquisition, lock and loss-of-lock detection, the reference
// watchdog, near_rail, the register port on the host clock, and the ports
// lock, lol, band_fail and near_rail (architecture, section Logic). They are
// the next logic issue. Without warm, this issue's controller parks in IDLE
// and never locks.
//
// Ports
//   clk             CLK125, 125 MHz, from the reference prescaler.
//   rst_n           asynchronous, active low, from the power-on reset (por).
//   div_clk         DIV125, the divider's prescaled clock (own domain).
//   div_state[1:0]  the divider prescaler's Gray state.
//                   div_clk and div_state are kept for the band search of the
//                   next issue and are UNUSED here.
//   bb[3:0]         four sampler decisions a clk cycle from the deserialiser;
//                   1 = the sampled core-3 waveform (inverted) was positive; bb[3] is
//                   the oldest.
//   warm            take the host's stored codes (warm start, DR-9).
//   warm_band[4:0]  stored band code.
//   warm_word[13:0] stored tracking word.
//   band[4:0]       bank code to the oscillator.
//   dac[7:0]        code to the varactor DAC.
//   osc_en          enables the oscillator and dividers.
//   inj_en          enables injection.
//
// Behaviour
//   Reset: rst_n low clears a two-flop synchroniser on clk at once; its
//   output rises two clk edges after rst_n rises. Every other register
//   resets asynchronously from the synchroniser's output and leaves reset
//   one edge later, from state RST.
//   RST (reset asserted, and until the first edge after release): the
//   outputs present the preset, from the inputs:
//     warm = 1: band = warm_band, dac = warm_word[13:6], osc_en = 1, inj_en = 0
//     warm = 0: band = 16, dac = 128, osc_en = inj_en = 0
//   so that a deck started from its DC operating point finds the codes there
//   (Verilator starts every register at zero, which is state RST with the
//   synchroniser asserting reset). With warm the oscillator so runs from
//   the operating point at the stored codes, and the reference path runs for
//   the clk edges the synchroniser takes, without injection: the logic never
//   injects in reset (design review F23; architecture, section Logic, steps
//   4 and 6). A pulse train that started with the reference would come
//   while the reference path's delays still settle (about 10 ns) and move
//   the locked phase; in the product injection starts only after
//   acquisition, with the reference long running. Caveat: ngspice-45's
//   d_cosim drives no output at the operating point (its outputs stay 0
//   until the first time step plus its delay), so a deck must make this
//   preset itself for the operating point; the cosim demo deck shows how
//   and measures it.
//   With warm, the sigma-delta runs on warm_word from the first clk edge even
//   in RST (it resets from rst_n, not from the synchroniser): dac shows
//   warm_word[13:6] until that edge, then the sigma-delta's code of
//   warm_word, whose first code is warm_word[13:6]. The DAC's output pole so
//   averages the whole stored word from the start (DR-9).
//   At the first edge after release RST loads band = warm_band and the word
//   = warm_word and goes to TRACK (warm = 1), or goes to IDLE (warm = 0). The
//   registers load the very codes the preset showed, and the sigma-delta goes
//   on from its state, so band and dac do not glitch. inj_en rises at that
//   edge: injection and tracking start together, at the first TRACK cycle,
//   the third clk edge after rst_n rises.
//   TRACK: osc_en = inj_en = 1; band holds; the word follows the sampler's
//   signs (kabel_track); dac is its sigma-delta code (kabel_sdm).
//   IDLE: osc_en = 1, inj_en = 0, band = 16, dac = 128, for good. This is a
//   placeholder for start-up and acquisition of the next issue.
//   warm is read only in RST; changing it later has no effect until the next
//   reset.
//
// Parameters GAIN, POL and FRAC: see kabel_track.
module kabel_ctrl #(
    parameter int GAIN = 1,
    parameter int POL  = -1,
    parameter int FRAC = 5
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic [1:0]  div_state,
    input  logic [3:0]  bb,
    input  logic        warm,
    input  logic [4:0]  warm_band,
    input  logic [13:0] warm_word,
    output logic [4:0]  band,
    output logic [7:0]  dac,
    output logic        osc_en,
    output logic        inj_en
);

  localparam logic [4:0]  BAND_MID = 5'd16;
  localparam logic [7:0]  DAC_MID  = 8'd128;
  localparam logic [13:0] WORD_MID = 14'd8192;

  // Kept for the band search of the next issue; unused in this one.
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_div;
  assign unused_div = ^{div_clk, div_state};
  /* verilator lint_on UNUSEDSIGNAL */

  // ---- Reset synchroniser: asynchronous assertion, synchronous release ----
  logic rst_meta, rst_sync_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  // ---- State ----
  typedef enum logic [1:0] {
    ST_RST   = 2'd0,
    ST_IDLE  = 2'd1,
    ST_TRACK = 2'd2
  } state_t;

  state_t state, state_d;
  always_comb begin
    case (state)
      ST_RST: begin
        if (warm) state_d = ST_TRACK;
        else state_d = ST_IDLE;
      end
      ST_TRACK: state_d = ST_TRACK;
      default:  state_d = ST_IDLE;
    endcase
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) state <= ST_RST;
    else state <= state_d;
  end

  logic in_rst, tracking;
  assign in_rst   = (state == ST_RST);
  assign tracking = (state == ST_TRACK);

  // ---- Band ----
  logic [4:0] band_preset, band_q;
  assign band_preset = warm ? warm_band : BAND_MID;
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) band_q <= BAND_MID;
    else if (in_rst) band_q <= band_preset;
  end

  // ---- Tracking word and sigma-delta ----
  logic [13:0] word, word_d;
  kabel_track #(
      .GAIN(GAIN),
      .POL (POL),
      .FRAC(FRAC)
  ) u_track (
      .clk      (clk),
      .rst_n    (rst_sync_n),
      .load     (in_rst),
      .load_word(warm ? warm_word : WORD_MID),
      .en       (tracking),
      .bb       (bb),
      .word     (word),
      .word_d   (word_d)
  );

  // The sigma-delta resets from rst_n itself, not from the synchroniser, so
  // that with warm it dithers the stored word from the first clk edge, while
  // the synchroniser still holds the controller in RST: the DAC's 2 MHz
  // output pole then averages the stored word, not its truncated code, from
  // the start (DR-9). sdm_run marks that its code has been made once.
  logic       sdm_en, sdm_run;
  logic [7:0] sdm_code;
  assign sdm_en = tracking | (in_rst & warm);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sdm_run <= 1'b0;
    else sdm_run <= 1'b1;
  end
  kabel_sdm u_sdm (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (sdm_en),
      .x    (in_rst ? (warm ? warm_word : WORD_MID) : word_d),
      .code (sdm_code)
  );

  // ---- Outputs ----
  logic [7:0] dac_preset;
  assign dac_preset = warm ? warm_word[13:6] : DAC_MID;

  assign band   = in_rst ? band_preset : band_q;
  assign dac    = (in_rst & !(warm & sdm_run)) ? dac_preset : sdm_code;
  assign osc_en = in_rst ? warm : 1'b1;
  assign inj_en = tracking;  // never in RST, with or without warm (F23)

  // The word register itself is read through word_d only.
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_word;
  assign unused_word = ^word;
  /* verilator lint_on UNUSEDSIGNAL */

endmodule
