// kabel_track: the tracking filter of kabel-octa's logic.
//
// Integrates the sampler's signs into the 14-bit tracking word (architecture,
// section Logic, step 4; design review, DR-2). Each CLK125 cycle it takes the
// four sampler decisions bb[3:0] (1 = the sampled core-2 waveform was
// positive; bb[3] is the oldest, which the sum does not need), forms the sign
// sum s = sum(2*bb[i]-1), one of -4, -2, 0, 2, 4, and updates an accumulator
// of 14 + FRAC bits, the word with FRAC fractional bits below it (design
// review F12):
//
//   acc  <= saturate(acc + POL*GAIN*s),   word = acc / 2^FRAC
//
// saturating at 0 and 2^(14+FRAC) - 1 (no wrap). load (priority over en)
// sets the word to load_word and its fraction to 0; with neither, the word
// holds. word_d is the word the register takes at the next clk edge;
// kabel_ctrl feeds it to the sigma-delta (whose input is the 14-bit word)
// so that the DAC code follows the word without a cycle's lag.
//
// Parameters
//   GAIN  accumulator LSBs a decision, 1..255.
//   FRAC  fractional bits below the word, 0..8; 5 in kabel-octa: a decision
//         then moves the word by 1/32 of its LSB (bandwidth, below). FRAC = 0
//         is the first cut's filter, where a decision moved the word itself.
//   POL   +1 or -1: the sign between a positive sample and a word step.
//         In kabel-octa POL = -1: the sampler takes core 3 inverted (the
//         whole multiplier, top/kabel_octa.sp), whose rising crossing meets
//         the sampler's clock (the pulse generator's mid edge, trimmed) when
//         locked on the injection null; a
//         positive sample means the oscillator crossed before the sampler's
//         clock, i.e. it runs early, which in lock means its free-running
//         frequency lies above 28 x fref; a higher word raises vtune, and a
//         higher vtune a higher frequency (tune bench: every bank code's
//         frequency at DAC code 255 above that at code 0). So a positive
//         sample must lower the word. (POL follows the sampler's data
//         polarity and the DAC's tuning direction; change it with either.)
//
// GAIN from the oscillator gain
//   K_DAC    oscillator frequency a code of the 8-bit DAC: 1.345 MHz (tune
//            bench, tt, 2026-12-20: band 16 spans 342.9 MHz over codes
//            0..255; 286 MHz/V). The extracted oscillator will move it (tool
//            notes, section IHP SG13G2).
//   one word LSB     = K_DAC/64                = 21.0 kHz
//   step a decision  = GAIN*K_DAC/64
//   beta     share of the phase error the injection removes a reference
//            period: the plan assumed 0.15-0.25; the loop bench's pre-run
//            measures 0.037 on the behavioural view (tt).
//   GAIN = 1 is the finest step this 14-bit word allows and the default.
//
// Bandwidth estimate (linearised bang-bang loop)
//   t      timing error of the sampled core's zero crossing against the
//          replica's mid-pulse edge, sigma its rms noise at the sampler.
//   sampler  P(bb=1) = Phi(t/sigma), slope 1/(sqrt(2*pi)*sigma); the filter
//          uses the sign 2*bb-1, whose mean has the slope
//          Ks = 2/(sqrt(2*pi)*sigma).
//   filter f_dec = 500 MHz decisions a second, each POL*GAIN*2^-FRAC word
//          LSBs: word rate GAIN*2^-FRAC*f_dec*Ks*t, then the word's
//          integrator 1/s.
//   DAC    sigma-delta transparent at low frequency; RC pole f_p = 2 MHz.
//   injection  t = (df/f0)/(s + w_L), w_L = beta/T_ref, static offset
//          (df/f0)*T_ref/beta as in the plan's oscillator section.
//   latency  24 ns (three clk cycles: deserialiser, sign sum, sigma-delta).
//   L(s) = Ks*f_dec*GAIN*2^-FRAC*(K_DAC/64)/f0 / s / (1+s/w_p) / (s+w_L) * exp(-s*24ns)
//   Low-frequency crossover:
//     f_c ~= Ks*f_dec*GAIN*2^-FRAC*(K_DAC/64)*T_ref/(beta*f0)/(2*pi)
//   sigma: the reference's -150 dBc/Hz floor between the injection bandwidth
//   and 250 MHz, which the replica edge carries and the oscillator does not,
//   gives about 0.22 ps; with the sampler's own noise, about 0.25 ps. An
//   estimate; the model fits sigma.
//   K_DAC  oscillator frequency a code of the 8-bit DAC: 1.345 MHz on
//          average over a band (tune bench, tt, 2026-12-20: band 16 spans
//          342.9 MHz over codes 0..255), 3.45 MHz where the varactor is
//          steepest (0.735 GHz/V near vtune 0.59 V, band 14, tt: the loop
//          bench's secant in the sign-off run of 2239ce4).
//   beta   0.205 at tt (the loop bench's phase response, 2026-12-21, with
//          the 8 mA injection tail); 0.116 before it.
//   Numbers (f0 = 14 GHz, GAIN = 1; `make -C tb bw`):
//     FRAC K_DAC     beta  sigma   step       f_c       phase margin  f_3dB
//     5    1.345 MHz 0.20  0.25ps  0.66 kHz   0.12 MHz  85 deg        0.13 MHz
//     5    3.45 MHz  0.20  0.25ps  1.69 kHz   0.30 MHz  78 deg        0.39 MHz
//     5    3.45 MHz  0.15  0.10ps  1.69 kHz   0.92 MHz  53 deg        1.71 MHz
//     0    1.345 MHz 0.20  0.25ps  21.0 kHz   2.41 MHz  10 deg        3.90 MHz
//   So with FRAC = 5 the estimate stays under 1 MHz at sigma = 0.25 ps at
//   both gains of the oscillator and beta 0.15-0.25; it would not at sigma
//   0.1 ps where the varactor is steepest. FRAC = 0 (the first cut) did not
//   at any GAIN. The estimate is redone at every corner with the model
//   (signoff/pending, tracking_bandwidth).
//
// Reset: asynchronous, active low, from kabel_ctrl's synchronised reset; the
// word resets to mid-range, 8192.
module kabel_track #(
    parameter int GAIN = 1,
    parameter int POL  = 1,
    parameter int FRAC = 5
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [13:0] load_word,
    input  logic        en,
    input  logic [3:0]  bb,
    output logic [13:0] word,
    output logic [13:0] word_d
);

  if (GAIN < 1 || GAIN > 255) begin : g_gain_check
    $error("kabel_track: GAIN must be 1..255");
  end
  if (POL != 1 && POL != -1) begin : g_pol_check
    $error("kabel_track: POL must be +1 or -1");
  end
  if (FRAC < 0 || FRAC > 8) begin : g_frac_check
    $error("kabel_track: FRAC must be 0..8");
  end

  localparam int W = 14 + FRAC;  // the accumulator: the word and its fraction

  // Number of ones in bb, 0..4; s = 2*ones - 4.
  logic [2:0] ones;
  assign ones = 3'(bb[0]) + 3'(bb[1]) + 3'(bb[2]) + 3'(bb[3]);

  // POL*GAIN*s, at most 4*255 = 1020 in magnitude: 12 bits signed, in
  // accumulator LSBs (2^-FRAC of a word LSB).
  localparam logic signed [11:0] STEP = 12'(POL * GAIN);
  logic signed [11:0] s;
  logic signed [11:0] delta;
  assign s     = $signed({8'd0, ones, 1'b0}) - 12'sd4;
  assign delta = s * STEP;

  // Sum in W+2 bits signed: -1020 .. 2^W-1+1020.
  localparam logic signed [W+1:0] TOP = (W + 2)'((1 << W) - 1);
  logic [W-1:0] acc, acc_d;
  logic signed [W+1:0] sum;
  assign sum = $signed({2'b00, acc}) + (W + 2)'(delta);

  logic [W-1:0] sat;
  always_comb begin
    if (sum < 0) sat = '0;
    else if (sum > TOP) sat = '1;
    else sat = sum[W-1:0];
  end

  always_comb begin
    if (load) acc_d = {load_word, {FRAC{1'b0}}};
    else if (en) acc_d = sat;
    else acc_d = acc;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) acc <= {14'd8192, {FRAC{1'b0}}};
    else acc <= acc_d;
  end

  assign word   = acc[W-1:FRAC];
  assign word_d = acc_d[W-1:FRAC];

endmodule
