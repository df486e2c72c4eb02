* dll: delay-locked bias of kabel-octa's pulse generator (design review F21;
* architecture, section Blocks, row pulsegen). A replica line of fourteen
* variable-delay CML stages is locked to a quarter of the reference period,
* so each stage's delay is T_ref/56 = T0/2 (35.7 ps at 500 MHz) at every
* corner and reference frequency; the line stages of the pulse generator
* take the same controls (vctl, vgd, vcs) and so the same delay.
*
* Ports (in order):
*   ref_p ref_n  in   CML reference from refbuf (vcc / vcc-0.3 V), vcc domain,
*                     DC-coupled: the bases of the replica's first stage and
*                     of the phase detector's level followers, as the pulse
*                     generator receives it.
*   vctl         out  the line stages' delay control, vcc domain, about 1.0-
*                     1.2 V (a Vbe plus the latch sink's drain voltage): the
*                     base of each stage's latch tail (dl_stg, Ql). Higher is
*                     slower. An npn follower (about 50 uA) on 1 pF; loads
*                     are latch-tail bases only (about 0.5 uA a stage).
*   vgd          out  gate bias of the stages' latch sinks and of this
*                     block's nMOS tails, vdd domain, about 0.55 V: a diode
*                     of 12.5 uA a unit (w=2u l=1u), 50 uA from vcs over 6
*                     kohm (a CML tail's ratio). Gates only.
*   vcs          in   CML tail bias from the bias block (0.3 V on each R_E).
*   vdd          1.2 V rail: the vgd mirror.
*   vcc          2.5 V rail: every npn, the hv pMOS mirror of the integrator.
*   gnd
* No lv MOS has a terminal on vcc (the integrator's mirror is sg13_hv_pmos);
* the nMOS sinks' drains sit at 0.2-0.9 V.
*
* Measured (blk_dll, signoff sim, schematic, 600 ns from the rails' start;
* runs of 2026-12-22, the block as in this file):
*   tt (started 05:13 UTC): lock 144 ns; vctl 1.006 V, ripple 0.59 mV p-p
*   (vo 0.10 mV); a middle stage (s5-s9) 35.43 ps at 500 MHz (T0/2 35.71:
*   -0.29 ps), 36.11 at 490 (36.44: -0.33), 34.76 at 510 (35.01: -0.25);
*   settling after the steps 24.5 and 29.4 ns; the whole line (ref to
*   s13) 520.7 ps, 20.7 ps over T_ref/4; 8.8 mW.
*   slow_hot (started 05:13 UTC): lock 122 ns; vctl 0.576 V, ripple 2.6 mV
*   p-p; a middle stage 35.31 ps at 500 MHz (-0.40), 36.08 at 490 (-0.36),
*   35.05 at 510 (+0.04, but vo there at 1.19-1.20 V, the integrator's
*   lower limit: the latch nearly off, the line at its fastest, not
*   locked: the line 503.6 ps against 490); settling 65 ns; line 507.4 ps
*   at 500 MHz; 5.6 mW.
*   slow_cold (started 05:33 UTC): lock 162 ns; vctl 0.983 V, ripple 0.68
*   mV p-p; a middle stage 35.78 ps at 500 MHz (+0.06), 36.48 at 490
*   (+0.04), 35.10 at 510 (+0.08, still creeping 0.1 ps in 40 ns);
*   settling 31 and 43 ns; line 525.0 ps at 500 MHz; 6.8 mW.
*   fast_cold (started 05:36 UTC): lock 120 ns; vctl 1.206 V, ripple 0.63
*   mV p-p; a middle stage 35.00 ps at 500 MHz (-0.71), 35.67 at 490
*   (-0.77), 34.34 at 510 (-0.67); settling 22 and 33 ns; line 520.4 ps at
*   500 MHz; 11.4 mW.
*   The middle stages' error, -0.71 to +0.08 ps over the four corners, is
*   the detector's edge-rate offset less the extra delay of s0 and s13
*   (see Known shortfalls); the loop itself holds to its ripple.
* Known shortfalls:
*   - The line from ref to s13 locks 7-25 ps longer than T_ref/4; the
*     middle stages sit about 1% under T_ref/56 because s13 (the
*     detector's load) and s0 take more than a middle stage (at fast_cold
*     2% under, at slow_cold on it). The detector
*     and integrator alone (scratch, tt, ideal inputs at a set delay, vo
*     held at 1.78 V): zero current at 510.2 ps when the delayed input has
*     a stage's slow edges (tanh factor 12) and ref 12 ps edges, at 498.6 ps
*     when both have ref's edges: the symmetric XOR cancels the upper and
*     lower pairs' difference but not the two inputs' edge rates. Fix (not
*     built): compare s0 with s14, both taken from stages with the same
*     load, so both inputs have a stage's edges.
*   - slow_hot at 510 MHz: out of range at the fast end (above).
*   - The replica's stages drive the next stage only; the pulse
*     generator's taps drive interpolator pairs too, so its stages would be
*     slower than the replica's at the same control unless the replica
*     carries the same loads (not built).
*   - Supply: C_L is tied to vcc (for the start), so vcc's noise reaches
*     vctl through the follower.
* Devices: 112 npn13G2, 19 sg13_lv_nmos, 2 sg13_lv_pmos, 2 sg13_hv_pmos, 74
* rppd, 4 cap_cmim (15 stages: 90 npn and 60 rppd).
*
* Topology:
*   Stage (dl_stg): a CML buffer (input pair on a vcs tail, I0 = 0.11 mA, 0.23
*   V on its loads) with a cross-coupled latch pair on the same loads, whose
*   tail is an npn on vctl in series with an nMOS sink on vgd. The latch
*   holds the old state until the input pair's current wins: the more latch
*   current, the later the crossing. Its current is bounded by the sink (7
*   units, about I0), so the line never stops (a stopped line would give
*   the detector a 50% duty and hold the loop anywhere). Scratch runs of a
*   chain of six stages with the control held (2026-12-22): with the latch
*   off a stage takes 24.2 ps at tt, 32.7 at slow_hot, 27.3 at slow_cold,
*   18.5 at fast_cold; at the sink's limit (vctl 1.6 V, this block's vgd
*   mirror) 49.5 ps at tt, 55.0 at slow_cold, 41.5 at fast_cold (with 8
*   units 59.5, 66.5, 52.2: the delay climbs steeply as the latch current
*   nears the input pair's). T0/2 = 35.7 ps lies inside at every corner
*   (8% to spare at slow_hot's fast end, 16% at fast_cold's slow end).
*   Line: X0..X13 from ref, fourteen stages; X14 a dummy load on s13.
*   Phase detector: a Gilbert XOR of ref and s13 as two halves into one
*   load pair (half A: ref on the lower pair through followers, s13 on the
*   upper pairs; half B the other way round), 25 uA a half. Its output is
*   "equal" (eq) or "not equal" (ne); with the line's delay d, ne is on for
*   2d/T_ref of the time, so the averaged difference is zero at d =
*   T_ref/4, whatever the reference's duty. The loads (6 kohm, 0.3 V) carry
*   0.25 pF across them and a second RC (2 x 5 kohm, 0.5 pF across) comes
*   before the integrator: poles near 50 and 30 MHz, the 1 GHz ripple under
*   a mV at the integrator's input.
*   Integrator: an npn pair with 3 kohm emitter resistors (gm 0.23 mS) on a
*   40 uA nMOS tail, level-shifted by followers, into an hv pMOS mirror:
*   the output current into C_L (2.5 pF, to vcc) is the pair's difference,
*   so the loop has no static error but the detector's and the pair's
*   offsets. The line's gain depends on where the latch sits (flat with the
*   latch nearly off at slow_hot, steep near the sink's limit); the 2 kohm
*   in each latch tail's emitter makes it linear in vctl. Settling after a
*   2% frequency step: 24-29 ns at tt (blk_dll, below).
*   Start and false lock: C_L is tied to vcc, so vo rises with the rail and
*   the line starts at its slowest (latch at the sink's limit), 14 x 41-55
*   ps = 0.58-0.77 ns, above T_ref/4 and under 3T_ref/4 (the detector's
*   next stable point is 5T_ref/4): the loop can only walk down to T_ref/4.
*   At the other rail (vo low, latch off) the line is 14 x 18.5-32.7 ps =
*   0.26-0.46 ns, under T_ref/4: the loop walks up. Between the rails there
*   is one crossing of the detector's characteristic with the right slope,
*   so there is no reset and no state to find.
.subckt dl_stg ip in op on vcs vctl vgd vcc gnd
XQa on ip ni gnd npn13G2 Nx=1                 $ input pair, Nx=1 at 0.11 mA
XQb op in ni gnd npn13G2 Nx=1
XQt ni vcs t gnd npn13G2 Nx=1                 $ input tail on vcs
XRt t gnd gnd rppd w=0.5u l=5.05u             $ 2.7 kohm: I0 = 0.11 mA from 0.3 V (0.15 mA left slow_hot only 9%
*                                               below T0/2 with the latch off, 0.1 mA put it at T0/2)
XQc on op nl gnd npn13G2 Nx=1                 $ latch pair: holds the old state against the input pair
XQd op on nl gnd npn13G2 Nx=1
XQl nl vctl el gnd npn13G2 Nx=1               $ latch tail: the control
XRd el w gnd rppd w=0.5u l=3.7u               $ 2 kohm: the latch current linear in vctl (without it the line's gain
*                                               was 3.2 ps a mV at tt, exponential in vctl, and the loop rang)
XMl w vgd gnd gnd sg13_lv_nmos w=14u l=1u ng=7 $ 7 units of 12.5 uA: the latch's limit (8 units: 52-67 ps a stage at the limit)
XRa vcc op gnd rppd w=0.5u l=3.3u             $ about 2 kohm: 0.23 V with the latch off, 0.42-0.44 V at its limit
XRb vcc on gnd rppd w=0.5u l=3.3u
.ends dl_stg

.subckt dll ref_p ref_n vctl vgd vcs vdd vcc gnd
* ---- vgd: 50 uA from vcs over 6 kohm, mirrored to an nMOS diode
XQg pg vcs eg gnd npn13G2 Nx=1
XRg eg gnd gnd rppd w=0.5u l=11u              $ 6 kohm: 50 uA
XMp1 pg pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8  $ wide: pg near vdd - Vt, Qg out of saturation
XMp2 vgd pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8
XMn1 vgd vgd gnd gnd sg13_lv_nmos w=8u l=1u ng=4    $ 4 units of 12.5 uA; l=1u for the sinks' output resistance
*                                               no capacitor: the 17 sinks' gates carry about 3 pF (with 25 uA
*                                               and 1 pF more, vgd took some 70 ns to come up)
* ---- the replica line
X0 ref_p ref_n s0p s0n vcs vctl vgd vcc gnd dl_stg
X1 s0p s0n s1p s1n vcs vctl vgd vcc gnd dl_stg
X2 s1p s1n s2p s2n vcs vctl vgd vcc gnd dl_stg
X3 s2p s2n s3p s3n vcs vctl vgd vcc gnd dl_stg
X4 s3p s3n s4p s4n vcs vctl vgd vcc gnd dl_stg
X5 s4p s4n s5p s5n vcs vctl vgd vcc gnd dl_stg
X6 s5p s5n s6p s6n vcs vctl vgd vcc gnd dl_stg
X7 s6p s6n s7p s7n vcs vctl vgd vcc gnd dl_stg
X8 s7p s7n s8p s8n vcs vctl vgd vcc gnd dl_stg
X9 s8p s8n s9p s9n vcs vctl vgd vcc gnd dl_stg
X10 s9p s9n s10p s10n vcs vctl vgd vcc gnd dl_stg
X11 s10p s10n s11p s11n vcs vctl vgd vcc gnd dl_stg
X12 s11p s11n s12p s12n vcs vctl vgd vcc gnd dl_stg
X13 s12p s12n s13p s13n vcs vctl vgd vcc gnd dl_stg
X14 s13p s13n s14p s14n vcs vctl vgd vcc gnd dl_stg   $ dummy: s13 sees a stage's load like the others
* ---- phase detector: XOR of ref and s13 as two Gilbert halves into one load
* pair, half A with ref on the lower pair and s13 on the upper, half B the
* other way round: each edge of the output is the mean of an upper-input and
* a lower-input delay (with half A alone the loop locked 6.7-14 ps long)
XQfa vcc ref_p rfp gnd npn13G2 Nx=1           $ followers: the lower pairs' bases a Vbe under the upper's
XRfa rfp gnd gnd rppd w=0.5u l=56u            $ 30 kohm: about 50 uA
XQfb vcc ref_n rfn gnd npn13G2 Nx=1
XRfb rfn gnd gnd rppd w=0.5u l=56u
XQfc vcc s13p sfp gnd npn13G2 Nx=1
XRfc sfp gnd gnd rppd w=0.5u l=56u
XQfd vcc s13n sfn gnd npn13G2 Nx=1
XRfd sfn gnd gnd rppd w=0.5u l=56u
XQ1 eq s13p h1 gnd npn13G2 Nx=1               $ half A. ref high, s13 high: eq
XQ2 ne s13n h1 gnd npn13G2 Nx=1
XQ3 ne s13p h2 gnd npn13G2 Nx=1               $ ref low, s13 high: ne
XQ4 eq s13n h2 gnd npn13G2 Nx=1
XQ5 h1 rfp hx gnd npn13G2 Nx=1
XQ6 h2 rfn hx gnd npn13G2 Nx=1
XMx hx vgd gnd gnd sg13_lv_nmos w=4u l=1u ng=2     $ 2 units: 25 uA a half (small: s13's load); a sink, since hx sits
*                                               2 Vbe under ref (0.26 V at slow_cold)
XQ7 eq ref_p h3 gnd npn13G2 Nx=1              $ half B. s13 high, ref high: eq
XQ8 ne ref_n h3 gnd npn13G2 Nx=1
XQ9 ne ref_p h4 gnd npn13G2 Nx=1              $ s13 low, ref high: ne
XQ10 eq ref_n h4 gnd npn13G2 Nx=1
XQ11 h3 sfp hy gnd npn13G2 Nx=1
XQ12 h4 sfn hy gnd npn13G2 Nx=1
XMy hy vgd gnd gnd sg13_lv_nmos w=4u l=1u ng=2
XRxe vcc eq gnd rppd w=0.5u l=11.2u           $ 6 kohm: 0.3 V at 50 uA
XRxn vcc ne gnd rppd w=0.5u l=11.2u
XCx eq ne cap_cmim w=13u l=13u                $ 0.25 pF across: first average of the 1 GHz pulses (about 50 MHz)
XRfe eq fe gnd rppd w=0.5u l=9.3u             $ 5 kohm and 0.5 pF across: second pole near 30 MHz
XRfn ne fn gnd rppd w=0.5u l=9.3u
XCf fe fn cap_cmim w=18.4u l=18.4u
* ---- integrator
XQle vcc fe le gnd npn13G2 Nx=1               $ level followers: the pair's collectors may then sit a Vbe lower
XRle le gnd gnd rppd w=0.5u l=56u             $ 30 kohm
XQln vcc fn ln gnd npn13G2 Nx=1
XRln ln gnd gnd rppd w=0.5u l=56u
XQo1 pd ln oe1 gnd npn13G2 Nx=1               $ ne side into the mirror's diode: a fast line (ne short) raises vo
XQo2 vo le oe2 gnd npn13G2 Nx=1
XRo1 oe1 ot gnd rppd w=0.5u l=5.6u            $ 3 kohm each: gm 0.23 mS at 40 uA, linear over +-0.1 V, full slew beyond
XRo2 oe2 ot gnd rppd w=0.5u l=5.6u            $ (6 kohm with 5 pF: the loop's time constant was 60-100 ns at tt and slow_hot)
XMo ot vgd gnd gnd sg13_lv_nmos w=6.4u l=1u ng=4   $ 40 uA: 8 V/us into C_L from the rail
XMh1 pd pd vcc vcc sg13_hv_pmos w=10u l=2u ng=2    $ hv pMOS mirror on vcc; long for its output resistance
XMh2 vo pd vcc vcc sg13_hv_pmos w=10u l=2u ng=2
XCL vo vcc cap_cmim w=41u l=41u               $ 2.5 pF to vcc: vo starts at the rail (slowest line), see Start; 16 V/us
* ---- vctl: a follower of vo
XQv vcc vo vctl gnd npn13G2 Nx=1
XRv vctl gnd gnd rppd w=0.5u l=37u            $ 20 kohm: about 50 uA; the latch tails' base currents are a few uA
XCv vctl gnd cap_cmim w=26u l=26u             $ 1 pF
.ends dll
