* kabel-octa: osc_array, the four HBT cores of the octa-phase series-resonance
* oscillator, with their capacitor banks, varactors and injection devices.
* The drawn cell; the coils (top/coils.sp) stay outside it.
*
* Ports
*   c0p..c3n   collectors of cores 0-3 (to the collector coils; DC vdd_osc
*              through the coil centre tap)
*   b0p..b3n   bases of cores 0-3 (to the base coils). The buffers tap these
*              nodes through their own AC coupling (DR-4): DC here is vbb.
*   bt0..bt3   base-coil centre taps: fed from vbb through 15 ohm and
*              bypassed here (DR-5)
*   band4..band0  bank code, 1.2 V CMOS from the logic; 0 = highest frequency
*   vtune      varactor control from the DAC, 0 to vdd (higher = higher f)
*   pls_p pls_n   injection pulse from pulsegen, AC-coupled there onto vbi:
*              DC vbi (near vbb), swing about 0.5 Vpp a side; they cross from
*              the vcc domain by that AC coupling. The pair's collectors are
*              core 0's bases.
*   mid_p mid_n   the replica pulsegen's mid-pulse edge, coupled the same way
*   rk_p rk_n  output of the replica injection stage (a copy of core 0's
*              injection pair into resistor loads on vdd_osc), DC near
*              vdd_osc - 0.15 V; it goes AC-coupled into the fifth tapbuf
*              that clocks the sampler (DR-3)
*   en         oscillator enable, 1.2 V CMOS (osc_en): low turns every core,
*              injection and replica tail off
*   vbb        base bias from the bias block: Vbe of a core device at its
*              density plus the sink's headroom
*   vtn        gate bias of the nMOS current sinks (a mirror of the bias
*              block's reference, 0.25 mA in a 4u/0.26u device)
*   vbi        DC level of the injection bases, for the dummy pairs
*   vdd_osc vdd gnd
*
* Core n: npn13G2 pair, base on the base coil, collector on the collector coil
* (the dual magnetic coupling makes each base antiphase to its collector, so
* the pair is cross-coupled through the coils). Each emitter has its own nMOS
* sink, so each device's mean current is set, not rectified (DR-5), and a
* resistor with a capacitor between the two emitters degenerates the
* differential gain: the pair then leads in phase at 14 GHz, which puts the
* lagging 45-degree mode on the peak of the base resonance and leaves the
* leading mode below unity loop gain (doc/datasheet.md, oscillator).
.subckt osc_array c0p c0n c1p c1n c2p c2n c3p c3n b0p b0n b1p b1n b2p b2n b3p b3n
+ bt0 bt1 bt2 bt3 band4 band3 band2 band1 band0 vtune pls_p pls_n mid_p mid_n
+ rk_p rk_n en vbb vtn vbi vdd_osc vdd gnd

* ---- enable: sinks off when en is low ----
Xien_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
* inverter for the enable; drives one gate only
Xien_n enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xrvt vtn vtni gnd rppd w=1u l=19u
* 5 kohm: isolates the sink gates from vtn so the shunt below can pull them
Xcvt vtni gnd cap_cmim w=20u l=20u
* 600 fF: keeps RF off the sink gates
Xmvt vtni enb gnd gnd sg13_lv_nmos w=2u l=0.13u
* shunt: pulls the sink gates to ground when en is low

* ---- bank control: complements of the band bits, for the switch-node bias
Xib4p bb4 band4 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xib4n bb4 band4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xib3p bb3 band3 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xib3n bb3 band3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xib2p bb2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xib2n bb2 band2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xib1p bb1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xib1n bb1 band1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xib0p bb0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xib0n bb0 band0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* (static inverters: they drive only the 20 kohm bias resistors)

* ---- the four cores (identical) ----
Xk0 c0p c0n b0p b0n bt0 band4 band3 band2 band1 band0 bb4 bb3 bb2 bb1 bb0 vtune vtni vbb vdd_osc gnd osc_core
Xk1 c1p c1n b1p b1n bt1 band4 band3 band2 band1 band0 bb4 bb3 bb2 bb1 bb0 vtune vtni vbb vdd_osc gnd osc_core
Xk2 c2p c2n b2p b2n bt2 band4 band3 band2 band1 band0 bb4 bb3 bb2 bb1 bb0 vtune vtni vbb vdd_osc gnd osc_core
Xk3 c3p c3n b3p b3n bt3 band4 band3 band2 band1 band0 bb4 bb3 bb2 bb1 bb0 vtune vtni vbb vdd_osc gnd osc_core

* ---- injection: the driven pair on core 0, into its bases (the high
* impedance of the base resonance; into the low-impedance collectors the
* same current pulled the tank about twenty times less)
Xqi0p b0p pls_p ei0 gnd npn13G2 Nx=3
* Nx=3: 1.6 mA tail at 0.27-0.53 mA a unit, about 5 fF on the tank
Xqi0n b0n pls_n ei0 gnd npn13G2 Nx=3
Xmi0 ei0 vtni gnd gnd sg13_lv_nmos w=25.6u l=0.26u ng=8
* injection tail: 6.4 x the 0.25 mA reference = 1.6 mA (beta near 0.2)
* neutralisation: each pair's Cbc carries core 0's base swing onto its own
* base, which pulsegen drives through about 60 ohm at 14 GHz; the pair then
* turns that into a current back into the tank, as a capacitance (37 MHz of
* pull on the ring, doc/failures.md). A cross capacitor of the same size
* from each collector to the other base cancels the differential part.
Xni0p b0p pls_n cap_cmim w=1.95u l=1.95u      $ 6.0 fF: the pull's zero, swept at tt (-37 MHz at 0, +42 at 12 fF)
Xni0n b0n pls_p cap_cmim w=1.95u l=1.95u
* ---- identical pairs on cores 1-3, both bases at vbi: the idle state of
* the injection pair, whose pulses are AC-coupled onto vbi. Each core's base
* coil thus carries the same DC current and capacitance.
Xqd1p b1p vbi ed1 gnd npn13G2 Nx=3
Xqd1n b1n vbi ed1 gnd npn13G2 Nx=3
Xmd1 ed1 vtni gnd gnd sg13_lv_nmos w=25.6u l=0.26u ng=8
Xqd2p b2p vbi ed2 gnd npn13G2 Nx=3
Xqd2n b2n vbi ed2 gnd npn13G2 Nx=3
Xmd2 ed2 vtni gnd gnd sg13_lv_nmos w=25.6u l=0.26u ng=8
Xqd3p b3p vbi ed3 gnd npn13G2 Nx=3
Xqd3n b3n vbi ed3 gnd npn13G2 Nx=3
Xmd3 ed3 vtni gnd gnd sg13_lv_nmos w=25.6u l=0.26u ng=8
* the neutralisation capacitors' copies: 6 fF from each idle base-coil end
* to vbi, as core 0 sees through its cross capacitors
Xnd1p b1p vbi cap_cmim w=1.95u l=1.95u
Xnd1n b1n vbi cap_cmim w=1.95u l=1.95u
Xnd2p b2p vbi cap_cmim w=1.95u l=1.95u
Xnd2n b2n vbi cap_cmim w=1.95u l=1.95u
Xnd3p b3p vbi cap_cmim w=1.95u l=1.95u
Xnd3n b3n vbi cap_cmim w=1.95u l=1.95u
* ---- replica injection stage for the sampler clock (DR-3): the same pair
* on the replica's mid-pulse edge, into resistor loads
Xqrp rk_n mid_p er gnd npn13G2 Nx=3
Xqrn rk_p mid_n er gnd npn13G2 Nx=3
Xmr er vtni gnd gnd sg13_lv_nmos w=25.6u l=0.26u ng=8
* replica tail: the same 1.6 mA as the injection pair
Xrrp vdd_osc rk_p gnd rppd w=1u l=0.65u
* 200 ohm loads: 0.32 V a side at 1.6 mA, enough for the tapbuf's input
Xrrn vdd_osc rk_n gnd rppd w=1u l=0.65u
.ends osc_array

* One core: the npn pair, its sinks and degeneration, bank, varactors and
* base-bias feed. Ports follow the instance lines above.
.subckt osc_core cp cn bp bn bt b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 vtune vtni vbb vdd_osc gnd
Xqp cp bp ep gnd npn13G2 Nx=8
* Nx=8: 4 mA a side, 0.5 mA a unit (near peak fT, well below the knee)
Xqn cn bn en gnd npn13G2 Nx=8
Xsp ep vtni gnd gnd sg13_lv_nmos w=64u l=0.26u ng=16
* emitter sink: 16 x the 0.25 mA reference = 4 mA; l=0.26u for lower
* flicker noise and output conductance
Xsn en vtni gnd gnd sg13_lv_nmos w=64u l=0.26u ng=16
Xre ep en gnd rppd w=2u l=0.75u
* 110 ohm between the emitters (55 ohm a side): the differential degeneration
Xce ep en cap_cmim w=16.2u l=16.2u
* 400 fF across it: the degeneration's zero sits below 14 GHz, so the pair
* leads in phase there (mode selection)
* base bias: centre tap fed from vbb through a resistor, bypassed
Xrbt vbb bt gnd rppd w=8u l=0.3u
* 15 ohm: isolates the four centre taps from one another (each has its own
* 2 pF), and drops only 25 mV with the 1.6 mA of its injection or idle pair
* and the base currents, so the emitter sinks keep their headroom (DR-5)
Xcbt bt gnd cap_cmim w=36u l=36u
* 2 pF: the centre tap is an AC ground at 14 GHz
* varactors: MOS, gate on the base, channel on vtune through a resistor
Xrv vtune vtc gnd rppd w=0.5u l=10u
* 5 kohm: keeps the RF on the varactor channel off the vtune line
Xcv vtc gnd cap_cmim w=5.8u l=5.8u
* 50 fF: the varactor channel node is an AC ground at 14 GHz (230 ohm
* against the 5 kohm feed), small against the DAC's 0.49 pF output pole
Xvp vtc bp vtc gnd sg13_lv_nmos w=12u l=0.2u ng=12 rfmode=1
* 16-39 fF a side over vtune, the fine range of about 2%
Xvn vtc bn vtc gnd sg13_lv_nmos w=12u l=0.2u ng=12 rfmode=1
* bank: 5 binary bits, per side a MIM to a switch node, one nMOS switch
* between the two switch nodes; nodes biased to the band bit's complement
* (0 V when on, vdd when off, which holds the off switch hard off)
Xcb4p bp s4p cap_cmim w=8.88u l=8.88u
Xcb4n bn s4n cap_cmim w=8.88u l=8.88u
* 120 fF a side: bit 4
Xsw4 s4p b4 s4n gnd sg13_lv_nmos w=96u l=0.13u ng=32
* 7 ohm on: Q near 25 for the bit at 14 GHz
Xr4p s4p bb4 gnd rhigh w=0.5u l=7u
Xr4n s4n bb4 gnd rhigh w=0.5u l=7u
* 19 kohm bias feeds: well above the node's reactance
Xcb3p bp s3p cap_cmim w=6.27u l=6.27u
Xcb3n bn s3n cap_cmim w=6.27u l=6.27u
Xsw3 s3p b3 s3n gnd sg13_lv_nmos w=48u l=0.13u ng=16
Xr3p s3p bb3 gnd rhigh w=0.5u l=7u
Xr3n s3n bb3 gnd rhigh w=0.5u l=7u
Xcb2p bp s2p cap_cmim w=4.42u l=4.42u
Xcb2n bn s2n cap_cmim w=4.42u l=4.42u
Xsw2 s2p b2 s2n gnd sg13_lv_nmos w=24u l=0.13u ng=8
Xr2p s2p bb2 gnd rhigh w=0.5u l=7u
Xr2n s2n bb2 gnd rhigh w=0.5u l=7u
Xcb1p bp s1p cap_cmim w=3.12u l=3.12u
Xcb1n bn s1n cap_cmim w=3.12u l=3.12u
Xsw1 s1p b1 s1n gnd sg13_lv_nmos w=12u l=0.13u ng=4
Xr1p s1p bb1 gnd rhigh w=0.5u l=7u
Xr1n s1n bb1 gnd rhigh w=0.5u l=7u
Xcb0p bp s0p cap_cmim w=2.18u l=2.18u
Xcb0n bn s0n cap_cmim w=2.18u l=2.18u
* 7.5 fF a side: the bank step, near 0.7% of the tank
Xsw0 s0p b0 s0n gnd sg13_lv_nmos w=6u l=0.13u ng=2
Xr0p s0p bb0 gnd rhigh w=0.5u l=7u
Xr0n s0n bb0 gnd rhigh w=0.5u l=7u
* fixed capacitance that sets the band's centre
Xcfp bp gnd cap_cmim w=14u l=14u
Xcfn bn gnd cap_cmim w=14u l=14u
* 296 fF a side
.ends osc_core
