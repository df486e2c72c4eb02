* refbuf: reference input buffer of kabel-octa (HBT CML on vcc)
*
* Ports (in order):
*   inp inn   reference pads, driven through 50 ohm each; 100 ohm differential
*             on-die termination (2 x 50 ohm, centre decoupled). The pads'
*             DC level is the source's (1.25 V in the benches); the block takes
*             only AC: cap_cmim coupling into its first stage.
*   ref_p ref_n  CML output (vcc / vcc-0.3 V), ref_p - ref_n rising with
*             inp - inn; drives the pulse generator and one cml2cmos.
*   vcs       CML tail bias from the bias block (R_E carries 0.3 V).
*   vcc       2.5 V CML rail.
*   gnd       ground (substrates, tails).
* Enable: none. The tails sit on vcs, which the bias block turns on from the
* power-on reset, so the reference path runs from power-on (DR-6).
*
* Coupling time constant 2.5 ns (1 pF, 2.5 kohm): the 1 ns half period tilts
* the coupled square by a third, which the limiting stages remove, and any
* start-up offset on the coupling caps (a reference started at one of its
* levels leaves 0.2 V) decays by e^-8 within 20 ns, before a locked run's
* measured cycles.
* Resting state: with no reference edge (before the first one, or with the
* reference absent) the coupled inputs carry no difference, and a balanced
* pair chain would rest at its metastable middle: ref_p = ref_n, the CMOS
* level converter and prescaler behind it at mid-rail. The whole multiplier
* found no DC operating point that way at slow_cold (doc/failures.md), and
* with the reference lost the chain would amplify its own noise into
* clock edges. So b1p is biased 20 mV under b1n (Roff in the divider): at
* rest ref_p - ref_n sits at its low level (stage 1's gain of about 8.7
* takes the 20 mV to 0.17 V, stage 2 limits). Running, the 20 mV moves the
* rising crossing of the coupled 0.8 Vppd input by a constant 1-2 ps (the
* same for every edge: a delay, no jitter) and its duty by as much.
* Topology: termination -> AC coupling (1 pF, 2.5 kohm bias to vb = 0.88 vcc,
* vbl = vb - 20 mV) -> stage 1 (1 mA, 450 ohm loads) -> stage 2 (2 mA, 150
* ohm loads, output).
* Devices: 6 npn13G2. Currents: 1 + 2 mA tails, 0.1 mA bias divider.
.subckt refbuf inp inn ref_p ref_n vcs vcc gnd
* -- termination: 50 ohm a side to a centre node, decoupled to gnd
XRtp inp ctr gnd rppd w=10u l=1.674u        $ 50 ohm: matches the 50 ohm source
XRtn inn ctr gnd rppd w=10u l=1.674u        $ 50 ohm
XCctr ctr gnd cap_cmim w=25u l=25u          $ ~0.94 pF: centre tap an AC ground for common-mode noise
* -- AC coupling and base bias
XCcp inp b1p cap_cmim w=26u l=26u           $ 1 pF: with 2.5 kohm, tau 2.5 ns; see the header
XCcn inn b1n cap_cmim w=26u l=26u           $ 1 pF
XRd1 vcc vb gnd rppd w=0.5u l=5.631u        $ 3 kohm \ divider: vb = 0.88 vcc (vcc-0.3 V at 2.5 V),
XRoff vb vbl gnd rppd w=2u l=1.288u         $ 200 ohm x 0.1 mA = 20 mV: the resting offset (header)
XRd2 vbl gnd gnd rppd w=0.5u l=42.67u       $ 21.8 kohm / 0.1 mA; stage-1 bases 0.3 V under the rail
XRbp vbl b1p gnd rppd w=0.5u l=4.65u        $ 2.5 kohm: base bias, 100 x the 25 ohm source seen through Cc
XRbn vb b1n gnd rppd w=0.5u l=4.65u         $ 2.5 kohm
* -- stage 1: limiting pair, 1 mA, 0.45 V swing (inverting: b1p -> o1p falls)
XQ1a o1p b1p e1 gnd npn13G2 Nx=1            $ 1 mA per device when steered: near 0.4 THz fT, small Cbc
XQ1b o1n b1n e1 gnd npn13G2 Nx=1
XR1a vcc o1p gnd rppd w=2u l=3.239u         $ 450 ohm x 1 mA = 0.45 V: a steeper edge for stage 2 (its Vbc stays 0.3 V)
XR1b vcc o1n gnd rppd w=2u l=3.239u
XQT1 e1 vcs et1 gnd npn13G2 Nx=2            $ tail 1 mA at 0.5 mA per Nx
XRE1 et1 gnd gnd rppd w=2u l=2.068u         $ R_E = 0.3 V / 1 mA = 300 ohm
* -- stage 2: output pair, 2 mA, 0.3 V swing into 30 fF a side
*    o1p (inverted inp) drives the ref_p side's far device, so ref_p follows inp
XQ2a ref_n o1n e2 gnd npn13G2 Nx=2          $ 2 mA when steered, 1 mA per Nx
XQ2b ref_p o1p e2 gnd npn13G2 Nx=2
XR2a vcc ref_p gnd rppd w=4u l=2.065u       $ 150 ohm x 2 mA = 0.3 V; RC ~ 150 x 45 fF = 7 ps
XR2b vcc ref_n gnd rppd w=4u l=2.065u
XQT2 e2 vcs et2 gnd npn13G2 Nx=4            $ tail 2 mA
XRE2 et2 gnd gnd rppd w=4u l=2.065u         $ R_E = 150 ohm
.ends refbuf
