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
*   pls0p pls0n .. pls3p pls3n   core k's injection pulse from pulsegen,
*              coupled from the vcc domain onto rest levels pulsegen holds
*              (design review F3, F25): high level vbi, low level about
*              vbi - 0.38 V. At rest pls<k>n is high and pls<k>p low (the
*              pair fully steered into b<k>n); during a pulse the sides swap.
*              Pulse k comes k T0/8 after pulse 0 (F20). The pair's
*              collectors are core k's bases.
*   mid_p mid_n   pulsegen's mid-pulse edge (a 500 MHz square wave, at core
*              0's pulse centre), swinging between the same levels as pls,
*              into the replica stage
*   rk_p rk_n  output of the replica injection stage (a copy of a core's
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
*   vbi        DC level of the injection bases (pulsegen's high level)
*   vdd_osc vdd gnd
*
* Core n: npn13G2 pair, base on the base coil, collector on the collector coil
* (the dual magnetic coupling makes each base antiphase to its collector, so
* the pair is cross-coupled through the coils). Each emitter has its own nMOS
* sink, so each device's mean current is set, not rectified (DR-5), and a
* capacitor between the two emitters (with the sinks' triode resistance)
* degenerates the differential gain: the pair then leads in phase at 14 GHz,
* which puts the
* lagging 45-degree mode on the peak of the base resonance and leaves the
* leading mode below unity loop gain (doc/datasheet.md, oscillator).
.subckt osc_array c0p c0n c1p c1n c2p c2n c3p c3n b0p b0n b1p b1n b2p b2n b3p b3n
+ bt0 bt1 bt2 bt3 band4 band3 band2 band1 band0 vtune pls0p pls0n pls1p pls1n pls2p pls2n
+ pls3p pls3n mid_p mid_n rk_p rk_n en vbb vtn vbi vdd_osc vdd gnd

* ---- enable: sinks off when en is low ----
Xien_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
* inverter for the enable; drives one gate only
Xien_n enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xtvn vtn en vtf gnd sg13_lv_nmos w=2u l=0.13u
Xtvp vtn enb vtf vdd sg13_lv_pmos w=4u l=0.13u
* transmission gate: opens the path from vtn when en is low, so the shunt
* below does not load the bias block's vtn (a reference with about 15 uA of
* drive): without it the shunt held vtn at 0.18 V through the 5 kohm while
* the oscillator was off, and after en rose vtn took about 100 ns to come
* back (whole multiplier at tt, 2026-12-21; doc/failures.md, 56)
Xrvt vtf vtni gnd rppd w=1u l=19u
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

* ---- injection in the ring's own mode (design review F20, F25): a pair on
* every core, each driven by its own pulse at its own core's zero-kick
* instant, T0/8 apart in the lagging mode's order (core k's pulse k T0/8
* after core 0's: pulsegen's stagger), so that no core is kicked against the
* others (F15 was about simultaneous pulses). pulsegen holds each pls<k>
* pair fully steered at rest (all of the tail in the core's n base) and
* steers it fully into the p base for the 30-40 ps of a pulse; the high
* level equals vbi in both states (F25), so the emitters stay at vbi - Vbe
* and the tail's drain does not move between rest and pulse.
* Charge: the ring alone under ideal current pulses of this shape (ring
* bench, tt, the cores as below, 2026-12-21): 1.5 mA a core gives beta 0.22
* and 2.5 mA 0.32, with dj 0.87-0.90 ps per unit of beta. The transistor
* pulses give less: the locked run's own decay (loop bench, tt, scratch
* variants of 2026-12-22) read beta 0.206 with 8-unit tails (2 mA; dj 0.45
* ps), 0.197 with 10 (dj 0.49 ps, the vtune preset held) and 0.251 with
* 12 (3 mA; dj 0.59 ps). So 11 units a core, 2.75 mA, 11 mA in all where
* core 0 alone carried 8 mA and three idle pairs 3.5 mA each (vbb's load of
* tails 18.5 -> 11 mA: design review F22).
Xqi0p b0p pls0p ei0 gnd npn13G2 Nx=2
* Nx=2: 1.4 mA a unit, where the pair begins to slow, and about
* 4 fF less on each base than Nx=5 (each unit adds about 2 fF)
Xqi0n b0n pls0n ei0 gnd npn13G2 Nx=2
Xmi0 ei0 vtni gnd gnd sg13_lv_nmos w=44u l=0.26u ng=11
* tail: 11 units of the vtn reference (0.25 mA each with the drain at
* 0.175 V; the pair's emitters sit at vbi - Vbe, near it)
Xni0p b0p pls0n cap_cmim w=1.6u l=1.6u
Xni0n b0n pls0p cap_cmim w=1.6u l=1.6u
* neutralisation: each device's Cbc carries the core's base swing onto its
* own base, which the generator's follower holds through its 1/gm; a cross
* capacitor of about one Cbc (3.8 fF for Nx=2, scaled from 2.52 um at
* Nx=5) from each collector to the other base cancels the differential part
Xqi1p b1p pls1p ei1 gnd npn13G2 Nx=2
Xqi1n b1n pls1n ei1 gnd npn13G2 Nx=2
Xmi1 ei1 vtni gnd gnd sg13_lv_nmos w=44u l=0.26u ng=11
Xni1p b1p pls1n cap_cmim w=1.6u l=1.6u
Xni1n b1n pls1p cap_cmim w=1.6u l=1.6u
Xqi2p b2p pls2p ei2 gnd npn13G2 Nx=2
Xqi2n b2n pls2n ei2 gnd npn13G2 Nx=2
Xmi2 ei2 vtni gnd gnd sg13_lv_nmos w=44u l=0.26u ng=11
Xni2p b2p pls2n cap_cmim w=1.6u l=1.6u
Xni2n b2n pls2p cap_cmim w=1.6u l=1.6u
Xqi3p b3p pls3p ei3 gnd npn13G2 Nx=2
Xqi3n b3n pls3n ei3 gnd npn13G2 Nx=2
Xmi3 ei3 vtni gnd gnd sg13_lv_nmos w=44u l=0.26u ng=11
Xni3p b3p pls3n cap_cmim w=1.6u l=1.6u
Xni3n b3n pls3p cap_cmim w=1.6u l=1.6u
* ---- replica injection stage for the sampler clock (DR-3, F2): the same
* pair and tail on mid, on the same levels, into resistor loads
Xqrp rk_n mid_p er gnd npn13G2 Nx=2
Xqrn rk_p mid_n er gnd npn13G2 Nx=2
Xmr er vtni gnd gnd sg13_lv_nmos w=44u l=0.26u ng=11
Xnrp rk_n mid_n cap_cmim w=1.6u l=1.6u
Xnrn rk_p mid_p cap_cmim w=1.6u l=1.6u
Xrrp vdd_osc rk_p gnd rppd w=2.5u l=1.10u
* 142 ohm loads: about 0.39 V at 2.75 mA, the collectors 0.2 V under
* vdd_osc on average; with the high base at vbi the base-collector bias
* stays under 0.3 V
Xrrn vdd_osc rk_n gnd rppd w=2.5u l=1.10u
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
Xce ep en cap_cmim w=11.45u l=11.45u
* 200 fF between the emitters, and no resistor: the differential
* degeneration is this capacitor in parallel with the two sinks' triode
* resistance (about 120 ohm each to ground, 240 ohm across), a zero near
* 3.3 GHz, so the pair leads in phase at 14 GHz (mode selection). The
* sinks' drains add about 50 fF to each emitter. It was 190 ohm with
* 400 fF (28 ohm at 14 GHz: the emitters nearly shorted, each Vbe
* swinging with the whole base swing, and the devices' junction and
* diffusion charge, which moves with the amplitude, turned an injection's
* amplitude kick into phase: the ring's common part of design review F20
* and F27). The ring alone under four staggered ideal current pulses (ring
* bench, tt, band 15, vtune 0.62 V, 2026-12-21), dj per unit of beta:
* 4.6-4.9 ps with 190 ohm and 400 fF (common part 3.7-4.0, spacing
* 2.1-2.2), 1.8 with 200 fF, 1.25-1.29 with 150 fF, 1.35 with 100 fF;
* with no resistor 2.2 with 150 fF, 1.2 with 175 fF and 0.87-0.90 with
* 200 fF (common 0.35-0.40, spacing 0.56). The resistor also took loop
* gain: at slow_hot, code 31, DAC code 0 the start's amplitude grew -0.47
* a ns with 300 ohm and 150 fF, -0.07 with 190 ohm and 200 fF, +0.75 with
* no resistor and 200 fF, which settles at 0.40 Vppd by 6 ns (start bench;
* the cores' current unchanged)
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
* 6 ohm (w=24u): drops about 15-20 mV with the 2.75 mA of the core's
* injection tail and the base currents (an 18 ohm feed dropped 37 mV, and
* 60 mV with 3.2 mA tails: 4% of sink current a 10 mV), so the emitters
* keep their headroom (DR-5). The four taps' 2f currents are 90 degrees apart and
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
Xcb4p bp s4p cap_cmim w=9.43u l=9.43u
Xcb4n bn s4n cap_cmim w=9.43u l=9.43u
* 135 fF a side: bit 4 (every bit 8% above the former bank's, with the
* fixed capacitance below: the range re-centred after the degeneration and
* injection changes, which left the cores' own capacitance smaller)
Xsw4 s4p b4 s4n gnd sg13_lv_nmos w=100u l=0.13u ng=32
* 7 ohm on: Q near 25 for the bit at 14 GHz; each switch scaled with its bit
Xr4p s4p bb4 gnd rhigh w=0.5u l=7u
Xr4n s4n bb4 gnd rhigh w=0.5u l=7u
* 19 kohm bias feeds: well above the node's reactance
Xcb3p bp s3p cap_cmim w=6.65u l=6.65u
Xcb3n bn s3n cap_cmim w=6.65u l=6.65u
Xsw3 s3p b3 s3n gnd sg13_lv_nmos w=50u l=0.13u ng=16
Xr3p s3p bb3 gnd rhigh w=0.5u l=7u
Xr3n s3n bb3 gnd rhigh w=0.5u l=7u
Xcb2p bp s2p cap_cmim w=4.69u l=4.69u
Xcb2n bn s2n cap_cmim w=4.69u l=4.69u
Xsw2 s2p b2 s2n gnd sg13_lv_nmos w=25u l=0.13u ng=8
Xr2p s2p bb2 gnd rhigh w=0.5u l=7u
Xr2n s2n bb2 gnd rhigh w=0.5u l=7u
Xcb1p bp s1p cap_cmim w=3.32u l=3.32u
Xcb1n bn s1n cap_cmim w=3.32u l=3.32u
Xsw1 s1p b1 s1n gnd sg13_lv_nmos w=12.5u l=0.13u ng=4
Xr1p s1p bb1 gnd rhigh w=0.5u l=7u
Xr1n s1n bb1 gnd rhigh w=0.5u l=7u
Xcb0p bp s0p cap_cmim w=2.32u l=2.32u
Xcb0n bn s0n cap_cmim w=2.32u l=2.32u
* 8.4 fF a side: the bank step, near 0.7% of the tank
Xsw0 s0p b0 s0n gnd sg13_lv_nmos w=6.25u l=0.13u ng=2
Xr0p s0p bb0 gnd rhigh w=0.5u l=7u
Xr0n s0n bb0 gnd rhigh w=0.5u l=7u
* fixed capacitance that sets the band's centre
Xcfp bp gnd cap_cmim w=13.83u l=13.83u
Xcfn bn gnd cap_cmim w=13.83u l=13.83u
* 289 fF a side. Tuning: the range must hold 13.72-14.28 GHz with 1% to
* spare at every corner: fmin at fast_cold at most 13.583 GHz and fmax at
* slow_hot at least 14.423 GHz, the two ends that bind (the corners move the
* band by about +-5.5%). Cf and the bank set against those two, from the
* tune bench's points (the core's notes, section Tuning). With the
* degeneration at 200 fF and no resistor and the 2 mA pairs on every core
* (tune, 2026-12-21): Cf 280 fF with the former bank gave 14.559 and
* 13.670 GHz, 289 fF 14.463 and 13.609 (the bank no longer spans both
* ends); the bank at +5% with Cf 284 fF 14.606 and 13.597, at +8% with Cf
* 277 fF 14.692 and 13.586; so +8% and 289 fF, about 9.5 fF more: 14.547
* and 13.499 GHz (tune, the four corners, 2026-12-21, scratch folders), the
* range 1.9% above 14.28 GHz at slow_hot's top and 1.6% below 13.72 GHz at
* fast_cold's bottom
.ends osc_core
