# Notes: the HBT CML dividers and the level converter (task div)

Files: blocks/div4.sp, blocks/div7.sp, blocks/cml2cmos.sp,
benches/blk_div.sp, benches/blk_cml2cmos.sp, behav/div4.sp, behav/div7.sp,
behav/cml2cmos.sp.

Figures marked "blk_div" or "blk_cml2cmos" come from `signoff sim
signoff/kabel_octa.toml BENCH --corner C` on 2026-12-20 (machine date), one
corner at a time, on the final netlists. Lines marked "scratch" come from
plain ngspice decks under /tmp with the kit's corner libraries, the corner's
temperature and rails (they are not kept in the repository); they sized the
blocks, and where a netlist changed after them they say so.

## 1. Blocks

Port orders:

| subcircuit | ports |
|---|---|
| div4 | `in_p in_n out_p out_n en vcs vcc gnd` |
| div7 | `in_p in_n out_p out_n en vcs vcc gnd` |
| cml2cmos | `in_p in_n out vcs vcc vdd gnd` |

### Latch style of both dividers

Every latch is a static CML latch (track pair, cross-coupled hold pair,
loads to vcc) whose clock pair is its tail: both clock transistors have their
emitters on one rppd R_E, which goes to a shared nMOS enable switch, and
their bases sit at vcs in DC through rppd; the clock reaches them through
cap_cmim. At the clock crossing R_E carries 0.3 V at 0.5 mA per unit of Nx,
as the block conventions ask of a tail; away from the crossing the mean
current stays 2-5% above 0.3 V / R_E (blk_div, tt). The reasons:

- no emitter followers: a stacked clock pair under the data pairs needs its
  bases one Vbe below the data, which costs two followers and their sinks a
  level shift (or, AC-coupled, a bias that must land in a 0.12 V window at
  fast_cold: 2 Vbe <= base high <= vcc - Vbe + 0.3 V);
- 6 transistors a latch instead of 7: div7 with standard latches needs
  6 x 7 + 11 gating + 1 enable = 54, over its budget of 50;
- the clock bases near vcs keep the clock pairs' collectors (about
  vcc - Vbe) above their bases at every corner.

The price: the latch current follows the clock amplitude a little (measured
above), and the clock is AC-coupled, so the DC operating point has a
balanced clock (section 3, failure 4).

Enable: en (1.2 V CMOS) drives the gate of one sg13_lv_nmos (200u/0.13u,
40 fingers) under all R_E of a block. Low: no current path, no tail current,
both outputs at vcc, nothing drawn from vcs. The switch drops 11-15 mV at tt
(4-5% of the R_E drop); its gate is about 0.2 pF on en.

### div4

Two divide-by-2 stages of two latches each, 24 npn13G2 + 1 nMOS = 25
transistors (budget 30), 16 rppd, 4 cap_cmim.
- Stage 1 (13-15 GHz): latches at 2 mA (R_E 150 ohm; clock pair Nx=2 each,
  data and hold pairs Nx=2), loads 131 ohm. Clock from in_p/in_n through
  123 fF, 2 kohm to vcs.
- Stage 2 (6.5-7.5 GHz): latches at 1 mA (R_E 300 ohm, Nx=1), loads
  263 ohm; clock from slave 1 through 74 fF, 3 kohm to vcs.
- Output: slave 2, CML at vcc levels, 50% duty.
- Current and power: see section 2 (6.1 mA, 15.3 mW at tt).

### div7

Three flip-flops A, B, C (out = A) and two OR gates, 47 npn13G2 + 1 nMOS =
48 transistors (budget 50), 33 rppd, 3 cap_cmim.
- Count: G = A|B, H = A|C; A+ = ~C & G, B+ = ~(G & H), C+ = ~B & H. Cycle
  (CBA) 001 101 100 110 000 010 011, 111 goes to 000 in one clock. Output
  duty 3/7 = 42.9% (A high for 3 of 7 input periods).
- Each master takes its two-input function in its track section (two inputs
  in parallel against a vref transistor: a NOR): +1 transistor each. The
  gates are emitter-coupled OR gates with their own tails (Nx=1, 0.5 mA,
  600 ohm loads).
- Why this count: an exhaustive search (C, scratch) over next-state
  functions that are single-level ORs/ANDs of literals, in masters, slaves
  and up to two separate gates, found no 7-state cycle of three flip-flops
  with gating merged into the latches only, none with one gate, and at
  11 extra transistors (two 2-input gates + three merged inputs) the first
  ones whose output bit is high in one run per cycle (the cost-10 ones
  toggle an output bit two or three times in 7 clocks).
- vref = vcc - 0.15 V from a rppd divider (3 k over 47 k, 216 fF).
- Latches 0.5 mA (R_E 600 ohm, Nx=1), loads 500 ohm. Clock from div4
  through 200 fF, 3 kohm to vcs; a 100 kohm rppd pulls the in_n side 34 mV
  below vcs (failure 4).
- Current and power: 4.3 mA, 10.7 mW at tt.

### cml2cmos

rppd dividers 20 k over 10 k per side (with 6 fF cap_cmim across the upper
resistor) take the CML input to about 0.78 V at tt with a third of its swing;
an nMOS pair (2u/0.13u, 1.2 kohm rppd tail, about 110 uA at tt) with a pMOS
mirror (12u/0.26u) and two inverters (0.5u/2u, 1u/2u) give 0 / vdd. 8 MOS
(budget 8), 5 rppd, 2 cap_cmim. DC-coupled all the way, so the sampler's
decisions with long runs pass; the vcs and vcc ports are not connected
inside (no HBT is needed; the dividers' 0.16 mA is drawn through the
driver). Power 0.55 mW at tt (0.40 mW of it the dividers).

### Behavioural views

behav/div4.sp and behav/div7.sp: adc_bridge on the differential input (the
slaves are transparent while in_n is high, so the output moves after the
falling crossing of in_p - in_n, as in the transistors), d_dff stages reset
while en is low, div7's gates as d_or/d_and/d_nand, dac_bridge and B-sources
for CML levels (both outputs at vcc while en is low). behav/cml2cmos.sp:
adc_bridge with 350 ps delay, dac_bridge, B-source to 0 / vdd. Every bridge
and gate has its delays set. Checked once (scratch, ngspice, 14 GHz sine,
30 ns): div4 -> div7 -> cml2cmos divides by 28.000, CML duty 0.4283, CMOS
duty 0.4285; delays from the falling input crossing: div4 24.8 ps
(transistors 19 ps at tt), div7 17.5 ps (transistors 11 ps); cml2cmos
370 ps (rechecked after its delay was raised to match the final
transistors' 371 ps; that run: 27.9998 input periods an output period over
10 periods, duty 0.4284).

## 2. Figures

### blk_div (2026-12-20): div4 -> div7 -> cml2cmos

Bench: ideal differential CML sine (300 mV single-ended, common mode
vcc - 0.15 V) into div4, div7 and cml2cmos as in the loop, 10 fF on the
CMOS output, the task's vcs stand-in, en low at the operating point, up at
1 ns, down at 12 ns, up again at 12.2 ns; 62 ns from .op, trap, 0.5 ps
step; steady figures over 22-62 ns. One run of the final bench at each
corner (slow_hot, then tt, then fast_cold), each with 14, 13 and 15 GHz.

- ratio: input periods per output period, the mean over the window;
  ratio_min and ratio_max: the shortest and longest single period. Their
  spread (27.9992-28.0001) is the 0.5 ps time step against 2 ns, not a
  count: one input period more or less would read 27 or 29.
- duty: the CMOS output; duty_cml: div7's output (3/7 = 0.4286 by design).
- Power by block: div7's supply current less the converter's input current
  (drawn through div7's loads), which is counted as cml2cmos's.
- t_start_*: en to a block's first output toggle after its output has
  resolved; t_first_out: en to the first CMOS output edge; start_ratio and
  start_count: three whole output periods from the second output edge on,
  after both starts (in input periods, and rounded).
- vbc_max: the worst base-collector forward bias of any HBT over the run.

Limits and targets: division exact (28, every period), output 464-536 MHz,
start within 2 ns, div4 20 mW and div7 12 mW at tt (targets).

Input 14.0 GHz:

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| ratio | 27.99979 | 27.99984 | 27.99978 |
| ratio_min | 27.9993 | 27.9994 | 27.9993 |
| ratio_max | 28.0000 | 28.0000 | 28.0000 |
| fout_mhz | 500.004 | 500.003 | 500.004 |
| duty | 0.4290 | 0.4056 | 0.4420 |
| duty_cml | 0.4283 | 0.4282 | 0.4283 |
| i_div4_ma | 6.113 | 5.487 | 6.434 |
| i_div7_ma | 4.267 | 3.810 | 4.499 |
| i_c2c_vcc_ma | 0.157 | 0.133 | 0.185 |
| i_c2c_vdd_ma | 0.120 | 0.095 | 0.161 |
| p_div4_mw | 15.28 | 13.03 | 16.89 |
| p_div7_mw | 10.67 | 9.05 | 11.81 |
| p_cml2cmos_mw | 0.536 | 0.424 | 0.688 |
| t_start_div4_ns | 0.129 | 0.264 | 0.125 |
| t_start_div7_ns | 0.141 | 0.148 | 0.134 |
| t_first_out_ns | 0.814 | 0.925 | 0.719 |
| start_ratio_min | 27.901 | 27.924 | 27.929 |
| start_ratio_max | 27.998 | 27.999 | 27.999 |
| start_count_min | 28 | 28 | 28 |
| start_count_max | 28 | 28 | 28 |
| vbc_max_div4 | 0.312 | 0.280 | 0.326 |
| vbc_max_div7 | 0.344 | 0.323 | 0.355 |

Input 13.0 GHz:

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| ratio_13g | 27.99980 | 27.99984 | 27.99979 |
| ratio_min_13g | 27.9994 | 27.9995 | 27.9993 |
| ratio_max_13g | 28.0001 | 28.0001 | 28.0001 |
| fout_mhz_13g | 464.289 | 464.288 | 464.289 |
| duty_13g | 0.4305 | 0.4113 | 0.4413 |
| p_div4_mw_13g | 15.29 | 13.04 | 16.89 |
| p_div7_mw_13g | 10.69 | 9.07 | 11.83 |
| t_start_div4_ns_13g | 0.122 | 0.283 | 0.118 |
| t_start_div7_ns_13g | 0.135 | 0.150 | 0.128 |
| start_ratio_min_13g | 27.915 | 27.929 | 27.942 |
| start_ratio_max_13g | 27.999 | 27.999 | 27.999 |
| start_count_min_13g | 28 | 28 | 28 |
| start_count_max_13g | 28 | 28 | 28 |
| vbc_max_div4_13g | 0.311 | 0.280 | 0.324 |
| vbc_max_div7_13g | 0.344 | 0.324 | 0.346 |

Input 15.0 GHz:

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| ratio_15g | 27.99977 | 27.99983 | 27.99976 |
| ratio_min_15g | 27.9993 | 27.9994 | 27.9992 |
| ratio_max_15g | 28.0001 | 28.0001 | 28.0001 |
| fout_mhz_15g | 535.719 | 535.717 | 535.719 |
| duty_15g | 0.4268 | 0.3989 | 0.4423 |
| p_div4_mw_15g | 15.28 | 13.02 | 16.88 |
| p_div7_mw_15g | 10.65 | 9.03 | 11.79 |
| t_start_div4_ns_15g | 0.107 | 0.248 | 0.103 |
| t_start_div7_ns_15g | 0.119 | 0.147 | 0.113 |
| start_ratio_min_15g | 27.887 | 27.922 | 27.915 |
| start_ratio_max_15g | 27.998 | 28.001 | 27.998 |
| start_count_min_15g | 28 | 28 | 28 |
| start_count_max_15g | 28 | 28 | 28 |
| vbc_max_div4_15g | 0.312 | 0.279 | 0.326 |
| vbc_max_div7_15g | 0.359 | 0.324 | 0.367 |

### blk_cml2cmos (2026-12-20)

Bench: ideal CML square pair (common mode vcc - 0.15 V, 50 ps edges, 50%
duty) into cml2cmos, 10 fF load; delays from the input's zero crossing to
out at vdd/2; 20-80% edges; power over 4-24 ns at 500 MHz and 600 mVppd.
One run of the final netlist at each corner.

| figure | tt | slow_hot | fast_cold | limit |
|---|---|---|---|---|
| delay_ps | 371 | 480 | 291 |  |
| delay_rise_ps | 366 | 486 | 278 |  |
| delay_fall_ps | 376 | 475 | 304 |  |
| duty | 0.5047 | 0.4944 | 0.5132 | 0.45-0.55 |
| t_rise_ps | 50.5 | 69.4 | 37.7 |  |
| t_fall_ps | 43.2 | 60.4 | 33.5 |  |
| p_vdd_mw | 0.150 | 0.112 | 0.208 |  |
| p_vcc_mw | 0.396 | 0.318 | 0.491 |  |
| p_mw | 0.546 | 0.430 | 0.699 | 1 mW target at tt |
| duty_550m | 0.5046 | 0.4920 | 0.5144 | 0.45-0.55 |
| delay_550m_ps | 370 | 477 | 291 |  |
| duty_200mv | 0.4808 | 0.4608 | 0.5200 | 0.45-0.55 (at the least CML swing) |
| delay_200mv_ps | 553 | 678 | 456 |  |

### Scratch

- div4 alone, sine input (a scratch copy of the final sizes, its two clock
  bias resistors 1% apart from them): steady division by 4 with 60 and
  100 mV single-ended at 13 and 15 GHz at all three corners; with no input
  the first stage runs by itself at 27.8 GHz (tt), 20.7 GHz (slow_hot),
  33.9 GHz (fast_cold).
- div7 alone, 25 ps-edge CML square input (a scratch copy of the final
  netlist): division by 7, CML duty 0.4283, from 2.5 to 5 GHz at all three
  corners.
- div4 -> div7 with en high at the operating point (final netlists):
  converges at all three corners.


## 3. Design failures (symptom / cause / fix)

1. div7 over budget. Symptom: standard stacked latches (7 transistors) plus
   the least gating (11) and the enable (1) give 54 of 50 transistors.
   Cause: a 7-state count of three flip-flops needs two gates (search above).
   Fix: the clock pair is the tail (6 transistors a latch): 48.
2. div7 first count. Symptom: the cheapest counts (10 extra transistors)
   have no state bit with one high run per cycle; the output would toggle
   2-3 times in 7 clocks. Cause: in those cycles every bit changes more than
   twice. Fix: the 11-transistor count with A as output (one run of 3).
3. div4 "fails" at small input (scratch). Symptom: ratio 3.3 instead of 4
   with 60-100 mV single-ended input. Cause: the measure started on the
   third output edge, inside the start-up; in steady state the division was
   exact down to 60 mV at all three corners. Fix: measures start after the
   settling (the benches measure the last 40 ns).
4. div7 operating point at slow_hot (scratch). Symptom: "Transient op
   failed, timestep too small" and "temperature limiting function received
   NaN" at 125 C with en high; converges with the tails off. Cause: the
   AC-coupled clock is balanced in DC (both clock bases at vcs), so all six
   latches are half transparent and the counter's DC point is metastable.
   Fix: a 100 kohm rppd from the in_n clock node to gnd (34 mV offset, masters
   transparent in DC): the operating point converges at all three corners
   with en high (div4 -> div7 chain, scratch), and the division is unchanged.
   div4 converges without it (symmetric metastable point) and has none.
5. cml2cmos, first cut (scratch). Symptom: delays 300-470 ps and duty 46% at
   slow_hot. Cause: the divider's RC (rppd of 20-40 kohm with their own
   capacitance) and a weak mirror. Fix: cap_cmim across the upper divider
   resistors, mirror widened, tail 1.2 kohm.
6. cml2cmos duty with a small input. Symptom: at 200 mVppd (the least CML
   swing of the block conventions) duty 44.1% at slow_hot (blk_cml2cmos,
   2026-12-20, with the earlier 6u/0.13u mirror and a 1.5u first pMOS). Cause: too little gain at node a, so the inverter's
   threshold decides the crossing. Fix: mirror 12u/0.26u (more output
   resistance) and the first inverter's pMOS 2u to centre it: 46.1-52.0% at
   200 mVppd, 49.4-51.3% at 600 mVppd over the corners; the delay rose to
   290-480 ps (no limit on it).
7. blk_div start-up figures. Symptom: first version printed 4 ps for
   div4's start (the zero crossing of the still balanced outputs), and a
   "29" count at slow_hot, 15 GHz. Cause: the first crossing after en is the
   output resolving from the disabled state, and the first CMOS output edge
   after the second start was such a resolving edge (off the clock grid:
   28.8 input periods to the next). Fix: a block starts dividing at its first
   zero crossing after its output has resolved (|diff| > 0.1 V); the start
   periods are counted from the second output edge on.
8. Behavioural check. Symptom: meas "out of interval" on the behavioural
   chain. Cause: dac_bridge's out_undef of 0.5 put the output exactly on the
   threshold at t = 0. Fix: out_undef = 0 in all three views.

## 4. Unresolved, and finds for others

- The reading of the tail rule. The block conventions (section CML) describe
  a tail as an npn13G2 with its emitter through R_E and its base at vcs. Here
  the clock pair is that npn: its bases sit at vcs in DC and the clock rides
  on them through cap_cmim, and R_E carries 0.3 V at the clock crossing. The
  lead should confirm this reading or say otherwise in the conventions; if
  separate tails are required, div7 does not fit its budget of 50 (54).
- CMOS output phase after en (scratch, slow_hot, 15 GHz, the bench's
  sources): div7's CML edges sit on their final phase of the input within
  two output periods, but the cml2cmos output's edges drift about 20 ps over
  the first 10 ns. The count is not affected (start_count 28 at every
  corner), but the cause was not found; candidates are the HBTs' thermal
  time constant (rth x cth of the kit's model, about 5 ns for Nx=1) moving
  div7's output levels, and the bench's weak vcs stand-in.
- The chain's CMOS duty is 3/7 shifted by the converter: 0.399-0.443 over
  corners and inputs (blk_div). presc4 must take the divider output on
  rising edges only (a Johnson counter does).
- cml2cmos's input dividers load each driver with 30 kohm to gnd per side
  (78 uA at tt): the refbuf and sampler designers should count that
  current through their loads (for example 29 mV on a 375 ohm load). Its
  vcs and vcc ports are not connected inside.
- div4 and div7 draw about 27 uA from vcs together at tt (base currents and
  div7's 11 uA offset resistor): the bench's 0.5 mA stand-in drops by about
  18 mV (6% less tail current in the benches); the bias block's follower
  (2.5 ohm, from its header) makes this negligible in the whole deck.
- en drives a 200 um nMOS gate in each divider (about 0.2 pF each).
- Without an input, div4's first stage oscillates by itself (scratch, tt:
  its slave toggles at 27.8 GHz with no clock; 20.7 GHz at slow_hot) and
  div7 counts whatever follows: the logic must not count divider edges with
  the oscillator off.
- The div4 input load on tapbuf (123 fF in series with two clock bases,
  about 25 fF a side) is an estimate from the sizes, not measured.
- Not run: mismatch, supply ripple and the rails' bond wires, extracted
  parasitics, jitter, an input-amplitude sweep in the committed benches (the
  scratch sweep on div4 alone found exact division down to 60 mV
  single-ended at all three corners, 13 and 15 GHz).
- blk_div prints its intermediate measure values (tx, ty, e1-e5, ...) as
  well, since meas statements always print; signoff lists them with the
  figures. No row reads this bench.
- Tool find: ngspice measures on an XSPICE dac_bridge output fail ("out of
  interval") when out_undef puts the output exactly on the threshold at
  t = 0; the behavioural views therefore use out_undef = 0.
