* outbuf: CML output buffer of one oscillator phase (vcc domain), eight per
* multiplier; buffer k gives phase 45k degrees (buffers 4-7 take cores 0-3
* with in_p and in_n swapped).
*
* Ports (in order):
*   in_p in_n   in   oscillator tap, a 13.5-14.5 GHz differential sine of
*                    0.3-1.0 Vppd on the cores' base bias vbb (about 1 V DC,
*                    vdd_osc domain). AC-coupled (DR-4): cap_cmim per side
*                    (top plate on the oscillator side), then Rb to vcc: the
*                    emitter-follower bases sit at vcc DC (a vcc-referred
*                    common mode made here), so the coupling caps carry
*                    about 1.3-1.6 V DC. The tap's own DC level does not
*                    reach the buffer.
*   out_p out_n out  CML to a serializer input of 15 fF per side; in phase
*                    with in_p/in_n. Levels: high = vcc, low = vcc - 0.5 V
*                    (tail current into R_L), common mode vcc - 0.25 V.
*   vcs         in   tail bias from the bias block (vcc domain, Vbe + 0.3 V)
*   vcc              2.5 V rail
*   gnd
*
* Topology: the input stage (AC coupling, emitter followers QF1/QF2, a second
* AC coupling onto the pair's own base bias vq) and a switching pair Q1/Q2
* with rppd loads and tail QT on vcs. tapbuf carries a copy of this input
* stage, device for device.
* The followers keep the tank's load small (about 3-4 fF per side) and drive
* the pair from a low impedance. The second coupling gives the pair bases a
* level of their own: DC-coupled, followers from bases at vcc left the pair's
* emitters at vcc - 2 Vbe, and the tail (base Vbe + 0.3 V) 3 Vbe + 0.3 V - vcc
* into forward base-collector bias, 0.66 V at slow_cold (Vbe 0.91 V, vcc
* 2.375 V): saturated. vq = 0.81 vcc splits what the stack leaves at
* slow_cold between the pair (base high on the input peak, collector low)
* and the tail, each under 0.3 V forward; at the other corners both have
* more room (the pair's base currents pull vq to about 0.80 vcc).
* Swing = I_tail * R_L = 0.3 V * R_L/R_E, a ratio of rppd: it holds over
* corners while I_tail moves with the rppd sheet.
*
* Transistors: 5 (followers 2, pair 2, tail 1); 11 rppd, 4 cap_cmim. Currents
* at tt: tail 2.4 mA, followers 2 x 0.35 mA, vq divider 40 uA; 3.1 mA from
* vcc, 7.85 mW (budget 8 mW).

.subckt outbuf in_p in_n out_p out_n vcs vcc gnd

* ---- input stage (tapbuf has the same) ----
XCp in_p bp cap_cmim w=5.8u l=5.8u       ; 50 fF: 10x the follower's input, loses under 10% of the swing
XCn in_n bn cap_cmim w=5.8u l=5.8u
XRbp vcc bp gnd rppd w=0.5u l=19u        ; 10 kohm: high-pass near 0.3 GHz with Cp; carries only the base current
XRbn vcc bn gnd rppd w=0.5u l=19u
XQF1 vcc bp fp gnd npn13G2 Nx=1          ; Nx=1: smallest Cbc on the tank; base-collector +0.24 V at most on input peaks
XQF2 vcc bn fn gnd npn13G2 Nx=1
XRF1 fp gnd gnd rppd w=0.5u l=9u         ; 4.7 kohm: 0.35 mA from 1.65 V, enough to discharge the pair's base
XRF2 fn gnd gnd rppd w=0.5u l=9u
XC2p fp qp cap_cmim w=12u l=12u          ; 215 fF: about 15x the pair's input, 94% of the follower's swing reaches it
XC2n fn qn cap_cmim w=12u l=12u
XRqp vq qp gnd rppd w=0.5u l=9.35u       ; 5 kohm: high-pass near 0.15 GHz with C2; the base current drops 8 mV (27 at slow_hot)
XRqn vq qn gnd rppd w=0.5u l=9.35u
XRv1 vcc vq gnd rppd w=0.5u l=22.33u     ; 11.75 kohm over 50.75 kohm, 40 uA: vq = 0.812 vcc unloaded; the pair's
XRv2 vq gnd gnd rppd w=0.5u l=97.33u     ; base currents in its 9.5 kohm leave 0.80 vcc (0.77 at slow_hot, beta 230)

* ---- switching pair, loads and tail ----
XQ1 out_n qp e gnd npn13G2 Nx=2          ; Nx=2: re 14 ohm (Nx=1's 28 ohm halves the gain), fT near peak
XQ2 out_p qn e gnd npn13G2 Nx=2
XRLp vcc out_p gnd rppd w=5u l=3.73u     ; 208 ohm: 0.5 V per side at 2.4 mA; 0.55 V would put the pair's
XRLn vcc out_n gnd rppd w=5u l=3.73u     ; base-collector another 50 mV forward at slow_cold; 5 um for 2.4 mA
XQT e vcs et gnd npn13G2 Nx=5            ; tail: 0.48 mA per Nx
XRE et gnd gnd rppd w=5u l=2.135u        ; R_E 125 ohm: I_tail = 0.3 V / 125 = 2.4 mA (power budget 8 mW)

.ends outbuf
