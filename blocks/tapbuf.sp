* tapbuf: small CML buffer of one oscillator core's tap (vcc domain), five
* per multiplier: one on each core so that all cores load alike (core 0's
* feeds div4, core 2's the sampler's data input, cores 1 and 3 drive
* dummies) and a fifth that delays the sampler clock like the data.
*
* Ports (in order):
*   in_p in_n   in   oscillator tap, a 13.5-14.5 GHz differential sine of
*                    0.3-1.0 Vppd on about 1.0 V DC (vdd_osc domain).
*                    AC-coupled (DR-4): cap_cmim per side (top plate on the
*                    oscillator side), then Rb to the node cm, which a rppd
*                    divider holds at 0.76 vcc (1.9 V at tt, vcc - 0.6 V): a
*                    vcc-referred common mode made here. The coupling caps
*                    carry about 0.9 V DC.
*   out_p out_n out  CML into 20 fF per side (div4 or sampler input), in
*                    phase with in_p/in_n. Levels: high = vcc,
*                    low = vcc - 0.48 V, common mode vcc - 0.24 V; at
*                    14 GHz 0.85-0.95 Vppd from a 1.0 Vppd input and
*                    0.5-0.6 Vppd from 0.3 Vppd over the three corners.
*   vcs         in   tail bias from the bias block (vcc domain, Vbe + 0.3 V)
*   vcc              2.5 V rail
*   gnd
*
* Topology: AC coupling into a switching pair with split tails: each
* emitter has its own tail on vcs and Rdeg joins the emitters. The
* degeneration divides the pair's Cbe seen from the tank (input capacitance
* under 10 fF without a follower, within 4 transistors) at the price of
* gain: small-signal 2.0 from the input pins at 14 GHz (tt); a 0.3 Vppd
* input still gives over 400 mVppd.
* Swing = I_tail * R_L = 0.3 V * R_L/R_E, a ratio of rppd.
*
* Transistors: 4 of 4; 9 rppd, 2 cap_cmim. Currents at tt: tails
* 2 x 0.75 mA, divider 40 uA; 1.54 mA from vcc, 3.9 mW.

.subckt tapbuf in_p in_n out_p out_n vcs vcc gnd

* ---- AC coupling and input bias ----
XCp in_p bp cap_cmim w=5.8u l=5.8u       ; 50 fF: about 6x the pair's input, loses about 15% of the swing
XCn in_n bn cap_cmim w=5.8u l=5.8u
XRbp cm bp gnd rppd w=0.5u l=19u         ; 10 kohm: high-pass near 0.3 GHz with Cp; 5 kohm would load the tank with 3 kohm per side
XRbn cm bn gnd rppd w=0.5u l=19u
XRt vcc cm gnd rppd w=0.5u l=29u         ; 15 kohm over 48 kohm: cm = 0.76 vcc, 40 uA
XRd cm gnd gnd rppd w=0.5u l=93u         ; 48 kohm

* ---- degenerated switching pair, loads and split tails ----
XQ1 out_n bp e1 gnd npn13G2 Nx=1         ; Nx=1: least Cbe and Cbc on the tank
XQ2 out_p bn e2 gnd npn13G2 Nx=1
XRdeg e1 e2 gnd rppd w=4u l=0.98u        ; 80 ohm: divides Cbe by about 2.2; gain 2.0 at 14 GHz
XRLp vcc out_p gnd rppd w=2u l=2.2u      ; 320 ohm: 0.48 V per side at 1.5 mA; pole near 22 GHz with 20 fF
XRLn vcc out_n gnd rppd w=2u l=2.2u
XQT1 e1 vcs et1 gnd npn13G2 Nx=2         ; tail of Q1: 0.75 mA, 0.375 mA per Nx
XQT2 e2 vcs et2 gnd npn13G2 Nx=2         ; tail of Q2
XRE1 et1 gnd gnd rppd w=2u l=2.83u       ; R_E 400 ohm: 0.3 V / 400 = 0.75 mA
XRE2 et2 gnd gnd rppd w=2u l=2.83u

.ends tapbuf
