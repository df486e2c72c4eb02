# Notes: the varactor DAC with fewer devices and a clean mid-code carry (task dac3)

Files: blocks/dac.sp (rewritten; ports unchanged:
`.subckt dac code7 .. code0 vtune vdd gnd`), benches/blk_dac.sp (two small
changes, section 4). The structure is still the one the architecture names:
an 8-bit rppd resistor string (two levels, folded fine string) with a
Gray-keyed switch tree and an RC output pole. No R-2R.

Figures marked "blk_dac" come from `signoff sim signoff/kabel_octa.toml
blk_dac --corner C --out build/h_dac3/blk_dac_C`, run on 2026-12-21 (machine
date) with the final netlist. Lines marked "scratch" come from plain ngspice
decks under /tmp/h_dac3 (the kit's corner libraries, the corner's
temperature and vdd, the bench's own body); they sized the block. The
netlist's device lines were drafted by a scratch script
(/tmp/h_dac3/final2.py, not part of the project) and then edited by hand;
blocks/dac.sp is maintained by hand from here on.

## 1. Figures (blk_dac, 2026-12-21, final netlist)

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| monotonic | 1 | 1 | 1 | 1 |
| dnl_max_lsb | 0.033 | 0.066 | 0.184 | 0.035 |
| worst_dnl_code | 79 | 207 | 127 | 79 |
| dnl_mid_lsb (127 -> 128) | -0.013 | 0.027 | 0.184 | -0.026 |
| inl_max_lsb | 0.029 | 0.072 | 0.103 | 0.029 |
| min_step_lsb | 0.967 | 0.993 | 0.969 | 0.965 |
| pole_mhz (64 -> 128) | 2.43 | 1.95 | 1.68 | 3.04 |
| pole_dn_mhz (128 -> 72) | 2.25 | 1.84 | 1.87 | 2.74 |
| pole8_mhz (72 -> 136) | 2.14 | 1.73 | 1.49 | 2.65 |
| tog_err_lsb (127/128) | 0.008 | -0.005 | -0.025 | 0.010 |
| ripple_mv (127/128) | 2.81 | 2.45 | 4.25 | 4.12 |
| tog2_err_lsb (133/134) | 0.236 | 0.241 | 0.292 | 0.255 |
| ripple2_mv (133/134) | 0.55 | 0.48 | 0.68 | 0.78 |
| pwr_uw (DC mean) | 56.8 | 46.1 | 47.1 | 69.6 |
| pwr_tog_uw (127/128) | 74.5 | 61.7 | 62.5 | 90.0 |
| pwr_tog2_uw (133/134) | 57.1 | 46.4 | 47.4 | 70.0 |

Devices: 168 MOS (before: 200), 48 rppd (48), 1 cap_cmim (1).
Power: at most 90 uW (fast_cold, toggling 127/128) against the
architecture's 0.1 mW for the dac row.

## 2. The form before, same bench body (for comparison)

| figure | tt (scratch) | slow_hot (scratch) | slow_cold (blk_dac) | fast_cold (scratch) |
|---|---|---|---|---|
| dnl_max_lsb | 0.152 | 0.272 | 1.92 (code 127) | 0.069 |
| inl_max_lsb | 0.087 | 0.196 | 0.99 | 0.067 |
| pole / pole_dn / pole8 (MHz) | 2.12 / 2.18 / 1.96 | 1.63 / 1.75 / 1.52 | 1.09 / 1.75 / 0.86 | 2.75 / 2.72 / 2.54 |
| tog_err_lsb / ripple_mv | -0.159 / 1.76 | -0.207 / 1.68 | -1.18 / 3.13 | -0.054 / 1.76 |
| tog2_err_lsb / ripple2_mv | 0.125 / 0.46 | 0.139 / 0.41 | 0.12 / 2.29 | 0.132 / 0.62 |
| pwr_uw | 56.8 | 46.1 | 47.1 | 69.6 |

The slow_cold column is blk_dac of 2026-12-21 on the form before with the
bench before its tighter DC tolerance; the others are scratch runs of the
form before (git HEAD's blocks/dac.sp) with the bench as it now stands. A
scratch slow_cold run of the form before with the new bench was stopped
unfinished (time).

## 3. What changed and why

- Even tree with g4 at its root. With Gray keys g7..g4 over k = code[7:4],
  g4 = 1 holds exactly the segments whose even end is s2, s6, s10 or s14,
  and g4 = 0 those on s0, s4, s8, s12, s16. With g4 at the root the tree has
  nine leaves and no duplicate node (the old tree had 16 leaves on nine
  nodes): 26 MOS instead of 46. The previous helper's draft (/tmp/h_dac2)
  had found this order; the trees here are new. The s8 path (E of codes
  112-143) is three TGs and none is keyed by code7, so over the mid-code
  carry E does not move or switch at all.
- Odd tree: root code7, then g6, g5; nMOS alone below 0.47 V, pMOS alone
  above 0.71 V, TGs between: 20 MOS instead of 22, and wider.
- Gray bits: a 4-MOS XOR (a TG that passes code(i) when code(i+1) = 0, an
  inverter on code(i) supplied from code(i+1) and its complement otherwise).
  The fine keys' complements ng0..ng3 come from a 4-MOS XNOR built the same
  way, so g and ng switch together; the coarse keys' from an inverter. 14
  MOS of complements (code0 needs none), 28 + 16 + 6 for the XOR/XNOR and
  the inverters: 64 MOS of logic against 72.
- Fine tree: the same 15 Gray-keyed TG multiplexers (60 MOS), 1/1 um, the
  pMOS in one n-well tied to tap (the tree's nodes stay within one segment
  of tap).
- The fine string: R = 37.5 kohm (was 25 kohm), end resistors R/2 - 1.8
  kohm, equalisers scaled with R; the output cap_cmim 14 x 14 um (was
  18 x 18).

## 4. Bench changes (benches/blk_dac.sp)

- New figure dnl_mid_lsb: the dnl of the step 127 -> 128 (the mid-code
  carry, every bit flips).
- The DC sweep runs at reltol 1e-6, vntol 1e-9 (section 5, item 4); the
  transient sets reltol 1e-3, vntol 1e-6 (ngspice's defaults) before it
  starts. Nothing else changed; no limit was added or eased (neither the
  bench nor the project's rows hold a DAC limit).

## 5. Design failures met (symptom, cause, fix)

1. Mid-code carry DNL 1.92 lsb at slow_cold (blk_dac slow_cold, the form
   before). Cause: the fine string's current (0.12-0.18 uA) flows through
   the coarse path of the end that stays; at a boundary it reverses, and
   the step grows by 2 (path - end compensation)/R. The pivot of 127 -> 128
   is s8 (0.57 V), reached through four TGs whose nMOS and pMOS both
   conduct worst there at ss, 1.14 V, -40 C (scratch switch sweep, 1 um:
   nMOS 53 kohm at 0.55 V and 292 kohm at 0.6 V; pMOS with its well at vdd
   94 kohm at 0.6 V): about 40 kohm of path against R = 25 kohm. Fix: s8
   three TGs from the fine string (24/24 um, 20/20 um at the root), R
   raised to 37.5 kohm, pMOS wells on a string node where the switch's node
   range allows it. Result: section 1.
2. A first draft (scratch d1) tied each pMOS well to the switch's leaf-side
   node: dnl 11 lsb at code 223 at every corner. Cause: an off switch's
   other node may sit far above that well (the root's ee at vdd with the
   well at s2), forward biasing the drain junction. Fix: a well sits on a
   static string node no more than 0.16 V below the highest voltage either
   of the switch's nodes can take, else at vdd.
3. Widening the s9 path's pMOS from 16 to 24 um raised the 143 -> 144 step
   from 0.31 to 1.26 lsb (scratch d7, slow_cold DC). Cause: the kit's
   sg13_lv models give wrong currents for wide single fingers (scratch,
   slow_cold, 0.64 V, 1 mV across: pMOS 16 um 2.8 kohm, 24 um 42 kohm,
   24 um as 4 fingers 1.4 kohm; nMOS 16 um 9.4 kohm against 37 kohm for
   8 um). Fix: every device wider than 4 um is drawn in fingers of 4 um at
   most (ng = w / 4 um). Figures of drafts before this fix were discarded.
4. In-segment DNL read up to 0.18 lsb in scratch DC sweeps and 0.16 lsb in
   the bench. Cause: convergence noise of the default reltol (1e-3 of a
   0.6 V level is 0.6 mV, 0.13 lsb). Fix (bench): the DC sweep runs at
   reltol 1e-6, vntol 1e-9; in-segment DNL is now about 0.01 lsb. At this
   tolerance ngspice's own dynamic gmin stepping runs at some codes of the
   sweep (7 to 48 times a sweep in the final runs; the form before shows the
   same in scratch at tt); every code converged and the levels are smooth. The loop bench's
   dac_levels (not mine) reads the levels with default tolerances, so they
   carry the same ~0.1 lsb noise.
5. Ripple while toggling 133/134: 3.1-3.5 mV (blk_dac at all four corners
   on 2026-12-21, the draft with 2/2 um fine switches and ng0..ng3 from
   inverters; those runs' folders were since reused by the final runs; the
   form before 0.4-2.3 mV). That draft had dnl_max 0.03-0.18 lsb, poles
   1.57-2.86 MHz, tog2_err -0.33 to +0.17 lsb. Cause: an inverter's delay between g(i) and ng(i),
   so the fine TGs' nMOS and pMOS charges did not cancel (wells at vdd
   instead of tap: 3.7 mV, scratch fast_cold, so not the wells). Fix: ng0..
   ng3 from an XNOR beside the XOR (+8 MOS) and 1/1 um fine switches:
   0.78 mV (scratch fast_cold), see section 1.

## 6. Not met, or not done

- The pole: the architecture asks a 2 MHz pole; the measured 10-90% poles
  span 1.49 (slow_cold, step 72 -> 136) to 3.04 MHz (fast_cold, step 64 -> 128) over corners and steps. Part of the spread is
  the passive corners (rppd and cap_cmim at wcs/bcs), part the tree's
  switch resistance at mid-rail, part the step's direction and size. The
  cap is set so that the spread sits around 2 MHz; a tighter pole needs a
  corner-independent source resistance (not tried).
- Toggling errors (no row holds them): tog2_err (133/134) reaches +0.29 (slow_cold; the form before: +0.12 to +0.14)
  lsb and ripple_mv (127/128) RI90 mV, from the switching charge of the
  fine tree and of the roots (20 um TGs keyed by code7 and nb7, an
  inverter apart). Not reduced further for lack of time.
- rppd "V(i1,c) voltage is greater than specified by vmax" warnings from
  the kit's r3_cmc model appear in every run (2 to 658 a run in the final
  runs; the form before: 188 in its slow_cold log); not investigated.
- Wells: the coarse trees use separate n-wells on string nodes (s7, s10,
  s11, s12, s13, s14) and the fine tree one well at tap; a layout must keep
  them apart. No layout exists.
- Mismatch (samples) was not run. The loop, tune and start benches, which
  include the dac, were not run.
