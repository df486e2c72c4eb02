* bias: bias block of kabel-octa: the CML tail bias vcs and the oscillator's
* biases vbb, vbi and vtn; all enabled by por_n.
*
* Ports (in order):
*   por_n  in   1.2 V CMOS from the power-on reset (vdd domain), DC-coupled
*               into two pMOS gates (Mp, Mpg). Low: vcs, vbb, vbi and vtn
*               held near 0 V, every CML tail and oscillator sink off.
*               High: all four on, settled within 200 ns (DR-6).
*   vcs    out  tail bias, vcc domain, about 1.15 V at tt (Vbe + 0.3 V):
*               every CML tail is an npn13G2 with its emitter through an rppd
*               R_E to gnd, and vcs puts 0.3 V on R_E at every corner.
*               Driven by a follower inside a loop (2.5 ohm at DC at tt),
*               decoupled by 3 pF; the loads are tail bases only (< 0.5 mA).
*   vbb    out  base bias of the four oscillator cores (osc_array, through 55
*               ohm into each base-coil centre tap): Vbe of an npn13G2 at 0.5 mA
*               per unit of Nx plus 0.25 V, about 1.09 V at tt. Sources the
*               6.5-8 mA that the injection and dummy pairs and the core bases
*               draw; an npn follower from vcc inside a loop; DC level in the
*               vdd_osc range, DC-coupled (osc_array's own node).
*   vbi    out  DC level of the injection and dummy pairs' bases (pulsegen
*               couples its pulses onto it through 5 kohm): vbb through 50 ohm
*               and 4 pF, the same DC level; light load (< 0.2 mA).
*   vtn    out  gate bias of osc_array's nMOS sinks (sg13_lv_nmos, l=0.26u):
*               the gate of a reference w=4u l=0.26u carrying 0.25 mA, about
*               0.70 V at tt; vdd domain; gates only, through osc_array's own
*               5 kohm and 600 fF.
*   vdd    1.2 V rail: reset inverter, the vtn reference, vbb's replica
*          collector and its pull-up, cascode bases
*   vcc    2.5 V rail: the vcs loop, vbb's follower (its load current), the
*          loop's second stage and the bleed
*   gnd
*
* ---- vcs ----
* What tracks what:
*   - A tail's current is (vcs - Vbe_tail)/R_E. Q1 is the replica of a tail
*     (same device, base on vcs), so the hbt corner and the temperature of
*     Vbe cancel, and vcs - Vbe is the voltage VE on Q1's emitter.
*   - VE = R2 * (I1 + I2 + Vbe1/R3). The loop holds I1 = I2 = Vt ln(8)/R1
*     (Q1/Q2 at equal currents, 1:8 area): PTAT. Vbe1/R3 is CTAT. R1, R2 and
*     R3 are all rppd, so VE is a ratio of rppd times a bandgap-like sum: it
*     does not move with the rppd sheet corner, and R3/R1 sets its TC.
*   - R3/R1 is set so that VE rises with temperature just enough to cover the
*     lower current density of Q1 (0.09 mA on Nx=1 against 0.5 mA per Nx in
*     a tail; their Vbe differ by about Vt ln 6, PTAT), the rppd TC of the
*     tails' R_E and the loop's finite gain: the tail current, not VE, is
*     flat from -40 to 125 C (within +-0.3% at typical models).
*   - What is left is the rppd sheet corner of R_E itself (+-10%): tail
*     currents move by -10%/+12.5% at slow_hot/fast_cold. The CML swing,
*     I_tail * R_load = 0.3 V * R_load/R_E, is a ratio of rppd and holds.
*   - vcc enters through the loop's finite gain: +-5% on vcc moves the tail
*     current by about +-1.2%.
*
* Loop: Q1 (Nx=1) and Q2 (Nx=8, R1 in its emitter) share the base node vcs
* and have equal collector loads Rc1 = Rc2. The pair Q4/Q5 compares the mid
* taps of those loads and drives x, the base of the follower Q3 whose
* emitter is vcs. If vcs rises past the point I1 = I2, I1 grows faster than
* I2 (R1), t1 falls below t2, Q5 takes more of Q6's current and x and vcs
* fall. Three things keep the operating point unique (a scratch check with
* the loop broken at Q3's base found one crossing in each of 18 conditions:
* tt/ss/ff models x -40/27/125 C x vcc 2.375/2.625 V; blk_bias repeats the
* high-side case at its corner):
*   - the taps: with vcs far too high Q1 saturates, but t1 stays above
*     1.5 V, so Q4/Q5 keep working and x stays low (no latch at high vcs);
*   - the amplifier's tail Q6 hangs on vcs: while vcs is low it is off, x
*     rests near vcc and Q3 lifts vcs (no zero-current state);
*   - no pMOS mirror: every vcc device is an npn or rppd, so no lv MOS sees
*     vcc when x is pulled low in reset.
* Cc on x is the dominant pole: loop gain 27-30 dB, unity gain 140-330 MHz,
* phase margin about 75 degrees at the three corners. Between the loop's
* bandwidth and Cdec's corner vcs shows the follower's own 1/gm (64 ohm at
* 0.45 GHz at tt, 95 ohm at 0.28 GHz at slow_hot); above 1 GHz Cdec holds
* it. At DC: 2.5 ohm at tt, 7 ohm at slow_hot (Q3's base current).
*
* Reset (DR-6): Mp/Rr invert por_n; in reset Qrx, through the cascode Qcas,
* pulls x down to about 0.5 V so Q3 turns off, and Mn clamps vcs to gnd; Q6
* then has no bias. Qcas keeps Qrx's Vce under 1 V while x is up at 2 V in
* operation. In reset Q4/Q5's base-collector junctions conduct into x: the
* block then draws about 0.6 mA from vcc and 0.06 mA from vdd.
* Voltages of the vcs part in operation at the three corners: npn Vce at
* most 1.57 V (Q1 at fast_cold); Mp and Mn see at most vdd. In reset Q3 holds
* vcc across C-E with its base held at 0.5 V by Qcas (a stiff node, not an
* open base).
*
* ---- vtn: the oscillator's sink reference ----
* Qi is a tail on vcs (Nx=1 at 0.5 mA, R_E = 600 ohm built from four of the
* bench's 150 ohm tail resistors): 0.3 V/600 ohm = 0.5 mA, a tail
* current, so the oscillator's sink currents track the CML tails (the rppd
* sheet corner, -10%/+12%, and little else). The pMOS
* mirror Mp1/Mp2 (on vdd; Rm lowers Mp1's Vds towards the outputs') halves it
* into the vtn node: 0.25 mA through the npn cascode Qc into Mr, the w=4u
* l=0.26u reference, whose gate is vtn (diode-connected through Qc). Qc's
* base is vbi, so Mr's drain sits at vbi - Vbe - 20 mV (Rc): 0.25 V, the
* drain voltage of the core sinks (emitters at vbb - Vbe). A plain diode
* (drain = gate = 0.7 V) would put the reference in saturation while the
* sinks at 0.25 V are near the triode edge: 64u then carries 3.25 mA, not
* 4 mA (-19% at tt; bias-output notes, section 3). Decoupled by 2 pF; Mrs
* grounds vtn in reset.
*
* ---- vbb: replica loop and follower ----
* The core condition is vbb = Vbe(0.5 mA per unit of Nx) + 0.25 V. Qr (Nx=1,
* base on vbb, collector on vdd so that its Vce is a core's, about 0.9 V) is
* the replica. Qs (base on vcs) may carry only what the pull-up Mpu gives
* its collector g: a copy of Qi's 0.5 mA, I = 0.3 V/600 ohm. Qr and Qs share
* Rt (225 ohm) through Re (50 ohm) and Rd + Re (154 ohm): Rt's node sits at
* m = (vcs - Vbe) - I (Rd + Re) = 0.223 V, Qr carries m/Rt - I = 0.49 mA,
* and vbb - Vbe(Qr) = m + 0.49 mA x Re = 0.248 V: ratios of rppd times
* vcs - Vbe, at the core's current density. Rd is 104 ohm, not 100, to
* centre the error over the corners.
* Loop: if vbb rises, Qr takes more of Rt's current, Qs less, g rises, Qg
* pulls x2 down and the follower Qf lowers vbb. Qk (base on vdd) cascodes Qg:
* without it Qg's collector sat at x2 (1.8-2.0 V) with a high-impedance base
* and its base current reversed (avalanche; bias-output notes, section 3).
* Qf (Nx=10, from vcc) carries the load, 0.7-0.8 mA per unit.
* What tracks what: Vbe of Qr is a core device's at the core's density, with
* the hbt corner and temperature; the 0.25 V is a ratio of rppd times
* vcs - Vbe at a tail's density (Qi's emitter: 0.297-0.305 V over the
* corners); the replica current follows the rppd sheet (+-10%), as the core
* currents do (vtn).
* Compensation: Cc (5.4 pF) with Rcc from vbb to g makes g the dominant
* pole and takes vbb's fast changes straight to Qg (a 7 mA step in 1 ns dips
* vbb by 28 mV at tt); the snubber Rsn/Csn on x2 ends the inner loop
* (g-Qg-Qk-x2-Qf-vbb-Cc) near 1 GHz. Loop gain 45-54 dB; broken at Qf's base
* the return ratio crosses 0 dB once, with phase margin 75-126 degrees for
* loads of 0 to 10 mA at the three corners, and its phase stays above -111
* degrees wherever it exceeds 0 dB (scratch AC runs, bias-output notes,
* section 2). The bleed Rbl (0.5 mA) keeps Qf conducting with no load.
* Reset: Mpg pulls g to vdd: Qg saturates, x2 falls to about 0.1 V, Qf is off
* and Rbl discharges vbb; Qs, Qi and Mpu are off with vcs. At start-up Qr is
* off, all of Rt's current goes through Qs (0.8 mA against Mpu's 0.5 mA),
* so g falls and x2 rises: no zero-current state.
* vbi: vbb through Rbi (50 ohm) onto Cbi (4 pF): the same DC level (10 mV
* lower at its largest load of 0.2 mA), with vbb's ripple filtered.
*
* Voltages of the oscillator part in operation at the three corners: Qk's
* Vce 1.36-1.64 V (1.64 V at fast_cold, above the model card's vce_max of
* 1.6 V; its base is the stiff vdd, not an open base), Qf 1.36-1.48 V, every
* other npn under 1.05 V; base-collector forward bias at least 0.25 V under
* Vbe (Qi at slow_hot: 0.52 V against 0.77 V); every MOS sees at most vdd.
*
* Transistors: 23 of 30 (15 npn13G2, 5 sg13_lv_pmos, 3 sg13_lv_nmos); the
* vcs part 10, vtn 6, vbb and vbi 7.
* Currents at tt (vbb loaded by 7 mA): vcs loop 0.76 mA from vcc (1.9 mW);
* vtn 0.5 + 0.25 mA from vdd; vbb: Qr 0.5 and Mpu 0.5 mA from vdd, bleed
* 0.5, Qg 0.13 mA and the 7 mA load from vcc.

.subckt bias por_n vcs vbb vbi vtn vdd vcc gnd

* ---- core: replica Q1, 8x Q2, bandgap sum on R2 ----
XQ1 c1 vcs ve gnd npn13G2 Nx=1           ; replica of a tail; 0.087 mA keeps the block under 2 mW
XQ2 c2 vcs e2 gnd npn13G2 Nx=8           ; 1:8 area: dVbe = Vt ln 8 = 54 mV at 27 C
XR1 e2 ve gnd rppd w=1u l=2.15u          ; 620 ohm: I = 54 mV / 620 = 0.087 mA (PTAT)
XR2 ve gnd gnd rppd w=1u l=1.707u         ; 505 ohm: VE = R2 * (2 I + I3), about 0.35 V
XR3 vcs ve gnd rppd w=1u l=5.63u         ; 1.5 kohm: I3 = Vbe1 / R3, the CTAT share
XRc1a vcc t1 gnd rppd w=0.5u l=9.6u      ; Rc1 = 2 x 5 kohm: 1 V drop; Q1 Vce 0.7-1.5 V over corners
XRc1b t1 c1 gnd rppd w=0.5u l=9.6u       ; the pair senses the mid tap t1: it stays above 1.5 V even with Q1 saturated
XRc2a vcc t2 gnd rppd w=0.5u l=9.6u      ; equal to Rc1: balance at I1 = I2
XRc2b t2 c2 gnd rppd w=0.5u l=9.6u

* ---- error amplifier ----
XQ4 a4 t1 ea gnd npn13G2 Nx=1            ; input: tap of Q1's load
XQ5 x t2 ea gnd npn13G2 Nx=1             ; input: tap of Q2's load; output x
XRL4 vcc a4 gnd rppd w=0.5u l=38.7u      ; 20 kohm, keeps Q4's Vce like Q5's
XRL5 vcc x gnd rppd w=0.5u l=38.7u       ; 20 kohm: gain about 10, x near vcc - 0.5 V
XQ6 ea vcs e6 gnd npn13G2 Nx=1           ; amplifier tail from vcs itself: off while vcs is low, so x then
*                                          rests near vcc and lifts vcs (no low-current state at -40 C, 2.375 V)
XR6 e6 gnd gnd rppd w=0.5u l=13.8u       ; 7.2 kohm: 0.36 V, 50 uA

* ---- output follower, compensation, decoupling ----
XQ3 vcc x vcs gnd npn13G2 Nx=4           ; drives vcs: R3 current plus the tail base currents (< 0.5 mA); Nx=4 for low re and rb
XCc x gnd cap_cmim w=26u l=26u           ; 1 pF: dominant pole of the loop
XCdec vcs gnd cap_cmim w=45u l=45u       ; 3 pF: decoupling of the 40 tail bases

* ---- reset: por_n low holds vcs at 0 V ----
XMp rst por_n vdd vdd sg13_lv_pmos w=1u l=0.13u  ; inverter pull-up, on only in reset
XRr rst gnd gnd rppd w=0.5u l=38u                ; 20 kohm pull-down of the inverter; in operation it holds Qrx's base at 0
XQrx xr rbx erx gnd npn13G2 Nx=1                 ; pulls x down in reset
XRbx rst rbx gnd rppd w=0.5u l=9u                ; 4.7 kohm base resistor
XRerx erx gnd gnd rppd w=1u l=1.5u               ; 460 ohm: limits the pull-down to about 0.5 mA
XQcas x vdd xr gnd npn13G2 Nx=1                  ; cascode: Qrx sees about 0.7 V, not x's 2 V, in operation
XMn vcs rst gnd gnd sg13_lv_nmos w=2u l=0.13u    ; clamps vcs to gnd in reset; off-state Vds = vcs < 1.3 V

* ---- vtn: sink reference ----
XQi pg vcs ei gnd npn13G2 Nx=1                   ; a tail on vcs: 0.5 mA at a tail's density
XRi1 ei ri1 gnd rppd w=4u l=2.045u               ; R_E = 4 x 150 ohm, the bench's tail resistor, so Qi's
XRi2 ri1 ri2 gnd rppd w=4u l=2.045u              ; current follows a tail's over corners and temperature
XRi3 ri2 ri3 gnd rppd w=4u l=2.045u
XRi4 ri3 gnd gnd rppd w=4u l=2.045u
XMp1 pd pg vdd vdd sg13_lv_pmos w=160u l=0.5u ng=8  ; mirror input; wide so that Vsg (0.55-0.69 V) leaves Qi a Vce of 0.25 V or more
XRm pd pg gnd rppd w=1u l=0.53u                  ; 200 ohm: Mp1's Vds 0.1 V under its Vgs, nearer Mp2's and Mpu's
XMp2 vtn pg vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4  ; half of Mp1: 0.25 mA into vtn
XQc vtn vbi ec gnd npn13G2 Nx=1                  ; cascode: holds Mr's drain at the core sinks' 0.25 V
XRc ec dr gnd rppd w=4u l=0.99u                  ; 80 ohm: 20 mV, Qc's lower density (0.25 mA on Nx=1, Vt ln 2)
XMr dr vtn gnd gnd sg13_lv_nmos w=4u l=0.26u     ; the reference: 0.25 mA; osc_array's sinks are 16x and 6.4x its width
XMrs vtn rst gnd gnd sg13_lv_nmos w=2u l=0.13u   ; grounds vtn in reset; off-state Vds = vtn < 0.8 V
XCt vtn gnd cap_cmim w=36.5u l=36.5u             ; 2 pF: decoupling; with Mr's 1/gm a pole near 100 MHz

* ---- vbb: replica pair ----
XQr vdd vbb er gnd npn13G2 Nx=1                  ; replica of a core device: 0.5 mA per unit, Vce about 0.9 V
XRer er m gnd rppd w=4u l=0.52u                  ; Re 50 ohm
XQs g vcs es gnd npn13G2 Nx=1                    ; reference side: a tail on vcs; its collector is the loop's node g
XRds es m gnd rppd w=4u l=2.13u                  ; Rd + Re = 154 ohm: vbb sits Rd x I = 52 mV under vcs
XRtt m gnd gnd rppd w=4u l=3.22u                 ; Rt 225 ohm: carries both, 1 mA; sets I = 0.3 V/604 ohm
XMpu g pg vdd vdd sg13_lv_pmos w=160u l=0.5u ng=8  ; pull-up of g: Qi's 0.5 mA, the current that Qs must match
XMpg g por_n vdd vdd sg13_lv_pmos w=1u l=0.13u   ; reset: pulls g up, Qg saturates, vbb goes to 0

* ---- vbb: second stage, compensation, follower ----
XQg xk g gnd gnd npn13G2 Nx=1                    ; gain stage, about 0.13 mA
XQk x2 vdd xk gnd npn13G2 Nx=1                   ; cascode on vdd: Qg's Vce under 0.5 V
XRx vcc x2 gnd rppd w=0.5u l=7.54u               ; 4 kohm: Qg's load, also Qf's base current (under 40 uA)
XRsn x2 sn gnd rppd w=1u l=0.91u                 ; 300 ohm + 2 pF: snubber, ends the inner loop near 1 GHz
XCsn sn gnd cap_cmim w=36.5u l=36.5u
XCcb vbb gc cap_cmim w=60u l=60u                 ; Cc 5.4 pF from vbb to g: dominant pole, fast path for load steps
XRcc gc g gnd rppd w=1u l=1.69u                  ; 500 ohm in series with Cc
XQf vcc x2 vbb gnd npn13G2 Nx=10                 ; follower: 7-8 mA of load, 0.7-0.8 mA per unit, Vce 1.4-1.5 V
XRbl vbb gnd gnd rppd w=0.5u l=4.04u             ; 2.2 kohm bleed: 0.5 mA keeps Qf on with no load
XCb vbb gnd cap_cmim w=36.5u l=36.5u             ; 2 pF on vbb (osc_array bypasses each centre tap with 2 pF)

* ---- vbi: filtered copy of vbb ----
XRbi vbb vbi gnd rppd w=4u l=0.52u               ; 50 ohm: 10 mV at vbi's largest load (0.2 mA)
XCbi vbi gnd cap_cmim w=51.6u l=51.6u            ; 4 pF: corner 0.8 GHz; takes pulsegen's coupled pulse currents

.ends bias
