* bias: bias block of kabel-octa: the CML tail bias vcs and the oscillator's
* biases vbb, vbi and vtn. No reset input: every loop starts by itself from
* the rails and has one operating point (design review, F1).
*
* Ports (in order):
*   vcs    out  tail bias, vcc domain, about 1.15 V at tt (Vbe + 0.3 V):
*               every CML tail is an npn13G2 with its emitter through an rppd
*               R_E to gnd, and vcs puts 0.3 V on R_E at every corner.
*               Driven by a follower inside a loop, decoupled by 3 pF; the
*               loads are tail bases only (< 0.5 mA). DC-coupled.
*   vbb    out  base bias of the four oscillator cores (osc_array's base-coil
*               centre taps, each through 15 ohm): Vbe of an npn13G2 at
*               0.5 mA per unit of Nx plus 0.15 V (design review, F4): about
*               0.99 V at tt, 1.07 V at slow_cold, under vdd_osc at every
*               corner. Sources 0 to 16 mA (core base currents and the
*               injection and idle pairs' tails). DC level in the vdd domain,
*               DC-coupled. Its DC load current comes from vdd through a pMOS
*               pass device (F8); an npn follower from vcc holds the voltage
*               and carries only load steps and a standing 0.8-1.0 mA.
*   vbi    out  DC level of the injection pairs' bases: vbb through 50 ohm
*               onto 4 pF, the same DC level (light load, < 0.2 mA). Nothing
*               in this block hangs on vbi (F1).
*   vtn    out  gate bias of osc_array's nMOS sinks (sg13_lv_nmos l=0.26u):
*               the gate voltage at which a w=4u l=0.26u reference carries
*               a quarter of a tail's 2 mA (0.25 mA at tt, following the CML
*               tails' rppd corner) with its drain held at 0.175 V, the
*               drain voltage of the cores' emitter sinks (0.16-0.19 V over
*               the corners: the core devices run about one Vt under vbb's
*               replica density, less the centre-tap feed's drop; osc_array,
*               osc_core's header). About 0.73 V at tt, 0.81 V at slow_hot,
*               0.75 V at slow_cold, 0.69 V at fast_cold; vdd domain; gates
*               only, through osc_array's own 5 kohm and 600 fF. The
*               injection, idle and replica pairs' tails share vtn; their
*               drains sit lower, near vbb - Vbe (see vtn, Limit).
*   vdd    1.2 V rail: the vtn reference and the pMOS mirrors, vbb's pass
*          device (the load's current), vbb's replicas
*   vcc    2.5 V rail: the vcs loop, vbb's follower (steps and a standing
*          current), the vbb loop's second stage and the share loop's sense
*   gnd
* No lv MOS has a terminal on vcc; in operation every MOS sees at most vdd
* across any pair of terminals.
*
* ---- vcs ----
* What tracks what:
*   - A tail's current is (vcs - Vbe_tail)/R_E. Q1 is the replica of a tail
*     (same device, base on vcs), so the hbt corner and the temperature of
*     Vbe cancel, and vcs - Vbe is the voltage VE on Q1's emitter.
*   - VE = R2 * (I1 + I2 + Vbe1/R3). The loop holds I1 = I2 = Vt ln(8)/R1
*     (Q1/Q2 at equal currents, 1:8 area): PTAT. Vbe1/R3 is CTAT. R1, R2 and
*     R3 are all rppd, so VE is a ratio of rppd times a bandgap-like sum: it
*     does not move with the rppd sheet corner, and R3/R1 sets its TC so
*     that the tail current is flat over temperature.
*   - What is left is the rppd sheet corner of R_E itself (+-10%): tail
*     currents move by -10%/+13% at slow_hot/fast_cold. The CML swing,
*     I_tail * R_load = 0.3 V * R_load/R_E, is a ratio of rppd and holds.
* Loop: Q1 (Nx=1) and Q2 (Nx=8, R1 in its emitter) share the base node vcs;
* their collectors go through the cascodes Qx1/Qx2 into equal loads Rc1 =
* Rc2. The pair Q4/Q5 compares the mid taps t1/t2 and drives x, the base of
* the follower Q3 whose emitter is vcs. If vcs rises past the point I1 = I2,
* I1 grows faster than I2 (R1), t1 falls below t2, Q5 takes more of Q6's
* current and x and vcs fall.
*   - Start-up: the amplifier's tail Q6 hangs on vcs: while vcs is low it is
*     off, x rests near vcc and Q3 lifts vcs (no zero-current state).
*   - The cascodes' bases are on x = vcs + Vbe(Q3), so Q1 and Q2 sit at
*     Vcb near 0 at every corner (F9: without them Q1 reached Vce 1.57 V,
*     Vcb 0.72 V, at fast_cold and its base current reversed). Rc1/Rc2 are
*     7 kohm (was 10) so that the cascodes keep 0.3 V or more at slow_hot.
*   - Rk3 (500 ohm) in Q3's collector keeps its Vcb under 0.5 V.
* Cc on x is the dominant pole; Cdec holds vcs above the loop's bandwidth.
*
* ---- vtn: the oscillator's sink reference ----
* Qi is a tail on vcs (Nx=1, R_E = four of the bench's 150 ohm tail
* resistors, 600 ohm): 0.5 mA x the tails' corner. The pMOS mirror Mp1 (33
* fingers of 5u) copies it in units of 1/33: Mp2 (15 fingers) into the node
* ec, Mpv (1 finger) into vtn, Mpq (1) into vq, Mpu (32) into g. 16 of 33
* fingers make the reference's current: 0.242 mA at tt, 3% under a quarter
* of the tail, which centres the tails' -10%/+13% corner spread in the
* +-15% that the sinks may take. Every mirror output has the same finger
* width as Mp1 (other widths fall in other model bins: an 18.65u finger gave
* 11% more current per width than a 20u one) and, where it can, a drain
* 0.3-0.5 V under vdd like Mp1's (Rm, Rp2): the pMOS output slope is about
* 2.5% per 0.1 V.
* The reference Mr (w=4u l=0.26u, gate vtn) sinks Mp2's current plus Qc's
* from ec. Qc, a common-base npn whose base vq is its own reference (Qq,
* a diode at Qc's current, on Rq: vq = Vbe + 0.175 V), holds ec at 0.175 V,
* the sinks' drain voltage. Qc and Qq are Nx=8 so that vq sits a Vt ln 8
* lower and Mpq keeps 0.2 V or more across it at slow_cold (vq 0.93 V on a
* 1.14 V rail). Qc's collector is vtn: Mpv's 1/33 against Qc's
* current integrates on Ct and sets vtn. Nothing here depends on vbi or vbb
* (F1: Qc's base was on vbi and closed a loop through the oscillator's load).
* What tracks what: Mr's current follows the tails (Qi); ec = I(Mpq) x Rq
* + Vt ln(I(Mpq)/I(Qc)), a tail current times rppd (constant) plus a small
* mirror term.
* Limit: at slow_cold Mpq has only 0.2 V across it (Mp1 0.38 V) and gives
* about 6% less than its share, so ec sits near 0.16 V there (0.175-0.18 V
* at the other corners; blk_bias, vtn_drain_mv). At 0.175 V Mr needs
* 0.69-0.81 V of gate (it needed 0.80-1.03 V at the former 0.10 V drain), so
* Mpv now keeps 0.33 V or more at slow_hot. The injection, idle and replica
* tails on vtn (osc_array, 6.4 units each) have their drains near vbb -
* Vbe, 0.16-0.17 V against the cores' 0.18 V: in triode the injection and
* idle tails carry 4.6% and 3.3% less than 6.4 units of the reference at tt
* (whole multiplier with a scratch variant of this block at the same vtn,
* since this block's whole deck found no operating point at tt); at
* slow_hot their drains sit 8-20 mV under
* the reference's (bias notes (bias3), section 7.2).
*
* ---- vbb: replica loop and follower (holds the voltage) ----
* The core condition is vbb = Vbe(0.5 mA per unit of Nx) + 0.15 V. Qr (Nx=1,
* base on vbb, collector on vdd, Vce about vdd - 0.15 V like a core's) is
* the replica. Qs (base on vcs, a tail's density) may carry only what Mpu
* gives its collector g: 32/33 of Qi's current, I. Qr and Qs share Rt (125
* ohm) through Re (50 ohm) and Rds (Rd + Re, 370 ohm): m = (vcs - Vbe) -
* I x Rds, Qr carries m/Rt - I, and vbb - Vbe(Qr) = m + I(Qr) x Re = 0.15 V:
* ratios of rppd times vcs - Vbe, at the core's current density. The
* sensitivity is large (about 460 ohm of vbb per amp of I), so the mirrors'
* drains are matched (see vtn).
* Loop: if vbb rises, Qr takes more of Rt's current, Qs less, g rises, Qg
* pulls x2 down and the follower Qf lowers vbb. Qk cascodes Qg (its base on
* cf, about vcc - 0.8 V: Qg's Vce about 0.9 V, Qk's 0.6-1.3 V). Compensation
* as in the earlier block: Cc (5.4 pF with 500 ohm) from vbb to g, snubber
* Rsn/Csn on x2; Rgl (200 kohm rhigh) gives g a DC path (0.8% of I).
* Qf (Nx=10) has its collector on the diode Qfd (Nx=10, about 8 ohm) from vcc:
* its Vce is vcc - Vbe - vbb, 0.6-0.8 V (F9; from vcc alone it was 1.5-1.6 V
* with Vcb over 0.6 V at fast_cold).
*
* ---- vbb: share loop and pass device (carries the load, F8) ----
* Mps (pMOS w=1000u l=0.13u, source on vdd, drain on vbb) carries the load's
* DC current. The share loop sets Mps so that Qf carries about a tenth of
* what Qn's pull-up asks: translinear, Vbe(Qn) = Vbe(Qf) - Vbe(Qs1) +
* Vbe(Qrn), with Qs1 (base x2, emitter bdn, sunk by Qt, 0.25 mA) and Qrn (a
* second replica on vbb, emitter ern on 600 ohm, 0.25 mA), so I(Qn) =
* I(Qf)/10 whatever vbb is (a sense referred to ground let the loop latch
* with vbb 0.2 V low at slow_cold when a 16 mA step saturated Qf). Qn pulls
* gp, Mps's gate, against Rup (10 kohm from vdd); Cg (15 pF) from gp to
* vdd makes gp the share loop's dominant pole and keeps Mps off while the
* rails ramp. Qf then stands at 0.8-1.0 mA (vcc), and a load step is taken
* first by Qf and handed to Mps within 25-46 ns (blk_bias: a 0-16 mA step in
* 1 ns dips vbb by 26-146 mV over the corners). The way back is slower:
* when 16 mA goes to 0 in 1 ns, Mps goes on sourcing until gp rises, and
* vbb overshoots by 70-230 mV for some tens of ns (nothing pulls it down but
* the 0.5 mA bleed). At slow_cold (vdd 1.14 V,
* vbb 1.07 V) Mps carries 16 mA with 70 mV across it, gate at 0.25-0.3 V.
* If Mps could not, Qf would carry the rest from vcc: vbb's voltage never
* depends on the pass device. Rbl (0.5 mA) keeps Qf on at no load.
* vbi: vbb through Rbi (50 ohm) onto Cbi (4 pF).
*
* One operating point (scratch check, 2026-12-20: loops broken one at a
* time at Q3's base, at x2 into Qf and Qs1, at Mps's gate and at Mr's gate,
* the others closed, each swept over its rail: one crossing in each of 96
* sweeps, the four corners and tt models at -40/27/125 C with vdd and vcc
* at +-5%, vbb unloaded or at 16 mA; bias notes (bias3), section 3). Those
* sweeps were made before the vtn reference moved to a 0.175 V drain
* (2026-12-21: Rq, Rp2, Qc and Qq changed) and were not repeated.
* Operating point in the solver: the block alone converges at the four
* corners with the simulator's own gmin stepping (dynamic at tt and
* slow_hot, true gmin at slow_cold and fast_cold), never in the first
* Newton run; see the bias notes (bias3), section 7.
*
* Transistors: 28 (21 npn13G2, 6 sg13_lv_pmos, 1 sg13_lv_nmos); no reset
* devices. Power (blk_bias, 2026-12-21): the block's own, no load on vbb,
* 5.6-7.6 mW over the corners (6.5 mW at tt; plan 10 mW); the 16 mA on vbb
* adds 18.8-20.8 mW, nearly all from vdd.
* npn Vce at most 1.29 V (model card 1.6 V), every base current positive,
* every MOS at most 0.87 V across any two terminals (blk_bias, four
* corners, 2026-12-21).

.subckt bias vcs vbb vbi vtn vdd vcc gnd

* ---- vcs core: replica Q1, 8x Q2, bandgap sum on R2 ----
XQ1 k1 vcs ve gnd npn13G2 Nx=1           ; replica of a tail; 0.087 mA keeps the loop under 2 mW
XQ2 k2 vcs e2 gnd npn13G2 Nx=8           ; 1:8 area: dVbe = Vt ln 8 = 54 mV at 27 C
XR1 e2 ve gnd rppd w=1u l=2.15u          ; 620 ohm: I = 54 mV / 620 = 0.087 mA (PTAT)
XR2 ve gnd gnd rppd w=1u l=1.707u         ; 505 ohm: VE = R2 * (2 I + I3), about 0.35 V
XR3 vcs ve gnd rppd w=1u l=5.63u         ; 1.5 kohm: I3 = Vbe1 / R3, the CTAT share
XQx1 c1 x k1 gnd npn13G2 Nx=1            ; cascode, base on x: Q1's collector at vcs, Vcb near 0 (F9)
XQx2 c2 x k2 gnd npn13G2 Nx=1            ; the same for Q2
XRc1a vcc t1 gnd rppd w=0.5u l=6.69u     ; Rc1 = 2 x 3.5 kohm: cascode Vce 0.3 V or more at slow_hot
XRc1b t1 c1 gnd rppd w=0.5u l=6.69u      ; the pair senses the mid tap t1
XRc2a vcc t2 gnd rppd w=0.5u l=6.69u     ; equal to Rc1: balance at I1 = I2
XRc2b t2 c2 gnd rppd w=0.5u l=6.69u

* ---- vcs error amplifier ----
XQ4 a4 t1 ea gnd npn13G2 Nx=1            ; input: tap of Q1's load
XQ5 x t2 ea gnd npn13G2 Nx=1             ; input: tap of Q2's load; output x
XRL4 vcc a4 gnd rppd w=0.5u l=38.7u      ; 20 kohm, keeps Q4's Vce like Q5's
XRL5 vcc x gnd rppd w=0.5u l=38.7u       ; 20 kohm: x near vcc - 0.5 V
XQ6 ea vcs e6 gnd npn13G2 Nx=1           ; amplifier tail from vcs itself: off while vcs is low, so x then
*                                          rests near vcc and lifts vcs (start-up, no low-current state)
XR6 e6 gnd gnd rppd w=0.5u l=13.8u       ; 7.2 kohm: 0.36 V, 50 uA

* ---- vcs follower, compensation, decoupling ----
XQ3 k3 x vcs gnd npn13G2 Nx=4            ; drives vcs: R3 current plus the tail base currents (< 0.5 mA)
XRk3 vcc k3 gnd rppd w=1u l=1.68u        ; 500 ohm: Q3's Vcb under 0.5 V (F9)
XCc x gnd cap_cmim w=26u l=26u           ; 1 pF: dominant pole of the loop
XCdec vcs gnd cap_cmim w=45u l=45u       ; 3 pF: decoupling of the 40 tail bases
XRsu vcc vcs gnd rppd w=0.5u l=9.6u      ; 5 kohm start-up feed: 0.27 mA into vcs at tt, under a third of
*                                          its load (R3 and the tail bases), so Q3 still carries the rest
*                                          and the loop sets vcs. In the whole multiplier's operating point
*                                          the solver's gmin steps met a branch with vcs near 0.82 V, vtn
*                                          near 0.08 V and Q6 still on (x pulled to 1.6 V), which ended
*                                          in a fold; with this feed that branch did not appear: 9 of 10
*                                          code and trim points at tt against 5 of 10 (doc/failures.md, 45)

* ---- vtn: tail copy and pMOS mirror (all fingers 5u x 0.5u) ----
XQi pg vcs ei gnd npn13G2 Nx=1           ; a tail on vcs: 0.5 mA at a tail's density
XRi1 ei ri1 gnd rppd w=4u l=2.045u       ; R_E = 4 x 150 ohm, the bench's tail resistor, so Qi's
XRi2 ri1 ri2 gnd rppd w=4u l=2.045u      ; current follows a tail's over corners and temperature
XRi3 ri2 ri3 gnd rppd w=4u l=2.045u
XRi4 ri3 gnd gnd rppd w=4u l=2.045u
XMp1 pd pg vdd vdd sg13_lv_pmos w=165u l=0.5u ng=33  ; mirror input, 33 fingers of 15 uA
XRm pd pg gnd rppd w=1u l=1.48u          ; 450 ohm: Mp1's Vsd 0.35-0.4 V, like the outputs'
XMp2 d2 pg vdd vdd sg13_lv_pmos w=75u l=0.5u ng=15   ; 15/33 of Qi into ec
XRp2 d2 ec gnd rppd w=0.5u l=5.47u       ; 2.87 kohm: Mp2's drain near vdd - 0.35 V, not at 0.175 V
XQc vtn vq ec gnd npn13G2 Nx=8           ; common base: holds ec at vq - Vbe = 0.175 V; its collector is vtn
XMr ec vtn gnd gnd sg13_lv_nmos w=4u l=0.26u         ; the reference; osc_array's sinks are multiples of it
XMpv vtn pg vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1    ; 1/33 into vtn: Qc's current at balance
XCt vtn gnd cap_cmim w=36.5u l=36.5u     ; 2 pF: decoupling of vtn
XMpq vq pg vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1     ; 1/33 into Qq, the same as Qc's
XQq vq vq eq gnd npn13G2 Nx=8            ; Qc's own reference: Vbe at Qc's current; Nx=8 lowers vq (Mpq's headroom)
XRq eq gnd gnd rppd w=0.5u l=22.6u       ; 11.7 kohm: 0.175 V at 1/33 of Qi, a ratio of rppd

* ---- vbb: replica pair ----
XQr vdd vbb er gnd npn13G2 Nx=1          ; replica of a core device: 0.5 mA per unit, collector on vdd
XRer er m gnd rppd w=4u l=0.52u          ; Re 50 ohm
XQs g vcs es gnd npn13G2 Nx=1            ; reference side: a tail on vcs; its collector is the loop's node g
XRds es m gnd rppd w=4u l=5.40u          ; Rd + Re = 370 ohm: vbb sits about 0.15 V under vcs
XRtt m gnd gnd rppd w=4u l=1.664u        ; Rt 125 ohm: carries both, about 1 mA
XMpu g pg vdd vdd sg13_lv_pmos w=160u l=0.5u ng=32   ; pull-up of g: 32/33 of Qi, the current Qs must match
XRgl g gnd gnd rhigh w=0.5u l=73u        ; 200 kohm: a DC path for g (4 uA)

* ---- vbb: second stage, compensation, follower ----
XQg xk g gnd gnd npn13G2 Nx=1            ; gain stage, about 0.15 mA
XQk x2 cf xk gnd npn13G2 Nx=1            ; cascode, base on cf (vcc - Vbe): Qg's Vce about 0.9 V
XRx vcc x2 gnd rppd w=0.5u l=7.54u       ; 4 kohm: Qg's load, also Qf's base current
XRsn x2 sn gnd rppd w=1u l=0.91u         ; 300 ohm + 2 pF: snubber, ends the inner loop near 1 GHz
XCsn sn gnd cap_cmim w=36.5u l=36.5u
XCcb vbb gc cap_cmim w=60u l=60u         ; Cc 5.4 pF from vbb to g: dominant pole, fast path for load steps
XRcc gc g gnd rppd w=1u l=1.69u          ; 500 ohm in series with Cc
XQfd vcc vcc cfd gnd npn13G2 Nx=10       ; diode: takes a Vbe off Qf's Vce (F9)
XRfd cfd cf gnd rppd w=16u l=0.3u        ; about 8 ohm: limits the diode's current in the solver's iterations
XQf cf x2 vbb gnd npn13G2 Nx=10          ; follower: 0.8-1.0 mA standing, up to 16.5 mA during a load step
XRbl vbb gnd gnd rppd w=0.5u l=4.04u     ; 2.2 kohm bleed: 0.5 mA keeps Qf on with no load
XCb vbb gnd cap_cmim w=36.5u l=36.5u     ; 2 pF on vbb (osc_array bypasses each centre tap with 2 pF)

* ---- vbb: share loop and pass device ----
XQs1 cs1 x2 bdn gnd npn13G2 Nx=1         ; sense: x2 - Vbe(Qs1)
XRs1 vcc cs1 gnd rppd w=1u l=7.6u        ; 2 kohm: Qs1's Vce about 1 V (F9)
XQt bdn vcs et gnd npn13G2 Nx=1          ; Qs1's current: a tail on vcs with 8 x 150 ohm, 0.25 mA
XRet1 et rt1 gnd rppd w=4u l=2.045u
XRet2 rt1 rt2 gnd rppd w=4u l=2.045u
XRet3 rt2 rt3 gnd rppd w=4u l=2.045u
XRet4 rt3 rt4 gnd rppd w=4u l=2.045u
XRet5 rt4 rt5 gnd rppd w=4u l=2.045u
XRet6 rt5 rt6 gnd rppd w=4u l=2.045u
XRet7 rt6 rt7 gnd rppd w=4u l=2.045u
XRet8 rt7 gnd gnd rppd w=4u l=2.045u
XQrn vdd vbb ern gnd npn13G2 Nx=1        ; second replica on vbb: the sense's reference, 0.25 mA
XRrn1 ern rn1 gnd rppd w=4u l=2.045u     ; 4 x 150 ohm
XRrn2 rn1 rn2 gnd rppd w=4u l=2.045u
XRrn3 rn2 rn3 gnd rppd w=4u l=2.045u
XRrn4 rn3 gnd gnd rppd w=4u l=2.045u
XQn gp bdn ern gnd npn13G2 Nx=1          ; Vbe(Qn) = Vbe(Qf) - Vbe(Qs1) + Vbe(Qrn): I(Qn) = I(Qf)/10
XRup vdd gp gnd rppd w=0.5u l=19u        ; 10 kohm pull-up of Mps's gate: 30-90 uA in Qn
XCg gp vdd cap_cmim w=100u l=100u        ; 15 pF to vdd: share loop's dominant pole; Mps off while rails ramp
XMps vbb gp vdd vdd sg13_lv_pmos w=1000u l=0.13u ng=200  ; pass device: 16 mA with 70 mV at slow_cold

* ---- vbi: filtered copy of vbb ----
XRbi vbb vbi gnd rppd w=4u l=0.52u       ; 50 ohm: 10 mV at vbi's largest load (0.2 mA)
XCbi vbi gnd cap_cmim w=51.6u l=51.6u    ; 4 pF: corner 0.8 GHz; takes pulsegen's coupled pulse currents

.ends bias
