* kabel-octa: osc_array, the four HBT cores of the octa-phase series-resonance
* oscillator, with their capacitor banks, varactors and injection devices.
* The drawn cell; the coils (top/coils.sp) stay outside it.
*
* Ports
*   c0p..c3n   collectors of cores 0-3 (to the collector coils; DC vdd_osc
*              through the coil centre tap)
*   b0p..b3n   bases of cores 0-3 (to the base coils). The buffers tap these
*              nodes through their own AC coupling (DR-4): DC here is vbb.
*   bt0..bt3   base-coil centre taps: fed from vbb through 6 ohm and
*              bypassed here (DR-5)
*   band4..band0  bank code, 1.2 V CMOS from the logic; 0 = highest frequency
*   vtune      varactor control from the DAC, 0 to vdd (higher = higher f)
*   pls_p pls_n   injection pulse from pulsegen, coupled from the vcc domain
*              onto rest levels pulsegen holds (design review F3): high level
*              about vbi, low level about vbi - 0.4 V. At rest pls_n is high and pls_p low (the
*              pair fully steered into b0n); during a pulse the sides swap.
*              The pair's collectors are core 0's bases.
*   mid_p mid_n   pulsegen's mid-pulse edge (a 500 MHz square wave), swinging
*              between the same levels as pls, into the replica stage
*   rk_p rk_n  output of the replica injection stage (a copy of core 0's
*              injection pair into resistor loads on vdd_osc), DC near
*              vdd_osc - 0.2 V (0 or 0.39 V drop, half the time each); it
*              goes AC-coupled into the fifth tapbuf that clocks the sampler
*              (DR-3)
*   en         oscillator enable, 1.2 V CMOS (osc_en): low turns every core,
*              injection and replica tail off
*   vbb        base bias from the bias block: Vbe of a core device at its
*              density plus the sink's headroom
*   vtn        gate bias of the nMOS current sinks (a mirror of the bias
*              block's reference, 0.25 mA in a 4u/0.26u device with its
*              drain held at 0.175 V, where the sinks' drains sit)
*   vbi        DC level of the injection bases (pulsegen's high level): the
*              idle pairs' n-side bases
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
Xk0 c0p c0n b0p b0n bt0 band4 band3 band2 band1 band0 bb4 bb3 bb2 bb1 bb0 vtune vtni vbb vdd_osc gnd osc_core rbw=58u
Xk1 c1p c1n b1p b1n bt1 band4 band3 band2 band1 band0 bb4 bb3 bb2 bb1 bb0 vtune vtni vbb vdd_osc gnd osc_core
Xk2 c2p c2n b2p b2n bt2 band4 band3 band2 band1 band0 bb4 bb3 bb2 bb1 bb0 vtune vtni vbb vdd_osc gnd osc_core
Xk3 c3p c3n b3p b3n bt3 band4 band3 band2 band1 band0 bb4 bb3 bb2 bb1 bb0 vtune vtni vbb vdd_osc gnd osc_core

* ---- injection (design review F3, F15): one driven pair on core 0, into
* its bases (the high impedance of the base resonance). pulsegen holds
* pls_p/pls_n at rest levels, fully steered at rest (all of the tail in b0n) and
* fully steered the other way for the 30-40 ps of a pulse: a differential
* step of twice the tail, where the first loop's balanced rest gave one tail.
* The on side's base sits at vbi at rest and in the pulse, so the emitters
* stay near vbi - Vbe (0.14-0.16 V), the tail's headroom.
Xqi0p b0p pls_p ei0 gnd npn13G2 Nx=5
* Nx=5: 1.6 mA a unit at the tail's 8 mA. Swept with the tail at the
* oscillator level (loop bench's phase response, tt, band 14; scratch runs of
* 2026-12-21): 14 units Nx=4 beta 0.116; 22 units Nx=4 0.153, Nx=6 0.176;
* 30 units Nx=5 0.200, Nx=6 0.206, Nx=8 0.220; 34 units Nx=5 0.214; 40
* units Nx=5 0.231. Past about 1.4 mA a unit the pair slows (22 units: Nx=4
* gives less than Nx=6), while each unit of Nx adds about 2 fF to the core's
* bases (band 14 moved -43 MHz at Nx=5, -81 MHz at Nx=6, -155 MHz at Nx=8)
* and loads the pulse generator's followers (pulse 39.5 ps at Nx=5, 41 at
* Nx=6, 44 at Nx=8, 37.8 at the former Nx=4)
Xqi0n b0n pls_n ei0 gnd npn13G2 Nx=5
Xmi0 ei0 vtni gnd gnd sg13_lv_nmos w=136u l=0.26u ng=34
* injection tail: 34 units of the vtn reference (0.25 mA each with the drain
* at 0.175 V); the pair's emitters sit lower (vbi - Vbe), so somewhat less
* than 8.5 mA (the drain voltage was not read in this sizing). Beta at tt
* from core 0 alone: 0.214 with every tail at 34 units (scratch), 0.200 as
* built (sign-off run of 6a3a20e) (F15: 0.2-0.3). The
* row settle asks beta above 0.17 (a 2 ps start within 0.3 ps in 10
* cycles). The replica's tail is the same 34 units (its current comes from
* vdd_osc through its loads); the idle pairs' tails stay at 14 units (3.5
* mA), below
* neutralisation: each device's Cbc carries core 0's base swing onto its own
* base, which the generator's follower holds through its 1/gm; a cross
* capacitor of about one Cbc from each collector to the other base cancels
* the differential part (the pull on the ring, doc/failures.md); 2.52 um a
* side for the Nx=5 pair (was 2.25 um at Nx=4: Cbc grows with the emitter)
Xni0p b0p pls_n cap_cmim w=2.52u l=2.52u
Xni0n b0n pls_p cap_cmim w=2.52u l=2.52u
* ---- idle pairs on cores 1-3, the same devices as core 0's pair (Nx=5,
* the same neutralisation), resting as core 0's pair rests: the n sides'
* bases on vbi (pls_n's rest level, to which pulsegen holds it through 3
* kohm), the p sides' on vpl, pls_p's mean through 20 kohm and 0.2 pF (the
* pulse leaves under 4 mV on it, and the p devices are off by 0.4 V). So
* each core's base sees the same capacitance (the collectors' Cbc and Ccs
* follow their voltages, which are the same: collector at vbb, base at vbi,
* whatever the tail) and no pulse reaches cores 1-3 (F15). Their tails stay
* at 14 units (3.5 mA): four 8 mA tails would load vbb with about 36 mA,
* where the bias block's vbb finds no operating point at slow_hot and
* slow_cold (its share loop's sense falls off when vbb drops under a Vbe,
* and the follower then holds the whole load with vbb low: scratch DC runs
* of the bias block at 25-45 mA, 2026-12-21). The tail current flows in the
* n half of each base coil: core 0's centre-tap feed is sized for its 8 mA
* (osc_core's rbw) so that its tap sits at the same DC level as the others.
Xrpl pls_p vpl gnd rppd w=0.5u l=38u
Xcpl vpl gnd cap_cmim w=12u l=12u
Xqd1p b1p vpl ed1 gnd npn13G2 Nx=5
Xqd1n b1n vbi ed1 gnd npn13G2 Nx=5
Xmd1 ed1 vtni gnd gnd sg13_lv_nmos w=56u l=0.26u ng=14
Xnd1p b1p vbi cap_cmim w=2.52u l=2.52u
Xnd1n b1n vpl cap_cmim w=2.52u l=2.52u
Xqd2p b2p vpl ed2 gnd npn13G2 Nx=5
Xqd2n b2n vbi ed2 gnd npn13G2 Nx=5
Xmd2 ed2 vtni gnd gnd sg13_lv_nmos w=56u l=0.26u ng=14
Xnd2p b2p vbi cap_cmim w=2.52u l=2.52u
Xnd2n b2n vpl cap_cmim w=2.52u l=2.52u
Xqd3p b3p vpl ed3 gnd npn13G2 Nx=5
Xqd3n b3n vbi ed3 gnd npn13G2 Nx=5
Xmd3 ed3 vtni gnd gnd sg13_lv_nmos w=56u l=0.26u ng=14
Xnd3p b3p vbi cap_cmim w=2.52u l=2.52u
Xnd3n b3n vpl cap_cmim w=2.52u l=2.52u
* ---- replica injection stage for the sampler clock (DR-3, F2): the same
* pair and tail on mid, on the same levels, into resistor loads
Xqrp rk_n mid_p er gnd npn13G2 Nx=5
Xqrn rk_p mid_n er gnd npn13G2 Nx=5
Xmr er vtni gnd gnd sg13_lv_nmos w=136u l=0.26u ng=34
Xnrp rk_n mid_n cap_cmim w=2.52u l=2.52u
Xnrn rk_p mid_p cap_cmim w=2.52u l=2.52u
Xrrp vdd_osc rk_p gnd rppd w=10u l=1.62u
* 49 ohm loads: about 0.39 V at 8 mA, the collectors 0.2 V under vdd_osc on
* average; with the high base at vbi the base-collector bias stays under
* 0.3 V
Xrrn vdd_osc rk_n gnd rppd w=10u l=1.62u
.ends osc_array

* One core: the npn pair, its sinks and degeneration, bank, varactors and
* base-bias feed. Ports follow the instance lines above.
.subckt osc_core cp cn bp bn bt b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 vtune vtni vbb vdd_osc gnd rbw=24u
* Bias (design review, F4): vbb = Vbe of an npn13G2 at 0.5 mA a unit of Nx
* + 0.15 V. The core devices run at 0.16 mA a unit, about one Vt of Vbe
* below vbb's replica, and the feed below drops 10-20 mV, so the emitters
* (the sinks' drains) sit at 0.16-0.19 V at DC over the corners (start
* bench's operating point, ideal vbb). The vtn reference must hold its drain
* at that voltage: the sinks run in triode (their 0.25 mA a 4u/0.26u unit
* needs 0.3-0.5 V of overdrive), so their current follows their drain
* voltage (0.3-0.4% a millivolt) and is set only where the reference's
* drain matches theirs. Sized against a reference drain of 0.175 V.
Xqp cp bp ep gnd npn13G2 Nx=8
Xqp2 cp bp ep gnd npn13G2 Nx=8
* Nx=16 a side as two Nx=8 (the model's Nx range is 1-10): half the ohmic
* emitter (3.6 ohm at Nx=8) and base resistance of one Nx=8, which took a
* third of the pair's gain at 2.5-2.75 mA; small-signal loop gain of the wanted
* mode at slow_hot, code 31, DAC code 0: 0.79 with one Nx=8, 1.07 with two
* (11-unit sinks; mode-forced loop gain, ideal bias). The lower density also lifts the
* emitters by about one Vt (sink headroom, above)
Xqn cn bn en gnd npn13G2 Nx=8
Xqn2 cn bn en gnd npn13G2 Nx=8
Xsp ep vtni gnd gnd sg13_lv_nmos w=40u l=0.26u ng=10
* emitter sink: 10 units of the vtn reference (w=4u l=0.26u, 0.25 mA) =
* 2.5 mA a side, set per device (DR-5). 10 and not 16: in triode the sink
* is also a resistor (about 120 ohm incremental at 0.175 V, tt), so the mean
* current and the swing grow with the amplitude. At fast_cold, code 0 the
* base-collector forward bias was 0.80 V with 16 units (no snubber), and
* with the snubber below 0.41 V with 11 units, 0.33 V with 10; with the
* reference 13.6% high there (the bias block's figure at fast_cold) 0.52 V
* with 11, 0.43 V with 10. At slow_hot,
* code 31, with the reference 18% low (its figure there), 10 units still
* start: 0.28 Vppd after 8 ns (start bench runs, ideal bias, 2026-12-20)
Xsn en vtni gnd gnd sg13_lv_nmos w=40u l=0.26u ng=10
Xre ep en gnd rppd w=2u l=1.2u
* 190 ohm between the emitters: the differential degeneration. Each sink's
* triode resistance (about 120 ohm) shunts it to ground, so Re is made
* larger than the first loop's 110 ohm to keep the phase lead; past about
* 200 ohm the sinks dominate and it no longer matters
Xce ep en cap_cmim w=16.2u l=16.2u
* 400 fF across it: the degeneration's zero sits below 14 GHz, so the pair
* leads in phase there (mode selection). The sinks' drains add about 50 fF
* to each emitter. Swept against 600 fF: the same loop gain at code 31,
* more at code 16 and the +45 degree pattern's zero-phase point further up
* (25 against 22 GHz, slow_hot)
* collector snubber: the collector coil with the collectors' capacitance
* resonates near 45 GHz, and the pair's switched current drives its third
* harmonic there: at fast_cold, code 0 (16.2 GHz) the collector carried
* 0.38 V of third harmonic over 0.21 V of fundamental, and the base-collector
* forward bias peaked at 0.485 V. 300 ohm in series with 15 fF between the
* collectors damps that resonance (0.40 V) and takes under 0.1 mW at the
* fundamental. 30 fF gave 0.32 V but brought the +45 degree pattern's
* zero-phase point down to 19-25 GHz (loop gain 0.7); 60 fF made fast_cold
* code 0 start in the leading mode (start bench, ideal bias, 2026-12-20)
Xrsn cp csn gnd rppd w=1u l=0.89u
Xcsn csn cn cap_cmim w=3.12u l=3.12u
* base bias: centre tap fed from vbb through a resistor, bypassed
Xrbt vbb bt gnd rppd w={rbw} l=0.3u
* 6 ohm (w=24u): drops 20-25 mV with the 3.5 mA of an idle pair's tail and
* the base currents; core 0's is 2.5 ohm (w=58u) for its 8 mA injection
* tail, the same drop (an 18 ohm feed dropped 37 mV, and 60 mV with
* 3.2 mA tails: 4% of sink current a 10 mV), so the emitters keep their
* headroom (DR-5). The four taps' 2f currents are 90 degrees apart and
* cancel on vbb; each tap keeps its own 2 pF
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
Xcb4p bp s4p cap_cmim w=9.07u l=9.07u
Xcb4n bn s4n cap_cmim w=9.07u l=9.07u
* 125 fF a side: bit 4 (the bank 4% above the first loop's, with the
* fixed capacitance below: the range re-centred)
Xsw4 s4p b4 s4n gnd sg13_lv_nmos w=100u l=0.13u ng=32
* 7 ohm on: Q near 25 for the bit at 14 GHz; each switch scaled with its bit
Xr4p s4p bb4 gnd rhigh w=0.5u l=7u
Xr4n s4n bb4 gnd rhigh w=0.5u l=7u
* 19 kohm bias feeds: well above the node's reactance
Xcb3p bp s3p cap_cmim w=6.4u l=6.4u
Xcb3n bn s3n cap_cmim w=6.4u l=6.4u
Xsw3 s3p b3 s3n gnd sg13_lv_nmos w=50u l=0.13u ng=16
Xr3p s3p bb3 gnd rhigh w=0.5u l=7u
Xr3n s3n bb3 gnd rhigh w=0.5u l=7u
Xcb2p bp s2p cap_cmim w=4.51u l=4.51u
Xcb2n bn s2n cap_cmim w=4.51u l=4.51u
Xsw2 s2p b2 s2n gnd sg13_lv_nmos w=25u l=0.13u ng=8
Xr2p s2p bb2 gnd rhigh w=0.5u l=7u
Xr2n s2n bb2 gnd rhigh w=0.5u l=7u
Xcb1p bp s1p cap_cmim w=3.19u l=3.19u
Xcb1n bn s1n cap_cmim w=3.19u l=3.19u
Xsw1 s1p b1 s1n gnd sg13_lv_nmos w=12.5u l=0.13u ng=4
Xr1p s1p bb1 gnd rhigh w=0.5u l=7u
Xr1n s1n bb1 gnd rhigh w=0.5u l=7u
Xcb0p bp s0p cap_cmim w=2.23u l=2.23u
Xcb0n bn s0n cap_cmim w=2.23u l=2.23u
* 7.8 fF a side: the bank step, near 0.7% of the tank
Xsw0 s0p b0 s0n gnd sg13_lv_nmos w=6.25u l=0.13u ng=2
Xr0p s0p bb0 gnd rhigh w=0.5u l=7u
Xr0n s0n bb0 gnd rhigh w=0.5u l=7u
* fixed capacitance that sets the band's centre
Xcfp bp gnd cap_cmim w=13.11u l=13.11u
Xcfn bn gnd cap_cmim w=13.11u l=13.11u
* 259.5 fF a side (269 fF put slow_hot's fmax at 14.412 GHz, 11 MHz short
* of the 1% spare; 267 fF 14.444 GHz, then 14.410 GHz after the tapbufs'
* longer bias resistors; with the Nx=5 injection and idle pairs 261 fF gave
* 14.426 GHz at slow_hot and 13.436 GHz at fast_cold (tune, 2026-12-21),
* 3 MHz inside the spare at the top: 1.5 fF less for about 25 MHz more). Tuning: the range must hold 13.72-14.28 GHz with 1% to
* spare at every corner: fmin at fast_cold at most 13.583 GHz and fmax at
* slow_hot at least 14.423 GHz, the two ends that bind (the corners move the
* band by about +-5.5%). Cf and the bank set against those two, from the
* tune bench's points (the core's notes, section Tuning)
.ends osc_core
