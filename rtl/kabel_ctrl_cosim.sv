`timescale 1ns/1ps
// kabel_ctrl_cosim: kabel_ctrl behind one input vector and one output vector,
// for ngspice's d_cosim. Verilator's vlnggen reorders a module's ports, so the
// deck sees only these two vectors, in the fixed bit order below.
//
// din[28:0] = {rst_n, clk, div_clk, div_state[1:0], bb[3:0], warm,
//              warm_band[4:0], warm_word[13:0]}
//   din[28]     rst_n
//   din[27]     clk
//   din[26]     div_clk
//   din[25:24]  div_state[1:0]
//   din[23:20]  bb[3:0]
//   din[19]     warm
//   din[18:14]  warm_band[4:0]
//   din[13:0]   warm_word[13:0]
// dout[14:0] = {band[4:0], dac[7:0], osc_en, inj_en}
//   dout[14:10] band[4:0]
//   dout[9:2]   dac[7:0]
//   dout[1]     osc_en
//   dout[0]     inj_en
//
// In the d_cosim instance a vector's nodes are listed most significant bit
// first, inputs and outputs alike (tool notes, section ngspice):
//   a1 [rst_n clk div_clk ds1 ds0 bb3 bb2 bb1 bb0 warm wb4 .. wb0
//       ww13 .. ww0] [band4 .. band0 dac7 .. dac0 osc_en inj_en] model
//
// Build (in a run folder outside the repository; RTL is the repository's
// rtl folder):
//   ngspice -- vlnggen --top-module kabel_ctrl_cosim RTL/kabel_ctrl_cosim.sv \
//       RTL/kabel_ctrl.sv RTL/kabel_track.sv RTL/kabel_sdm.sv
//   mv .so kabel_ctrl_cosim.so
// vlnggen names the library after a .v source; with only .sv sources it
// writes ".so" (and the folder _obj_dir), hence the rename. The model line:
//   .model ctrl d_cosim(simulation="./kabel_ctrl_cosim.so" delay=100p)
// The timescale is for Icarus (simulation="ivlng"); Verilator needs none.
// d_cosim drives no output at the DC operating point: see kabel_ctrl.
module kabel_ctrl_cosim #(
    parameter int GAIN = 1,
    parameter int POL  = -1,
    parameter int FRAC = 5
) (
    input  logic [28:0] din,
    output logic [14:0] dout
);

  logic [4:0] band;
  logic [7:0] dac;
  logic       osc_en, inj_en;

  kabel_ctrl #(
      .GAIN(GAIN),
      .POL (POL),
      .FRAC(FRAC)
  ) u_ctrl (
      .clk      (din[27]),
      .rst_n    (din[28]),
      .div_clk  (din[26]),
      .div_state(din[25:24]),
      .bb       (din[23:20]),
      .warm     (din[19]),
      .warm_band(din[18:14]),
      .warm_word(din[13:0]),
      .band     (band),
      .dac      (dac),
      .osc_en   (osc_en),
      .inj_en   (inj_en)
  );

  assign dout = {band, dac, osc_en, inj_en};

endmodule
