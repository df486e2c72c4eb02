* kabel-octa: the coupled coils of the octa-phase series-resonance oscillator
*
* Not a cell: a coupled pi model of the four collector coils and four base
* coils, after "A 0.1 mm2 35 GHz octa-phase series-resonance VCO with dual
* magnetic coupling" (sections II and III), scaled to 14 GHz. The kit has no
* inductor model for ngspice, so the coils stay outside the drawn cell.
*
* Each differential coil is two coupled halves (p end to centre tap, centre
* tap to n end), each a series L and R; a shunt C at each end gives the pi.
*   collector coil n: cNp - ctc - cNn, centre tap ctc on vdd_osc
*   base coil n:      bNp - btN - bNn, centre tap btN (own bias feed per core)
* Couplings, given as effective differential coefficients:
*   ks  base n to collector n (k_self, near +0.14)
*   kc  base n to collector n+1 (k_cross, near -0.25): the collector coil n+1
*       spans cores n and n+1
*   kd  collector n to collector n+1 (k_D, adjacent collector coils)
* The ring closes with a crossover: core 4 is core 0 inverted, so base coil 3
* and collector coil 3 couple to collector coil 0 with ends swapped.
* Half-coil coupling kh inside each coil; a coefficient k between two coils is
* put on corresponding halves as k*(1+kh), which gives k between the whole
* differential coils (both coils have the same kh).
* Series R sets Q at 14 GHz, taken from each differential coil's own
* inductance (lc, lb): a half coil carries R = w L/(2 Q), so the whole coil,
* two halves in series with their mutual inductance, has w L / (2 R) = Q.
* (The first loop took R from a half coil's self inductance lch, which left
* the differential Q at Q (1 + kh) = 14.3: design review F5.) Shunt C is the
* winding and lead capacitance; the passive bench reads Q at the ports.
*
* Ports: c0p c0n c1p c1n c2p c2n c3p c3n b0p b0n b1p b1n b2p b2n b3p b3n
*        ctc bt0 bt1 bt2 bt3 gnd
.subckt coils c0p c0n c1p c1n c2p c2n c3p c3n b0p b0n b1p b1n b2p b2n b3p b3n
+ ctc bt0 bt1 bt2 bt3 gnd
+ lc=0.55n lb=0.43n qc=11 qb=11 ks=0.14 kc=-0.25 kd=0.05 kh=0.3 ccoil=8f cbase=6f
.param lch={lc/(2*(1+kh))} lbh={lb/(2*(1+kh))}
.param rch={2*3.14159265*14e9*lc/(2*qc)} rbh={2*3.14159265*14e9*lb/(2*qb)}
.param kks={ks*(1+kh)} kkc={kc*(1+kh)} kkd={kd*(1+kh)}
* collector coils: halves a (p end to tap) and b (tap to n end)
Lc0a c0p xc0a {lch}
Rc0a xc0a ctc {rch}
Lc0b ctc xc0b {lch}
Rc0b xc0b c0n {rch}
Lc1a c1p xc1a {lch}
Rc1a xc1a ctc {rch}
Lc1b ctc xc1b {lch}
Rc1b xc1b c1n {rch}
Lc2a c2p xc2a {lch}
Rc2a xc2a ctc {rch}
Lc2b ctc xc2b {lch}
Rc2b xc2b c2n {rch}
Lc3a c3p xc3a {lch}
Rc3a xc3a ctc {rch}
Lc3b ctc xc3b {lch}
Rc3b xc3b c3n {rch}
* base coils
Lb0a b0p xb0a {lbh}
Rb0a xb0a bt0 {rbh}
Lb0b bt0 xb0b {lbh}
Rb0b xb0b b0n {rbh}
Lb1a b1p xb1a {lbh}
Rb1a xb1a bt1 {rbh}
Lb1b bt1 xb1b {lbh}
Rb1b xb1b b1n {rbh}
Lb2a b2p xb2a {lbh}
Rb2a xb2a bt2 {rbh}
Lb2b bt2 xb2b {lbh}
Rb2b xb2b b2n {rbh}
Lb3a b3p xb3a {lbh}
Rb3a xb3a bt3 {rbh}
Lb3b bt3 xb3b {lbh}
Rb3b xb3b b3n {rbh}
* shunt capacitance of the pi model at every coil end
Cc0p c0p gnd {ccoil}
Cc0n c0n gnd {ccoil}
Cc1p c1p gnd {ccoil}
Cc1n c1n gnd {ccoil}
Cc2p c2p gnd {ccoil}
Cc2n c2n gnd {ccoil}
Cc3p c3p gnd {ccoil}
Cc3n c3n gnd {ccoil}
Cb0p b0p gnd {cbase}
Cb0n b0n gnd {cbase}
Cb1p b1p gnd {cbase}
Cb1n b1n gnd {cbase}
Cb2p b2p gnd {cbase}
Cb2n b2n gnd {cbase}
Cb3p b3p gnd {cbase}
Cb3n b3n gnd {cbase}
* coupling of the two halves of each coil
Kc0 Lc0a Lc0b {kh}
Kc1 Lc1a Lc1b {kh}
Kc2 Lc2a Lc2b {kh}
Kc3 Lc3a Lc3b {kh}
Kb0 Lb0a Lb0b {kh}
Kb1 Lb1a Lb1b {kh}
Kb2 Lb2a Lb2b {kh}
Kb3 Lb3a Lb3b {kh}
* k_self: base n to collector n
Ks0a Lb0a Lc0a {kks}
Ks0b Lb0b Lc0b {kks}
Ks1a Lb1a Lc1a {kks}
Ks1b Lb1b Lc1b {kks}
Ks2a Lb2a Lc2a {kks}
Ks2b Lb2b Lc2b {kks}
Ks3a Lb3a Lc3a {kks}
Ks3b Lb3b Lc3b {kks}
* k_cross: base n to collector n+1; base 3 meets collector 0 through the
* crossover (halves swapped, sign inverted)
Kx0a Lb0a Lc1a {kkc}
Kx0b Lb0b Lc1b {kkc}
Kx1a Lb1a Lc2a {kkc}
Kx1b Lb1b Lc2b {kkc}
Kx2a Lb2a Lc3a {kkc}
Kx2b Lb2b Lc3b {kkc}
Kx3a Lb3a Lc0b {-kkc}
Kx3b Lb3b Lc0a {-kkc}
* k_D: adjacent collector coils, through the crossover between 3 and 0
Kd0a Lc0a Lc1a {kkd}
Kd0b Lc0b Lc1b {kkd}
Kd1a Lc1a Lc2a {kkd}
Kd1b Lc1b Lc2b {kkd}
Kd2a Lc2a Lc3a {kkd}
Kd2b Lc2b Lc3b {kkd}
Kd3a Lc3a Lc0b {-kkd}
Kd3b Lc3b Lc0a {-kkd}
.ends coils
