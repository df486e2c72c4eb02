* div4: HBT CML divide-by-4 of kabel-octa (two static master-slave
* divide-by-2 stages), 12.2-16.3 GHz in (the oscillator's whole tuning range
* over the corners, which the band search sweeps: design review, F10),
* 3.05-4.08 GHz out.
*
* Ports (in this order):
*   in_p in_n   CML clock from tapbuf 0, vcc domain: 300 mV single-ended,
*               common mode near vcc - 0.15 V (any level from 0 to vcc is
*               accepted). AC-coupled inside (cap_cmim) onto the DC level
*               of vcs through rppd; the input sees about 25 fF a side.
*   out_p out_n CML at vcc levels: high vcc, low near vcc - 0.3 V, 50% duty.
*               DC-coupled; drives div7 (AC-coupled there).
*   en          1.2 V CMOS from the logic (crosses rails): DC-coupled to the
*               gate of one nMOS under every tail resistor; gate only, no
*               current. Low: no tail current, both outputs at vcc.
*   vcs         tail bias from the bias block, DC near Vbe + 0.3 V (1.0 to
*               1.3 V over corners). Loaded only by base current (10 uA).
*   vcc         2.5 V rail.   gnd   ground.
*
* Topology. Each latch is a CML latch whose clock pair is its tail (the
* "vcs tail-bias rule" of the block conventions): both clock transistors
* have their emitters on one rppd R_E to the en switch, and their bases sit at
* vcs in DC through rppd (the clock rides on vcs through cap_cmim). At the
* clock crossing R_E carries 0.3 V; away from the crossing the higher base
* lifts the shared emitter while one device carries the whole current at a
* higher Vbe, so the mean current stays near 0.3 V / R_E (5-10% above it at
* tt, more with a larger clock: blk_div). This frees the level
* that a stacked clock pair would need: no emitter followers, the clock
* bases near vcs keep the clock pairs' collectors (about vcc - Vbe) above
* their bases at every corner, and a latch needs 6 transistors. Stage 1
* latches: 1.875 mA at the crossing; stage 2: 0.75 mA.
* Sizes for F10: exact /28 at 12.2, 13.72, 14.28 and 16.3 GHz at all four
* corners (blk_div); with the tap buffer's least input (0.3 Vppd) the chain
* with these sizes still divides exactly at 22 GHz at slow_hot (254 mVppd at
* these pins) and slow_cold (scratch, blk_div's deck at 18/20/22 GHz). The
* first round's currents were cut for the 15 mW budget, stage 2 (at most
* 8.15 GHz) most.
* Devices: 24 npn13G2 + 1 sg13_lv_nmos = 25 (budget 30).
* Power (blk_div, 2026-12-21): 13.8-14.4 mW at tt (budget 15), 17.0-17.6
* mW at fast_cold (the dividers' notes, second round, section 3).
.subckt div4 in_p in_n out_p out_n en vcs vcc gnd
* ---- stage 1 clock coupling (12.2-16.3 GHz)
* 123 fF against about 30 fF of two clock bases: 80% of the swing reaches them
XCc1p in_p k1p cap_cmim w=9u l=9u
XCc1n in_n k1n cap_cmim w=9u l=9u
* 2 kohm to vcs: corner 0.5 GHz, 6 mV drop from base current
XRb1p vcs k1p gnd rppd w=0.5u l=3.62u
XRb1n vcs k1n gnd rppd w=0.5u l=3.62u
* ---- stage 1 master: transparent while in_p is high, D = slave 1 inverted
* 141 ohm loads: 0.3 V swing with the 1.875 mA latch current and its
* overshoot (R_L/R_E = 0.88 as before the trim)
XRm1p vcc m1p gnd rppd w=2u l=0.819u
XRm1n vcc m1n gnd rppd w=2u l=0.819u
* Nx=2 data and hold pairs: 0.94 mA per unit, near peak fT
XQ1 m1n s1n em1t gnd npn13G2 Nx=2
XQ2 m1p s1p em1t gnd npn13G2 Nx=2
XQ3 m1n m1p em1h gnd npn13G2 Nx=2
XQ4 m1p m1n em1h gnd npn13G2 Nx=2
* clock pair as tail: Nx=2 each, 0.94 mA each at the crossing
XQ5 em1t k1p tm1 gnd npn13G2 Nx=2
XQ6 em1h k1n tm1 gnd npn13G2 Nx=2
* R_E 160 ohm: 0.3 V / 1.875 mA; 2 mA (150 ohm) divided up to 22 GHz at
* slow_hot, so 6% less current trims the power toward the budget (and
* 22 GHz still divides: scratch, final sizes)
XRem1 tm1 sw gnd rppd w=2u l=0.972u
* ---- stage 1 slave: transparent while in_n is high, D = master 1
XRs1p vcc s1p gnd rppd w=2u l=0.819u
XRs1n vcc s1n gnd rppd w=2u l=0.819u
XQ7 s1n m1p es1t gnd npn13G2 Nx=2
XQ8 s1p m1n es1t gnd npn13G2 Nx=2
XQ9 s1n s1p es1h gnd npn13G2 Nx=2
XQ10 s1p s1n es1h gnd npn13G2 Nx=2
XQ11 es1t k1n ts1 gnd npn13G2 Nx=2
XQ12 es1h k1p ts1 gnd npn13G2 Nx=2
XRes1 ts1 sw gnd rppd w=2u l=0.972u
* ---- stage 2 clock coupling from slave 1 (6.1-8.15 GHz)
* 74 fF against about 15 fF: 83% of the swing
XCc2p s1p k2p cap_cmim w=7u l=7u
XCc2n s1n k2n cap_cmim w=7u l=7u
* 3 kohm to vcs: corner 0.6 GHz
XRb2p vcs k2p gnd rppd w=0.5u l=5.56u
XRb2n vcs k2n gnd rppd w=0.5u l=5.56u
* ---- stage 2 master: transparent while s1p is high, D = output inverted
* 350 ohm loads: 0.3 V swing with the 0.75 mA latch current
XRm2p vcc m2p gnd rppd w=1u l=1.089u
XRm2n vcc m2n gnd rppd w=1u l=1.089u
* Nx=1 throughout: 0.75 mA per unit
XQ13 m2n out_n em2t gnd npn13G2 Nx=1
XQ14 m2p out_p em2t gnd npn13G2 Nx=1
XQ15 m2n m2p em2h gnd npn13G2 Nx=1
XQ16 m2p m2n em2h gnd npn13G2 Nx=1
XQ17 em2t k2p tm2 gnd npn13G2 Nx=1
XQ18 em2h k2n tm2 gnd npn13G2 Nx=1
* R_E 400 ohm: 0.3 V / 0.75 mA; stage 2 runs at half the input frequency,
* so 1 mA (the first cut) was more than its speed needs: 1.25 mW saved
* for the 15 mW budget (still exact to 22 GHz in, 11 GHz here, at slow_hot
* and slow_cold: scratch)
XRem2 tm2 sw gnd rppd w=1u l=1.284u
* ---- stage 2 slave: transparent while s1n is high, drives the outputs
XRs2p vcc out_p gnd rppd w=1u l=1.089u
XRs2n vcc out_n gnd rppd w=1u l=1.089u
XQ19 out_n m2p es2t gnd npn13G2 Nx=1
XQ20 out_p m2n es2t gnd npn13G2 Nx=1
XQ21 out_n out_p es2h gnd npn13G2 Nx=1
XQ22 out_p out_n es2h gnd npn13G2 Nx=1
XQ23 es2t k2n ts2 gnd npn13G2 Nx=1
XQ24 es2h k2p ts2 gnd npn13G2 Nx=1
XRes2 ts2 sw gnd rppd w=1u l=1.284u
* ---- enable: one switch under all four R_E; 200 um for about 14 mV at
* 5.5 mA (2.5 ohm at tt, 5% of the R_E drop); gate load about 0.2 pF on en
XMen sw en gnd gnd sg13_lv_nmos w=200u l=0.13u ng=40
.ends div4
