* outbuf: CML output buffer of one oscillator phase (vcc domain), eight per
* multiplier; buffer k gives phase 45k degrees (buffers 4-7 take cores 0-3
* with in_p and in_n swapped).
*
* Ports (in order):
*   in_p in_n   in   oscillator tap, a 13.5-14.5 GHz differential sine of
*                    0.3-1.0 Vppd on about 1.0 V DC (vdd_osc domain).
*                    AC-coupled (DR-4): cap_cmim per side (top plate on the
*                    oscillator side), then Rb to vcc: the emitter-follower
*                    bases sit at vcc DC (a vcc-referred common mode made
*                    here), so the coupling caps carry about 1.5 V DC.
*   out_p out_n out  CML to a serializer input of 15 fF per side; in phase
*                    with in_p/in_n. Levels: high = vcc, low = vcc - 0.55 V
*                    (tail current into R_L), common mode vcc - 0.28 V;
*                    at 14 GHz 1.0-1.13 Vppd from a 1.0 Vppd input and
*                    0.79-0.94 Vppd from 0.3 Vppd over the three corners.
*   vcs         in   tail bias from the bias block (vcc domain, Vbe + 0.3 V)
*   vcc              2.5 V rail
*   gnd
*
* Topology: AC coupling, emitter followers QF1/QF2 (input capacitance under
* the tank's 15 fF budget, and a low-impedance drive for the pair), a
* switching pair Q1/Q2 with rppd loads, tail QT on vcs. Follower bases at
* vcc leave the tail's collector near 0.8 V, so the stack fits in 2.375 V;
* on input peaks the followers' base-collector sees +0.25 V at most.
* Swing = I_tail * R_L = 0.3 V * R_L/R_E, a ratio of rppd: it holds over
* corners while I_tail moves with the rppd sheet.
*
* Small-signal gain from the input pins 4.0 at 14 GHz (tt).
*
* Transistors: 5 of 6; 7 rppd, 2 cap_cmim. Currents at tt: tail 2.5 mA,
* followers 2 x 0.35 mA; 3.2 mA from vcc, 7.9 mW.

.subckt outbuf in_p in_n out_p out_n vcs vcc gnd

* ---- AC coupling and input bias ----
XCp in_p bp cap_cmim w=5.8u l=5.8u       ; 50 fF: 10x the follower's input, loses under 10% of the swing
XCn in_n bn cap_cmim w=5.8u l=5.8u
XRbp vcc bp gnd rppd w=0.5u l=19u        ; 10 kohm: high-pass near 0.3 GHz with Cp; carries only the base current
XRbn vcc bn gnd rppd w=0.5u l=19u

* ---- emitter followers ----
XQF1 vcc bp fp gnd npn13G2 Nx=1          ; Nx=1: smallest Cbc on the tank
XQF2 vcc bn fn gnd npn13G2 Nx=1
XRF1 fp gnd gnd rppd w=0.5u l=9u         ; 4.7 kohm: 0.35 mA from 1.65 V, enough to discharge the pair's base
XRF2 fn gnd gnd rppd w=0.5u l=9u

* ---- switching pair, loads and tail ----
XQ1 out_n fp e gnd npn13G2 Nx=2          ; Nx=2: re 14 ohm (Nx=1's 28 ohm halves the gain at 2.5 mA), fT near peak
XQ2 out_p fn e gnd npn13G2 Nx=2
XRLp vcc out_p gnd rppd w=5u l=3.95u     ; 220 ohm: 0.55 V per side at 2.5 mA, margin for a 0.3 Vppd input; 5 um for 2.5 mA
XRLn vcc out_n gnd rppd w=5u l=3.95u
XQT e vcs et gnd npn13G2 Nx=5            ; tail: 0.5 mA per Nx
XRE et gnd gnd rppd w=5u l=2.04u         ; R_E 120 ohm: I_tail = 0.3 V / 120 = 2.5 mA

.ends outbuf
