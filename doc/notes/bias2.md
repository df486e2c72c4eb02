# Notes: the oscillator's bias outputs of the bias block (task bias2)

Files: blocks/bias.sp, benches/blk_bias.sp, behav/bias.sp (and a short
section appended to the notes of the buffers and CML bias, task buf).

Figures marked "blk_bias" come from `signoff sim -j 1 signoff/kabel_octa.toml
blk_bias --corner C` on 2026-12-20 (machine date), one corner at a time, on
the final netlist. Lines marked "scratch" come from plain ngspice decks under
/tmp (the kit's corner libraries, the corner's temperature and rails, the
final netlist of the block unless a line says otherwise); they are not kept
in the repository.

## 1. Block

Port order (new): `por_n vcs vbb vbi vtn vdd vcc gnd`.

| output | what it is | made by |
|---|---|---|
| vcs | CML tail bias, Vbe + 0.3 V | the existing loop, unchanged |
| vbb | base bias of the four cores: Vbe (0.5 mA per unit of Nx) + 0.25 V, sources 6.5-8 mA | replica pair Qr/Qs, integrating node g with a pMOS pull-up, gain stage Qg (cascode Qk), follower Qf (Nx=10) from vcc |
| vbi | DC level of the injection and dummy bases | vbb through 50 ohm onto 4 pF |
| vtn | gate bias of osc_array's sinks | 0.25 mA (half of a tail current) into a w=4u l=0.26u reference whose drain an npn cascode on vbi holds at 0.25 V |

- vbb: Qr (Nx=1, base on vbb, collector on vdd, Vce about 0.9 V like a core)
  and Qs (base on vcs) share Rt = 225 ohm through Re = 50 ohm and
  Rd + Re = 154 ohm. The loop lets Qs carry only what Mpu, a copy of a tail
  current (Qi: 0.3 V/600 ohm = 0.5 mA), gives its collector g; then
  vbb - Vbe(Qr) = 0.248 V at 0.49 mA in Qr, a ratio of rppd times
  vcs - Vbe. g is the integrating node (Cc 5.4 pF with 500 ohm from vbb);
  Qg/Qk drive the follower's base x2 (4 kohm pull-up, snubber 300 ohm +
  2 pF); Mpg pulls g up in reset, which saturates Qg and turns Qf off; a
  2.2 kohm bleed (0.5 mA) keeps Qf on without load; 2 pF on vbb.
- vtn: Qi (a tail on vcs, R_E = four of the bench's 150 ohm tail resistors
  in series) sinks 0.5 mA from the pMOS diode Mp1; Mp2 (half) gives 0.25 mA
  to the vtn node, through Qc (base on vbi, 80 ohm in its emitter) into Mr
  (w=4u l=0.26u, gate = vtn). Mr's drain sits at 0.25 V like the core sinks'.
  The sink currents track the CML tails (rppd sheet). 2 pF on vtn; Mrs
  grounds it in reset.
- Deviation from the task's wording: the reference is "diode-connected"
  through the cascode Qc (gate tied to the cascode's collector), not with
  drain on gate. A drain-on-gate reference fails the i_ref_ma limit
  (section 3, failure 2).
- Devices: 23 transistors of the budget's 30 (15 npn13G2, 5 sg13_lv_pmos,
  3 sg13_lv_nmos): vcs 10 (unchanged), vtn 6, vbb and vbi 7; 27 rppd;
  7 cap_cmim, 19.4 pF in all (vcs 4, vbb 9.4, vbi 4, vtn 2).
- No lv MOS sees more than vdd; the new npn stay under 1.05 V Vce except Qf
  (1.36-1.48 V) and Qk (1.36-1.64 V, base on vdd).

## 2. Figures

### blk_bias (2026-12-20)

DC point: por_n high, vbb loaded by 7 mA, vbi unloaded, vtn loaded by gates.
Bench loads of osc_array: vbb through 13.75 ohm onto 8 pF (four centre taps
of 55 ohm and 2 pF), vtn through 5 kohm onto 3.6 pF. The vbb reference is an
independent npn13G2 Nx=8 at 4 mA, diode-connected, on an ideal 0.25 V.

| figure | tt | slow_hot | fast_cold | limit |
|---|---|---|---|---|
| vcs_v (V) | 1.1456 | 1.0671 | 1.2009 | |
| i_tail_ma | 2.0006 | 1.8052 | 2.2515 | |
| rout_ohm | 2.44 | 6.90 | 1.00 | |
| i_tail_load_ma | 1.9970 | 1.7964 | 2.2498 | |
| vcs_reset_mv | 0.09 | 2.29 | 0.04 | |
| settle_ns (vcs, 3 mV) | 13.7 | 15.3 | 15.4 | |
| zout_max_ohm / at GHz | 64.1 / 0.45 | 94.6 / 0.28 | 45.6 / 0.63 | |
| recover_high_mv | 0.003 | 0.001 | 0.003 | |
| vbb_v (V) | 1.0936 | 1.0115 | 1.1485 | |
| vbi_v (V) | 1.0936 | 1.0114 | 1.1485 | |
| vtn_v (V) | 0.7037 | 0.7609 | 0.6660 | |
| vbb_err_mv | -0.18 | -11.08 | +10.11 | +-20 |
| vbi_err_mv | -0.19 | -11.12 | +10.11 | |
| vbb_drop_mv (0 to 7 mA, DC) | 0.43 | 1.25 | 0.18 | |
| rout_vbb_ohm | 0.06 | 0.18 | 0.03 | < 2 |
| vbi_drop_mv (0.2 mA) | 10.2 | 10.8 | 9.7 | |
| i_ref_ma (64u at 0.25 V) | 3.964 | 3.492 | 4.551 | 4.0 +-15% (3.4-4.6) |
| i_ref against 4.0 mA | -0.9% | -12.7% | +13.8% | +-15% |
| i_vtn_ref_ma (Mr) | 0.2489 | 0.2211 | 0.2852 | 0.25 +-15% |
| zout_vbb_max_ohm / at GHz (1 MHz-1 GHz) | 2.94 / 0.96 | 5.51 / 0.96 | 1.62 / 0.96 | |
| zout_vbb_14g_ohm (no tap caps) | 7.1 | 5.6 | 12.8 | |
| power_mw (whole block, vbb at 7 mA) | 23.05 | 21.30 | 24.97 | |
| power_vcs_mw | 1.90 | 1.68 | 2.18 | |
| power_vtn_mw | 0.89 | 0.76 | 1.06 | |
| power_vbb_mw (with the 7 mA) | 20.25 | 18.85 | 21.73 | |
| power_vbb_own_mw (without it) | 2.75 | 2.23 | 3.35 | |
| vbb_reset_mv | -0.83 | -0.53 | -1.02 | near 0 |
| vbi_reset_mv | -0.81 | -0.52 | -1.01 | near 0 |
| vtn_reset_mv | -0.0001 | 0.007 | -0.0001 | near 0 |
| settle_vbb_ns (2 mV) | 46.9 | 59.3 | 37.0 | < 200 |
| settle_vbi_ns | 47.1 | 59.5 | 37.2 | < 200 |
| settle_vtn_ns | 79.7 | 94.5 | 70.8 | < 200 |
| vbb_step_dip_mv (0 to 7 mA in 1 ns) | 27.7 | 63.5 | 10.8 | |
| vbb_step_settle_ns (2 mV) | 2.4 | 9.7 | 1.6 | |
| vbb_recover_high_mv | 0.002 | 0.008 | 0.005 | |

- Power at tt: block 23.05 mW, of which 17.5 mW is vbb's 7 mA load from vcc;
  the block's own power is 5.55 mW (vcs 1.90, vtn 0.89, vbb 2.75). vbi has
  no supply current of its own. Qi's 0.5 mA is counted with vtn although it
  also sets vbb's pull-up.
- The vcs figures are those of the buffers' notes (section 2, blk_bias)
  within rounding: rout_ohm 2.44 against 2.47 at tt, settle_ns 13.66 against
  13.64, zout_max_ohm 64.1 against 64.3. power_mw now means the whole
  block; its old meaning is power_vcs_mw (1.90 against 1.90 mW).
- signoff sim also prints the benches' intermediate measures (vcs_reset,
  tset, vbb_r, vbi_r, vtn_r, tsbb, tsbi, tstn, vb0, dip, tsst); only the
  figures in the bench's header are meant.

### Scratch checks (2026-12-20)

- Loop of vbb, broken at Qf's base (1 MH in series, the injection through
  1 F), loads 0, 3.5, 7 and 10 mA at the three corners: DC return ratio
  45.0-53.6 dB; one 0 dB crossing each, at 0.25-6.7 GHz, phase margin
  75 degrees (slow_hot, no load) to 126 degrees; the phase never passes -111
  degrees while the return ratio is above 0 dB.
- Temperature at typical models, nominal rails: vbb_err_mv +5.5, +1.9, -0.2,
  -3.5, -4.9 at -40, 0, 27, 85, 125 C; i_ref_ma 3.964-3.969 (the test
  tail 2.001-2.010 mA).
- Rails at tt, 27 C: vbb_err_mv +3.7 / -3.4 for vdd 1.14 / 1.26 V,
  -4.1 / +3.6 for vcc 2.375 / 2.625 V; with the two rails at opposite ends
  -7.2 mV (vdd 1.26, vcc 2.375) and +7.6 mV (vdd 1.14, vcc 2.625). i_ref_ma
  3.88-4.05 over the four combinations.
- Power-up from por_n, 36 runs: tt/ss/ff models with typ/wcs/bcs res, cap
  and hbt x -40/27/125 C x rails (1.14, 2.375) and (1.26, 2.625) x vbb
  unloaded or loaded by 157 ohm (7 mA): every run ends within 0.01 mV of
  the DC point (vbb, vtn, vcs); vbb within 2 mV after 36-67 ns, vtn after
  62-92 ns.
- vbb impedance |Z| in ohm at 7 mA, without / with osc_array's tap network
  (13.75 ohm + 8 pF):

  | | 100 MHz | 1 GHz | 10 GHz | 14 GHz |
  |---|---|---|---|---|
  | tt | 1.4 / 1.4 | 3.0 / 2.9 | 13.1 / 7.0 | 7.4 / 5.4 |
  | slow_hot | 3.7 / 3.8 | 5.5 / 5.0 | 8.5 / 5.9 | 5.7 / 4.6 |
  | fast_cold | 0.6 / 0.6 | 1.6 / 1.6 | 14.3 / 7.7 | 14.1 / 7.2 |

  A peak near 10 GHz (the follower's inductive output against its 2 pF) is
  damped by the tap network.
- Device voltages at the DC point (three corners): Vce of Qr 0.90-1.00 V,
  Qs 0.40-0.55, Qg 0.40-0.44, Qk 1.36-1.64, Qf 1.36-1.48, Qi 0.25-0.39, Qc
  0.39-0.48 V; base-collector forward bias of Qi 0.51-0.54 V against its Vbe
  0.77-0.90 V, Qs 0.34-0.37, Qc 0.25-0.48, Qg 0.26-0.46 V; pMOS Vsd: Mp1
  0.46-0.50, Mp2 0.38-0.59, Mpu 0.40-0.44 V.
- Sink current against its drain voltage, gate on the block's vtn (64u
  ng=16), tt / slow_hot / fast_cold: 3.25 / 2.75 / 3.81 mA at 0.16 V, 3.63
  / 3.13 / 4.21 at 0.20 V, 3.96 / 3.49 / 4.55 at 0.25 V, 4.19 / 3.75 / 4.78
  at 0.30 V (see section 4).
- Behavioural view (behav/bias.sp) in a small deck at the three corners:
  vbb 1.094 / 1.023 / 1.139 V (vbb_err 0.1-0.3 mV), vtn 0.706 / 0.800 /
  0.643 V with the 64u sink at 4.00 / 3.99 / 4.00 mA, vcc current 1.39 mA
  plus vbb's 7 mA, vdd 1.75 mA; all outputs 0 while por_n is low.

Not run: mismatch (the replica pair, Mp1/Mpu/Mp2 and Qi against Qs set
offsets that no run here measures), noise of vbb and vtn, the block in the
whole deck or with osc_array's own netlist (only the lumped loads above),
extraction, temperature sweeps at the slow and fast models.

## 3. Design failures (symptom / cause / fix)

1. vbb, first cut: replica Qr and reference Qs with resistor loads, a second
   differential pair, a divider into a common-emitter stage with Miller Cc
   (2 pF) from its collector x2 to its base, the follower. Symptom (the
   blk_bias deck on a scratch copy of the block, tt): vbb settled 222 ns and
   vtn 258 ns after por_n (limit 200 ns);
   scratch loop: 45-56 dB, unity gain 140-370 MHz, phase margin 34-38
   degrees at 7 mA and 16-20 degrees unloaded; vbb impedance peak 22 ohm at
   0.43 GHz; a 1 ns 7 mA step dipped vbb by 112 mV. Cause: the integrator's
   input came through a 12 kohm divider, so x2 slewed at 20 uA/2 pF =
   10 mV/ns; the replica stage's gain before the integrator set a high unity
   gain; with no load the follower's 1/gm on vbb's capacitance made a pole
   near 100 MHz. Fix: two stages: the replica pair's output current goes
   straight into the integrating node g, pulled up by a pMOS copy of a tail
   current, so g is high-impedance and its DC level costs no input error;
   Cc 5.4 pF; 2 pF (not 10) on vbb; 0.5 mA bleed.
2. vtn as drawn in the task (w=4u l=0.26u, drain on gate, 0.25 mA).
   Symptom (scratch, an ideal 0.25 mA): the 64u sink at 0.25 V carries
   3.25 mA at tt, 3.07 at slow_hot, 3.36 at fast_cold: -19% before any
   corner spread of the reference (limit +-15%). Cause: the reference's
   overdrive is about 0.3 V; at 0.25 V drain the sink is at the triode edge
   while the reference (Vds = Vgs = 0.66 V) is saturated. Fix: the cascode
   Qc on vbi with 80 ohm in its emitter holds the reference's drain at
   0.245-0.250 V, the sinks' own; i_ref_ma 3.96 at tt.
3. Replica Qr with its collector on vcc. Symptom (scratch op): Qr's base
   current negative (about -5 uA at tt). Cause: Vce 2.25 V, avalanche in the
   collector junction. Fix: collector on vdd; Vce 0.9-1.0 V, a core's.
4. Gain stage Qg without a cascode. Symptom (scratch op): Qg's base current
   negative at all three corners. Cause: Vce 1.8-2.0 V (its collector is
   x2) with a high-impedance base. Fix: Qk, base on vdd; Qg's Vce 0.40-0.44 V.
5. Second cut, Cc from x2 to g. Symptom (scratch): stable (phase margin
   55-69 degrees) but a 1 ns 0-7 mA step dipped vbb by 330 mV at tt. Cause:
   as g fell, Cc pulled x2 down with it, and x2 recharged only through its
   4 kohm pull-up. Cc moved to vbb (dip 7 mV). Symptom then: the inner loop
   g-Qg-Qk-x2-Qf-vbb-Cc crossed 0 dB near 40 GHz at about -182 degrees (no
   margin). Cause: x2's 4 kohm pole inside an inner loop of gain about 20.
   Fix: snubber 300 ohm + 2 pF on x2 and 500 ohm in series with Cc: one
   crossing at 0.25-6.7 GHz, margin 75 degrees or more; dip 28 mV at tt.
6. vtn, mirror and matching. Symptom (scratch, before Rc, Rm and the tail
   resistor units): i_ref at slow_hot 3.30 mA (-17.6%). Causes: Mr's drain
   30 mV above the sinks' (Qc at 0.25 mA on Nx=1, Vt ln 2), Mp2's Vsd
   0.39 V against Mp1's 0.59 V, and Qi's R_E of a different shape from the
   tails' (-11.6% against the tail's -9.8%). Fixes: Rc 80 ohm, Rm 200 ohm
   in Mp1's drain, R_E from four tail resistors: -12.7%. Rm 400 ohm
   overshot (fast_cold +17.6%, vbb_err at slow_hot -18.3 mV); pMOS l=1u
   raised Mp1's Vsg and left Qi 0.14 V of Vce at slow_hot.
7. A 0.2 mA bleed (5.5 kohm) was tried to save 0.75 mW. Symptom (scratch):
   unloaded phase margin 50 degrees at slow_hot and a 1 ns step dip of
   84 mV. Kept 0.5 mA.

## 4. Unresolved, and finds outside these files

- Power: the block's own power is 5.55 mW at tt against the plan's 5 mW for
  bias (architecture, section Blocks). vbb's load adds 17.5 mW from vcc
  (the injection and dummy pairs' 6.4 mA plus base currents come from vbb,
  hence from vcc); the plan's power table has no line for it (osc_array's
  45 mW is on vdd_osc). The table needs the lead.
- osc_array (not a file of this task): each centre tap is fed through
  55 ohm, and the injection or dummy pair's 1.6 mA flows through it into the
  base coil: about 88 mV of drop (its comment says 25 mV). The core emitters
  then sit near 0.16 V, not 0.25 V, and the sinks carry 3.25 mA (tt), 2.75
  (slow_hot), 3.81 (fast_cold) instead of 4 (scratch, section 2). Around
  0.25 V the sink current moves 5-8 mA per volt of drain voltage, so the
  sinks are near the triode edge and the mean core current follows the
  emitter swing (the concern of DR-5). Wider sinks (lower overdrive) or a
  lower feed resistance would give them headroom; the vbb definition of
  the task (0.25 V headroom) assumed no drop in the feed.
- Bench stand-ins (benches/kabel_bench.py, benches/blk_osc.sp; not files of
  this task): their vtn is a drain-on-gate 4u reference at 0.25 mA, which
  gives the sinks about 19% less current than this block at 0.25 V drain
  (section 3, failure 2); their vbb is Vbe + 0.25 V with a unit npn.
- vbb_err_mv uses a core device at a fixed 4 mA. The real core current
  follows the rppd sheet like the replica's, so against the real core the
  error at slow_hot and fast_cold is about 3 mV smaller than printed.
- vbb's 1 ns load-step dip is 64 mV at slow_hot; osc_array's enable turns
  its tails on through its 5 kohm gate filter, much slower than 1 ns.
- Qk's Vce reaches 1.64 V at fast_cold, above the model card's vce_max of
  1.6 V (its base is on vdd). In the unchanged vcs loop Q1 and Q2 show a
  slightly negative base current at fast_cold (Vce about 1.5 V at -40 C).
- In reset vbb and vbi sit 0.5-1.0 mV below 0 V (printed signed).
- Mixed rails (vdd and vcc at opposite ends) move vbb by up to +-7.6 mV at
  tt models; the corners pair the rails.
- Mismatch, noise and the whole deck were not run (section 2).
