# deckop: DC operating point of the whole transistor deck

Status: UNFINISHED (time limit). The cause is found and confirmed at tt.
blocks/bias.sp is not edited and no fix is in place, so the whole deck's
operating point still FAILS at tt. slow_hot and fast_cold were not run with
the deck as it stands. blk_bias was not rerun because no block changed.

All runs: ngspice-45, single-threaded, on 2026-12-20. Files are in
/tmp/ko/deckop. The cells are blocks/*.sp concatenated (cells.spice). The
deck is the whole-deck op test deck (forced logic, bond wires, serializer
loads) with `op` in .control and rails from {vdd}/{vcc}. The tt header is
the loop bench's. The slow_hot and fast_cold headers were written here from
the limits file's corner table: mos ss/ff, res/cap/hbt wcs/bcs, 125/-40 C,
vdd 1.14/1.26 V, vcc 2.375/2.625 V. The diode corner dio_ss/dio_ff is a
guess and no block uses a kit diode.

## 1. Block summary

No block changed. The bias block's topology, device count (15 npn13G2,
5 sg13_lv_pmos, 3 sg13_lv_nmos), currents and power are the ones its header
gives.

## 2. Figures measured

Whole deck, op at tt (whole_tt.sp), as it stands: FAIL after 359 s. The
sequence is: dynamic gmin stepping fails, then true gmin stepping fails,
then source stepping fails, then the transient op fails ("timestep too
small; trouble with xtop.xbias.xq1"). The last iterate is NaN on every
node, so ngspice's node dump gives no clue by itself.

Same deck with the behavioural bias (probe_behav_tt.sp, tt): converges in
27 s through dynamic gmin stepping. It gives the DC load on each bias
output: vcs 73 uA, vbb 6.43 mA, vbi 10 uA, vtn 2 nA. Values there: vbb
1.0941, vcs 1.1448, vbi 1.0936, vtn 0.7055, por_n 1.1996, vtune 0.7054 V.

Bias block alone, with those loads as DC sinks and por_n high
(bload_tt.sp, tt): converges only through dynamic gmin stepping (593
iterations). Plain Newton does not converge even with itl1=1000. Without
gmin stepping, source stepping and the transient op fail too. Values: vbb
1.0935, vcs 1.1453, vbi 1.0929, vtn 0.7037 V, x 1.946 V, g 0.798 V,
pg 0.608 V, and xr 0.882 V carried by about 1 pA.

Bisection: all blocks behavioural except the ones named, which are
transistors (bis3.py, tt):

| transistor blocks | op |
|---|---|
| none | OK, 0 s |
| bias | OK, 1 s |
| bias + osc_array | OK, 2 s |
| bias + por | OK, 2 s (dynamic gmin fails, true gmin passes) |
| bias + refbuf + pulsegen | OK, 2 s |
| bias + outbuf + tapbuf | OK, 2 s |
| bias + div4 + div7 + sampler + cml2cmos | OK, 7 s |
| bias + presc4 + deser4 + dac | OK, 7 s |
| **bias + por + osc_array** | **FAIL, 68 s** (every fallback fails) |

Variants of the failing set bias + por + osc_array (var.py, tt):

| variant (diagnostic only, not a fix) | op |
|---|---|
| self-heating off in the bias HBTs (selft=0) | FAIL |
| rails without the 0.2 ohm bond resistances | FAIL |
| x pull-down removed (no Qrx, Rbx, Rerx, Qcas) | OK, 4 s |
| Qrx's collector straight on x (no Qcas) | FAIL |
| an nMOS under Qcas in place of Qrx | FAIL |
| xr tied to vdd through 100 kohm | FAIL |
| 1 Mohm on por's floating node sp | FAIL |
| reset of g removed (no Mpg) | FAIL |
| **bias's por_n from an ideal vdd; por still in the deck and driving the rest** | **OK, 5 s** |
| .options itl1=500 itl2=500 | FAIL |
| .options gshunt=1e-9 | OK, 8 s (dynamic gmin fails, true gmin passes) |

Scan over gshunt (gshunt scan run, tt, one op at each value):

| gshunt (S) | por_n (V) | vcs (V) | vbb (V) |
|---|---|---|---|
| 1e-3 to 1e-6 | under 0.6 (in reset) | about 0 | about 0 |
| 1e-7, 1e-8, 1e-9 | 1.199 | 1.143 to 1.145 | 1.092 to 1.093 |
| 1e-10, 1e-11 | FAIL | | |

Whole deck, tt, with `.options gshunt=1e-9` or `1e-8`: FAIL after 411 s
and 424 s. So this option is no remedy for the whole deck.

Whole deck, tt, with the behavioural por (every other block a transistor
block): FAIL after 308 s. The behavioural por also starts low on every
continuation path and jumps on release, so the failure does not depend on
how por is built.

Whole deck, tt, with only the bias block's por_n input driven by an ideal
{vdd} (top_E10.sp; the transistor por stays and drives presc4 and the
logic): converges in 44 s through dynamic gmin stepping (3856 iterations).
Values: vbb 1.0931, vcs 1.1450, vbi 1.0926, vtn 0.7035, por_n 1.1996,
vtune 0.7054 V. This is a diagnostic, not a fix. Its runs at slow_hot and
fast_cold are in section 4.

## 3. Design failure

Symptom: the whole transistor deck has no DC operating point at tt. Every
ngspice fallback fails and the iterates end in NaN.

Cause: every continuation that ngspice tries passes through the power-on
reset.
- Large gmin shunts, a source ramp, or the transient op: each starts with
  por_n low. The scan shows por_n low down to a gshunt of 1e-6 S and high
  from 1e-7 S.
- The por block's hysteresis and Schmitt trigger make its release a jump.
  At that step the bias block must leave its hard reset in one Newton
  solve: x held at about 0.5 V by Qrx, Q3 off, vcs clamped, g pulled to
  vdd, vtn grounded. With osc_array on vbb, vbi and vtn, that solve
  diverges.

The facts behind this:
- The failure needs all three of bias, por and osc_array, and stays with
  the behavioural por in the whole deck.
- It goes away when bias's por_n comes from an ideal source and nothing
  else changes (whole deck: 44 s).
- It goes away when the x pull-down is removed. It does not go away when
  g's reset (Mpg) is removed, so the part that cannot restart is the vcs
  loop's hard reset of x.
- It does not go away with self-heating off, with stiff rails, with more
  iterations, or with a path for the weak nodes (bias xr, por sp).

The circuit's operating point with por_n high is the designed one, and
several routes reach the same values.

Fix: not done (time limit). Options, not tried:
- (a) In blocks/bias.sp, make the reset soft enough that the bias's state
  follows por_n without a jump. For example, x's pull-down current rises
  gradually with por_n: Qrx's base driven through a divider from rst with
  a lower gain than the Mp/Rr inverter. Then rerun blk_bias, its
  recover/settle/reset figures and power at three corners.
- (b) At deck level, a `.nodeset` on bias nodes does not help. One was
  tried with every node of the bias block set to its operating value
  (whole_C_nodeset.sp), and the op still failed at tt. So no nodeset is
  proposed.
- (c) A bench-only route for the lead to consider: first an op with the
  bias block's por_n input held high, then the real deck started from
  that solution. This needs a change to benches/loop*.py, which this task
  may not make. It is not proposed as done.

Diagnostic deck (bias's por_n input ideal at {vdd}, top_E10.sp): the op at
each corner, 2026-12-20. Every run converged through dynamic gmin stepping.

| corner | op s | vbb V | vcs V | vbi V | vtn V | por_n V | vtune V |
|---|---|---|---|---|---|---|---|
| tt | 44 | 1.0931 | 1.1450 | 1.0926 | 0.7035 | 1.1996 | 0.7054 |
| slow_hot | 39 | 1.0102 | 1.0654 | 1.0087 | 0.7607 | 1.1396 | 0.6705 |
| fast_cold | 20 | 1.1482 | 1.2005 | 1.1480 | 0.6659 | 1.2595 | 0.7405 |

These are not figures of the product deck, whose op fails.

## 4. Unresolved, and finds outside my files

- The whole deck's op with the transistor bias fails at tt. slow_hot and
  fast_cold were run only with the diagnostic deck (bias's por_n ideal);
  see the table below.
- por (not my file): its node sp sits between three off pMOS (MS4, MS5,
  MS6) while por_n is high, a node with no DC path other than leakage.
  Between gshunt 1e-8 and 1e-9 it moved from 7 to 47 mV. A path for it
  alone did not cure the op.
- bias: node xr (Qcas emitter, Qrx collector) is held at 0.88 V by about
  1 pA in operation. A path for it alone did not cure the op.
- behav/bias.sp's vtn reference does not depend on vbi. The transistor
  block's does, through Qc. So the behavioural view hides the coupling
  vbb -> vbi -> vtn -> osc_array load -> vbb.
