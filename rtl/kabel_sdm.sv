// kabel_sdm: second-order sigma-delta modulator, 14-bit word to 8-bit DAC code.
//
// Runs at CLK125 and drives the 8-bit rppd-string DAC behind its 2 MHz pole
// (architecture, section Logic, step 4; design review, DR-2). The DAC code
// stands for word/64: the six low bits of the word are carried by the
// modulation.
//
// Structure: error feedback, written as two integrators of the quantisation
// error so that each can be handled apart near the ends of the code range.
//   xc     = min(x, 16320)                 (16320 = 255*64, the top code)
//   v      = xc + i1 + i2
//   y      = clamp(floor(v/64), 0, 255)    -> code, registered
//   i1'    = i1 + xc - 64*y                (first integrator, never clamped)
//   i2'    = clamp(i2 + i1', 0, 63)        (second integrator)
// For words 63..16257 (v stays in xc-63 .. xc+126) neither clamp acts: i2
// equals the error e = v - 64*y in 0..63, i1 = e - e(n-1), and
// 64*y = xc - (1 - z^-1)^2 * e: noise shaped second order, 40 dB a decade at
// low frequency.
// Mean: sum(xc - 64*y) over any run equals i1 at its end minus i1 at its
// start, so the mean code equals xc/64 to within 126/N word LSBs over N
// cycles (0.031 LSB over 4096 cycles).
// Range and stability: y is clamped to 0..255, so the code never leaves the
// DAC's range. By induction i1 stays in -63..63 for any input sequence (an
// unclamped step leaves i1' = v - 64*y - i2 in -63..63; a step clamped at 0
// has v < 0 and moves i1' from i1 towards zero without crossing it; a step
// clamped at 255 likewise from above, since xc <= 16320). i2 is held in
// 0..63. Both states are bounded: no limit cycle can run away near the ends;
// there the modulator loses order, not its mean.
// Words above 16320 have no code mean to reach (the code tops at 255, which
// stands for 16320): they give 255 and are 63 LSBs short at 16383.
//
// en = 0 runs the same step from a zero state (i1 = i2 = 0 as the inputs of
// the step): the code becomes floor(xc/64), that is x[13:6], at once. The
// controller holds en low until the first tracking cycle, so the first code
// after a warm release equals the warm preset.
//
// Reset: asynchronous, active low; code resets to 128, the states to zero.
module kabel_sdm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [13:0] x,
    output logic [7:0]  code
);

  logic signed [7:0]  i1;        // -63..63
  logic        [5:0]  i2;        // 0..63

  logic        [13:0] xc;
  assign xc = (x > 14'd16320) ? 14'd16320 : x;

  // State inputs of this step: zero when en is low.
  logic signed [7:0]  i1_in;
  logic        [5:0]  i2_in;
  assign i1_in = en ? i1 : 8'sd0;
  assign i2_in = en ? i2 : 6'd0;

  // v = xc + i1 + i2 in -63 .. 16446: 16 bits signed; only floor(v/64) is
  // used.
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [15:0] v;
  /* verilator lint_on UNUSEDSIGNAL */
  assign v = $signed({2'b00, xc}) + 16'(i1_in) + $signed({10'd0, i2_in});

  // floor(v/64) in -1 .. 256, clamped to 0..255.
  logic signed [9:0]  q;
  logic        [7:0]  y;
  assign q = v[15:6];
  always_comb begin
    if (q < 10'sd0) y = 8'd0;
    else if (q > 10'sd255) y = 8'd255;
    else y = q[7:0];
  end

  // i1' = i1 + xc - 64*y, in -63..63 (see header); computed in 16 bits, of
  // which the low 8 hold it.
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [15:0] i1_next_w;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [7:0]  i1_next;
  assign i1_next_w = 16'(i1_in) + $signed({2'b00, xc}) - $signed({2'b00, y, 6'd0});
  assign i1_next   = i1_next_w[7:0];

  // i2' = clamp(i2 + i1', 0, 63).
  logic signed [8:0]  i2_sum;
  logic        [5:0]  i2_next;
  assign i2_sum = $signed({3'b000, i2_in}) + 9'(i1_next);
  always_comb begin
    if (i2_sum < 9'sd0) i2_next = 6'd0;
    else if (i2_sum > 9'sd63) i2_next = 6'd63;
    else i2_next = i2_sum[5:0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= 8'd128;
      i1   <= 8'sd0;
      i2   <= 6'd0;
    end else begin
      code <= y;
      i1   <= i1_next;
      i2   <= i2_next;
    end
  end

endmodule
