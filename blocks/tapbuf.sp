* tapbuf: small CML buffer of one oscillator core's tap (vcc domain), five
* per multiplier: one on each core so that all cores load alike (core 0's
* feeds div4, core 3's the sampler's data input, cores 1 and 2 drive
* dummies) and a fifth, on the replica injection stage, that gives the
* sampler its clock through the same stage as its data (F2).
*
* Ports (in order):
*   in_p in_n   in   oscillator tap, a 13.5-14.5 GHz differential sine of
*                    0.3-1.0 Vppd on the cores' base bias vbb (about 1 V DC,
*                    vdd_osc domain); for the fifth instance the replica
*                    stage's 500 MHz square on its vdd_osc resistor loads.
*                    AC-coupled (DR-4): cap_cmim per side (top plate on the
*                    input side), then Rb to vcc: the emitter-follower bases
*                    sit at vcc DC (a vcc-referred common mode made here);
*                    the input's own DC level does not reach the buffer.
*   out_p out_n out  CML into about 20 fF per side (div4 or sampler input),
*                    in phase with in_p/in_n. Levels: high = vcc,
*                    low = vcc - 0.3 V, common mode vcc - 0.15 V (the block
*                    conventions' CML levels).
*   vcs         in   tail bias from the bias block (vcc domain, Vbe + 0.3 V)
*   vcc              2.5 V rail
*   gnd
*
* Topology: outbuf's input stage, device for device but for its bias
* resistors (AC coupling, emitter followers QF1/QF2, a second AC coupling
* onto the pair's own base bias vq),
* so that a core sees the same load from its tapbuf as from each of its two
* outbufs (about 3-4 fF per side); then a switching pair Q1/Q2 (Nx=1) with
* rppd loads and tail QT on vcs, sized for the power budget. vq = 0.84 vcc
* keeps the pair's and the tail's base-collector junctions under 0.2 V
* forward at slow_cold (Vbe 0.91 V, vcc 2.375 V).
* Swing = I_tail * R_L = 0.3 V * R_L/R_E, a ratio of rppd.
* Coupling time constants 2.5 ns and 5.4 ns (bias resistors five times
* outbuf's): the fifth instance carries the replica stage's 500 MHz square,
* whose 1 ns halves the outbuf's 0.5 ns and 1.1 ns let droop to its rest, so
* that the sampler's clock crossed zero before each reference edge
* (doc/failures.md, 42). At 14 GHz the longer constants change nothing;
* every core's tapbuf takes them, so the cores still load alike.
*
* Transistors: 5 (followers 2, pair 2, tail 1); 11 rppd, 4 cap_cmim. Currents
* at tt: tail 0.8 mA, followers 2 x 0.35 mA, vq divider 40 uA; 1.55 mA
* from vcc, 3.9 mW (budget 4 mW).

.subckt tapbuf in_p in_n out_p out_n vcs vcc gnd

* ---- input stage: outbuf's, device for device ----
XCp in_p bp cap_cmim w=5.8u l=5.8u       ; 50 fF: 10x the follower's input, loses under 10% of the swing
XCn in_n bn cap_cmim w=5.8u l=5.8u
XRbp vcc bp gnd rppd w=0.5u l=95u        ; 50 kohm: high-pass near 64 MHz with Cp (tau 2.5 ns); carries only the base current
XRbn vcc bn gnd rppd w=0.5u l=95u
XQF1 vcc bp fp gnd npn13G2 Nx=1          ; Nx=1: smallest Cbc on the tank
XQF2 vcc bn fn gnd npn13G2 Nx=1
XRF1 fp gnd gnd rppd w=0.5u l=9u         ; 4.7 kohm: 0.35 mA, as in outbuf
XRF2 fn gnd gnd rppd w=0.5u l=9u
XC2p fp qp cap_cmim w=12u l=12u          ; 215 fF, as in outbuf
XC2n fn qn cap_cmim w=12u l=12u
XRqp vq qp gnd rppd w=0.5u l=46.75u      ; 25 kohm: high-pass near 30 MHz with C2 (tau 5.4 ns)
XRqn vq qn gnd rppd w=0.5u l=46.75u
XRv1 vcc vq gnd rppd w=0.5u l=18.96u     ; 10 kohm over 52.5 kohm: vq = 0.84 vcc, 40 uA; the pair's base
XRv2 vq gnd gnd rppd w=0.5u l=100.7u     ; 52.5 kohm: currents (2 x 0.6 uA) drop 10 mV in its 8.4 kohm

* ---- switching pair, loads and tail ----
XQ1 out_n qp e gnd npn13G2 Nx=1          ; Nx=1 at 0.8 mA: near peak fT, least load on the followers
XQ2 out_p qn e gnd npn13G2 Nx=1
XRLp vcc out_p gnd rppd w=2u l=2.615u    ; 375 ohm: 0.3 V per side at 0.8 mA; RC with 20 fF near 8 ps
XRLn vcc out_n gnd rppd w=2u l=2.615u
XQT e vcs et gnd npn13G2 Nx=2            ; tail 0.8 mA, 0.4 mA per Nx
XRE et gnd gnd rppd w=2u l=2.615u        ; R_E 375 ohm: I_tail = 0.3 V / 375 = 0.8 mA

.ends tapbuf
