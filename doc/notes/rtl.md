# Notes: the first logic issue (rtl)

Files: `rtl/kabel_ctrl.sv`, `rtl/kabel_track.sv`, `rtl/kabel_sdm.sv`,
`rtl/kabel_ctrl_cosim.sv`, `tb/kabel_ctrl_tb.sv`, `tb/Makefile`,
`tb/track_bw.py`, `benches/cosim_demo.sp`. Tools on this machine: Verilator
5.046, Yosys 0.69 (read_slang built in), ngspice-45, Icarus Verilog 13.0.

## 1. Summary of each module and file

**kabel_ctrl** (top). Two-flop reset synchroniser on clk (rst_n clears it at
once; release two edges after rst_n rises). A state register, ST_RST = 0 (the
reset value, and the value Verilator starts with), ST_IDLE, ST_TRACK. All
other registers reset asynchronously from the synchronised reset to
constants (word 8192, band 16, code 128, sigma-delta states 0). While the
state is RST, that is during reset and up to the first edge after release,
the outputs are a multiplexer of the inputs: warm = 1 gives band =
warm_band, dac = warm_word[13:6], osc_en = 1, inj_en = 0 (injection starts
with tracking at the first TRACK cycle, design review F23; until the evening
of 2026-12-21 the preset held inj_en = 1); warm = 0 gives 16,
128, 0, 0. At the first edge after release the band register loads
warm_band, the word loads warm_word, the sigma-delta makes its first code
from a zero state (= warm_word[13:6]), and the state goes to TRACK (warm) or
IDLE (no warm). So the registers take the very values the preset showed: no
step on band or dac. TRACK: osc_en = inj_en = 1. IDLE: osc_en = 1, inj_en =
0, band 16, dac 128, for good: start-up, band search, fine acquisition,
lock, loss of lock, watchdog, near_rail, the register port and the ports
lock, lol, band_fail, near_rail are NOT built; the header says so.
div_clk and div_state are inputs, unused, under a lint waiver. warm is read
only in RST.

**kabel_track** (tracking filter). ones = number of ones in bb; s = 2*ones -
4; word_d = load ? load_word : en ? sat14(word + POL*GAIN*s) : word; word <=
word_d. Saturation at 0 and 16383, no wrap. word_d, the next word, feeds the
sigma-delta, so the code follows the word without a cycle's lag. GAIN
(1..255) and POL (+1/-1) are parameters, checked at elaboration. Defaults:
GAIN = 1, POL = +1 (a placeholder: the sign depends on the sampler polarity
and the DAC's tuning direction, neither measured yet). The header holds the
GAIN calculation and the bandwidth estimate (section 4, first item: the
estimate does not meet 1 MHz).

**kabel_sdm** (second-order sigma-delta, 14-bit word to 8-bit code).
Error feedback written as two integrators of the quantisation error:
xc = min(x, 16320); v = xc + i1 + i2; y = clamp(floor(v/64), 0, 255);
i1' = i1 + xc - 64y (never clamped); i2' = clamp(i2 + i1', 0, 63). For words
63..16257 no clamp acts and 64y = xc - (1 - z^-1)^2 e (second order). The
header proves that i1 stays in -63..63 for any input sequence, so the mean
equals xc/64 within 126/N LSB over N cycles and no limit cycle runs away near
the ends (there the modulator loses order, not its mean). en = 0 runs the
step from a zero state, giving floor(xc/64) at once. 45 flip-flops in the
whole top (2 sync, 2 state, 5 band, 14 word, 8 code, 8 i1, 6 i2).

**kabel_ctrl_cosim** (`timescale 1ns/1ps`): kabel_ctrl behind one input and
one output vector, GAIN and POL passed through.

| vector | bits |
|---|---|
| din[28:0] | {rst_n, clk, div_clk, div_state[1:0], bb[3:0], warm, warm_band[4:0], warm_word[13:0]}: din[28] rst_n, din[27] clk, din[26] div_clk, din[25:24] div_state, din[23:20] bb, din[19] warm, din[18:14] warm_band, din[13:0] warm_word |
| dout[14:0] | {band[4:0], dac[7:0], osc_en, inj_en}: dout[14:10] band, dout[9:2] dac, dout[1] osc_en, dout[0] inj_en |

In the d_cosim instance, nodes are listed most significant bit first:
`[rst_n clk div_clk ds1 ds0 bb3 bb2 bb1 bb0 warm wb4..wb0 ww13..ww0]
[band4..band0 dac7..dac0 osc_en inj_en]`. The cosim demo run confirms the
order (the warm codes, the release and the tracking direction come out as
predicted; a wrong order would leave rst_n at a warm_word bit).

**tb/kabel_ctrl_tb.sv** (Verilator `--binary --timing`, SystemVerilog
testbench). Three kabel_ctrl instances on the same inputs (GAIN 1 POL +1,
GAIN 1 POL -1, GAIN 8 POL +1) and one lone kabel_sdm, a 125 MHz clock,
inputs changed 2 ns after a rising edge, rst_n released between edges. Eleven
cases, each printed as `case NAME: pass` or `case NAME: FAIL (...)`, then
`kabel_ctrl_tb: P passed, N failed` and `failures = N`:
warm_preset (t = 0 and in reset, warm and cold presets following the
inputs), track_entry (8 words and bands incl. 0, 63, 64, 16320, 16383:
TRACK on the third edge, word = warm_word, band never off, dac =
warm_word[13:6] through the entry cycle, then within the modulator's bound,
enables stay 1; sampled 1 ns after each edge and mid-cycle), track_dir (each
s of +4, +2, 0, -2, -4 moves the word by exactly POL*GAIN*s a cycle for the
three instances; dac mean moves the same way), word_sat_top and
word_sat_bottom (both POLs and GAIN 8; no wrap; dac 255 / 0),
sdm_mean (words 0, 1, 31, 63, 64, 65, 4095, 8191, 8192, 12345, 16319, 16320,
16383, 4096 cycles each, through the top with s = 0), sdm_sweep (lone
modulator, every word 0..16383, 250 cycles each, bit-exact against a
wide-integer model, code bound, model i1 bound, mean), sdm_jumps (1,000,000
random inputs with en low one cycle in 997, and 100,000 alternations
0/16383), sdm_shaping (65,536 cycles of tracking under pseudo-random bb;
Blackman window; power in bins 60..79 and 600..799; slope 40 +- 5 dB a
decade), idle_path (2000 cycles), reset_reassert (rst_n falling in TRACK
shows the preset at once). The criteria were written before the first run.

**tb/Makefile**: `run` (build into build/tb under the repository root, run,
print the log; non-zero exit if the build fails, the binary exits non-zero
or no `failures = N` line appears; exit 0 otherwise, so that the figure
carries failed cases), `check` (as run, and non-zero when N > 0), `lint`
(Verilator -Wall on the top and on the wrapper), `synth` (the Yosys command
below, which must report 0 problems; prints the cell counts), `bw` (the
bandwidth table), `clean`. `-j 1`, no `-march=native`, no threads.

**tb/track_bw.py** (Python 3, standard library only): the linearised loop
model of kabel_track's header; prints crossover, phase margin and closed-loop
-3 dB bandwidth over GAIN, beta and sigma, and the sigma each GAIN needs.

**benches/cosim_demo.sp**: plain ngspice deck, no kit models: 125 MHz clock,
rst_n, bb and the constant warm inputs (one DC source a bit: warm_word =
10000, warm_band = 21) through adc_bridge (in_low = in_high = 0.6 V, rise and
fall delays 10 ps), d_cosim (delay 100 ps), dac_bridge (0 / 1.2 V, 20 ps
edges), behavioural sources that read the codes back as volts. Because
d_cosim gives no output at the operating point (section 3), the deck holds a
deck-level preset path, `out = cosim_out | (pre & warm_bit)` with pre high
for the first 1 ns, XSPICE gates of 1 ps delay; the checks on the logic's own
outputs (raw_*) at the operating point and at t = 0 stay in as listed misses.

## 2. What was run, and the results

All runs on this machine, one at a time, single-threaded.

- **Lint**, `make -s -C tb lint` (Verilator 5.046 `--lint-only -Wall`, top
  kabel_ctrl, and top kabel_ctrl_cosim): clean, exit 0. A GAIN of 0 or a POL
  of 2 stops elaboration with the parameter check's message.
- **Synthesis**, `make -s -C tb synth`, which runs from the repository root
  `yosys -p "read_slang rtl/kabel_ctrl.sv rtl/kabel_track.sv
  rtl/kabel_sdm.sv; synth -top kabel_ctrl; stat"`: passes, "Found and
  reported 0 problems", slang "0 errors, 0 warnings". **442 cells**: 45
  flip-flops (41 $_DFF_PN0_, 4 $_DFF_PN1_), 151 NAND, 82 AND, 37 XNOR,
  35 XOR, 34 ORNOT, 32 OR, 14 ANDNOT, 9 NOR, 2 MUX, 1 NOT. The only warning
  in the log is ABC's "The network is combinational", which it prints for
  the combinational part it is handed.
- **Bench**, `make -s -C tb run` (final run, after the last edit of the
  RTL, other than a comment in the cosim wrapper, which the bench does not
  read, and of the bench): `kabel_ctrl_tb: 11 passed, 0 failed`, `failures = 0`, exit 0;
  39.5 s wall, of which about 22 s are the Verilator build and 17.6 s the
  simulation (43 ms of simulated time, 5.4 million clk cycles). `make -s -C tb check`: exit 0.
  Figures printed by that run:
  - sdm_mean: error 0.0000 LSB at every listed word except 16319 (0.0156
    LSB); codes used 0..2 at words 1..65, at most 3 codes wide elsewhere.
    Word 16383: mean 255.00000, the top code; word/64 = 255.98438 is printed
    beside it (section 4).
  - sdm_sweep: worst mean error over 250 cycles 0.2160 LSB (word 4105);
    model i1 range -63..63 (the bound of the header reached, not passed).
  - sdm_jumps: model i1 range -63..63; bit-exact throughout.
  - sdm_shaping: word 8088..8994 during the record, power 4.829e-06 in bins
    60-79 and 3.498e-02 in bins 600-799, slope 38.49 dB a decade.
- **Mutants** (the bench's own power, in scratch copies under /tmp, not
  committed; each one change): output multiplexer on the synchroniser
  output instead of the state (track_entry fails, 28 errors); word wraps
  instead of saturating (word_sat_top, word_sat_bottom fail); sigma-delta
  made first order (sdm_sweep, sdm_jumps, sdm_shaping fail, slope 20.00 dB a
  decade); POL ignored (track_dir, both word_sat cases fail); en no longer
  zeroing i1 (first missed by every case, see section 3; after the fix
  sdm_jumps fails with 661,713 errors). The clean copy passed each time.
- **Bandwidth estimate**, `make -s -C tb bw`: see kabel_track's header; at
  K_DAC = 0.5 MHz a code and sigma = 0.25 ps, GAIN = 1 gives f_3dB = 1.86 /
  2.22 / 2.67 MHz at beta = 0.25 / 0.20 / 0.15; GAIN = 8 is unstable in the
  linear model at sigma <= 0.5 ps. Under 1 MHz needs sigma >= 0.77 ps
  (GAIN 1, beta 0.15).
- **vlnggen**, in /tmp/rtl_cosim_final:
  `ngspice -- vlnggen --top-module kabel_ctrl_cosim /work/main/rtl/kabel_ctrl_cosim.sv /work/main/rtl/kabel_ctrl.sv /work/main/rtl/kabel_track.sv /work/main/rtl/kabel_sdm.sv`
  then `mv .so kabel_ctrl_cosim.so`. Four builds took 15.0, 18.7, 15.6 and
  18.8 s wall (Verilator's C++ build was 14.4, -, 15.1 and 18.2 s of them).
  The last build is of the final files. No
  input/output count warning from d_cosim (29 in, 15 out).
- **Cosim demo**, `ngspice -b /work/main/benches/cosim_demo.sp` in the same
  folder, final run (final files): exit 1, `listed_misses = 2`,
  `failures = 2`, `cosim_demo: FAIL`; 6.6 s wall. Figures:
  - operating point: op_dac_raw = 0, op_band_raw = 0 (listed miss);
    with the deck's preset op_dac = 156, op_band = 21, op_osc_en = op_inj_en
    = 1.2.
  - t = 0: t0_dac_raw = 0, t0_band_raw = 0 (listed miss); t0_dac = 156,
    t0_band = 21.
  - the logic's own outputs reach the preset at t_raw_dac_ps = 129.8 and
    t_raw_band_ps = 128.7 (d_cosim delay 100 ps plus the bridges' edges); the
    logic's dac stays 156 from 0.5 ns to 67 ns (through release at 38 ns and
    TRACK entry at 60 ns), the deck's from 0 to 67 ns.
  - after the deck's preset ends, deck outputs equal the logic's at all 374
    mid-cycle samples (ddiff_max = bdiff_max = 0).
  - band 21 throughout, osc_en and inj_en 1.2 V throughout.
  - tracking: dac mean 163.2 over 0.9..1.0 us (s = +4; expected 163.2) and
    148.441 over 2.9..3.0 us (s = -4; expected 148.4): the word follows bb
    in the expected direction, by the expected amount.
- **Cost of the cosim** (timing decks made from the demo in /tmp, op plus
  tran, no measures): at a 20 ps step limit (about 420 points a clk cycle),
  3 us and 6 us runs give 16.6 to 18.0 ms of ngspice user time per 8 ns clk
  cycle; at a 200 ps limit (62 points a cycle), 30 us runs take 8.6 to
  10.8 s, 2.3 to 2.9 ms a cycle. The same decks with the logic replaced by
  d_buffer stand-ins cost as much or more (2.3 to 5.1 ms a cycle at 200 ps,
  14 to 24 ms at 20 ps): on this shared machine the repeat-to-repeat spread
  is larger than the cosim's own share, which is therefore not resolved by
  these runs; the deck's cost follows its time points, not the logic.
- **Icarus**, in /tmp/rtl_cosim_ivl: `iverilog -g2012 -o
  kabel_ctrl_cosim.vvp -s kabel_ctrl_cosim` of the four files, and the demo
  with `simulation="ivlng" sim_args=["kabel_ctrl_cosim.vvp"]`: the operating
  point gives dac 0 and band 0 as with Verilator; the transient then made no
  progress (ngspice in a futex wait, 0 s of CPU time in 11 minutes) and was
  stopped by its job id. Not pursued: Verilator works.

## 3. Failures met: symptom / cause / fix

1. Symptom: the bench did not compile, "syntax error, unexpected edge".
   Cause: `edge` is a SystemVerilog keyword; a task was named so. Fix:
   renamed to `tick`.
2. Symptom: "Unknown $display-like format code: '%+'". Cause: Verilator has
   no `%+` flag. Fix: plain `%8.4f`.
3. Symptom: WIDTHTRUNC / WIDTHEXPAND warnings, fatal, in the bench (an int
   used as a condition, an int added to a longint). Fix: explicit
   comparisons and casts.
4. Symptom: Verilator -Wall UNUSEDSIGNAL on the sigma-delta's v[5:0] and the
   high bits of its 16-bit i1 sum. Cause: only floor(v/64) and the low 8
   bits are needed, by design. Fix: a lint waiver around the two
   declarations, with the reason in a comment.
5. Symptom: vlnggen with .sv sources wrote a library called `.so` and the
   folder `_obj_dir`. Cause: the vlnggen script takes the library's name from
   the first argument ending in `.v`; with none it keeps an empty name.
   Fix: rename after the build (`mv .so kabel_ctrl_cosim.so`), written in
   the wrapper's and the deck's headers.
6. Symptom: at the DC operating point and at t = 0 every d_cosim output is
   0 (dac 0, band 0, enables 0), for Verilator and Icarus alike; the preset
   appears 129 ps into the transient. Cause: ngspice-45's d_cosim code
   model, at TIME = 0, hands the inputs to the co-simulator but neither steps
   it nor drives its outputs, which keep their initial ZERO; its first step
   comes with the first accepted time point, and the output then follows
   after the d_cosim delay. Nothing in the logic or the wrapper can change
   this. Fix: none in the logic; the demo keeps the two checks as listed
   misses and shows a deck-level workaround (section 1 and 4).
7. Symptom: Icarus would not elaborate kabel_ctrl: "This assignment requires
   an explicit cast" at `state_d = warm ? ST_TRACK : ST_IDLE`. Cause: Icarus
   types a conditional of two enum labels as its base type. Fix: an if/else,
   which every tool accepts.
8. Symptom: Icarus in d_cosim hung at the start of the transient. Cause not
   found. Not fixed (section 4).
9. Symptom: the mutant "en no longer zeroes i1" passed every case. Cause:
   wherever en was low in the bench, i1 was already 0 (reset, IDLE at a word
   that is a multiple of 64, the sweep's words closing their pattern). Fix:
   sdm_jumps now holds en low one cycle in 997 under random inputs; the
   mutant then fails.
10. Symptom: sdm_sweep's worst mean error was exactly 0.0000 at every word
    over 256 (and 4096) cycles. Cause: from a zero state a constant word's
    pattern closes every 128 cycles (e(n) = k n(n+1)/2 mod 64), so a run
    of a multiple of 128 ends where it started; the check was then too easy.
    Fix: 250 cycles a word (worst 0.2160 LSB). With 4096 cycles a word the
    whole bench had taken 235 s; with 250 it takes about 40 s.
11. Symptom: the demo's first comparison of deck and logic outputs found a
    difference of 0.15 code. Cause: the deck's gates add 2 ps, visible
    during every 20 ps edge. Fix: compare at the 374 mid-cycle instants,
    away from the edges.
12. Symptom: "no such plot dd" in the demo. Cause: `destroy` removes plots,
    not vectors. Fix: `unlet`.

## 4. Unresolved

- **Tracking bandwidth.** With the placeholder K_DAC = 0.5 MHz a code, one
  word LSB is 7.81 kHz, and the linearised estimate of kabel_track's header
  (run `make -s -C tb bw`) gives a closed-loop bandwidth above the
  specification's 1 MHz for every GAIN >= 1 at the estimated sampler noise
  sigma = 0.25 ps: 1.86 to 2.67 MHz at GAIN = 1 over beta 0.25 to 0.15, and
  GAIN = 8 (the plan's 60 kHz step, DR-2) unstable in the linear model. It
  meets 1 MHz only if sigma >= 0.77 ps (beta 0.15), or with a step under
  about 2.5 kHz a decision, finer than this word's LSB. GAIN = 1 is the
  default as the nearest; the bound is not met. A fix belongs to the plan:
  two or more fractional bits below the 14-bit word in kabel_track (GAIN in
  quarter LSBs gives 0.71 MHz at beta 0.15, sigma 0.25 ps), a longer word
  into the sigma-delta, or a measured sigma / K_DAC that moves the numbers.
  The estimate itself must be redone with the tune bench's K_DAC and the
  model's fitted sigma and beta.
- **d_cosim at the operating point.** The logic's outputs are 0 at the DC
  operating point and at t = 0 in any deck (cause in section 3, item 6).
  The whole deck (DR-9: start from .op) needs its own preset path, such as
  the demo's OR with pre & warm bit, or a d_cosim that evaluates at TIME = 0.
  The demo's two listed misses stay until then.
- **Words 16321..16383.** The brief asks for the mean to equal word/64
  within one word LSB; the 8-bit code cannot exceed 255 = 16320/64, so at
  16383 the mean is 255, 63 LSBs below word/64. The bench checks
  min(word, 16320)/64 and prints word/64 beside it; the tracking word itself
  still saturates at 16383 as specified. near_rail (next issue) could warn
  before the word enters this range.
- **Placeholders.** POL = +1 and K_DAC = 0.5 MHz a code are not measured;
  the model is to fit POL, GAIN and sigma.
- **Not built.** Start-up, band search (div_clk, div_state unused), fine
  acquisition, lock and loss of lock, watchdog, near_rail, the register port
  and its ports. DR-1 and DR-7's logic bench cases do not exist yet.
- **Timing and gates.** No timing run: the 150 MHz target of the plan is
  not checked (the longest path is bb through the word adder and saturation
  into the sigma-delta's adder and clamps). At gate level the output
  multiplexer switches from the preset to the registers while both carry the
  same value; a static hazard of gate delays there is not analysed.
- **Icarus** in d_cosim hung at the start of the transient (section 3,
  item 8); not investigated.
- **Repository matters outside my files.** The bench builds into build/tb;
  the repository has no ignore rule yet, so build/ must be kept out of
  commits by the lead. The bench is not registered in
  signoff/kabel_octa.toml (the lead's); `make -s -C tb run` exits 0 with
  failures > 0 (the figure carries them), `make -s -C tb check` exits 1 then.
  track_bw.py needs python3 (standard library only).
