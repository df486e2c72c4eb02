* pulsegen: injection pulse generator of kabel-octa (HBT CML on vcc)
*
* Ports (in order):
*   ref_p ref_n   CML reference from refbuf (vcc / vcc-0.3 V).
*   en            1.2 V CMOS: low stops the pulses (an nMOS opens the pulse
*                 gate's tail); mid keeps running, so a replica whose en is
*                 low still clocks the sampler.
*   trim3..trim0  1.2 V CMOS, binary delay trim of mid only (code 1000 is the
*                 injection instance's tie-off): each bit puts an nMOS gate
*                 capacitance on the RC at the input of mid's delay stage G;
*                 a higher code gives a later mid edge. The pulse does not move.
*   pls_p pls_n   injection pulse, to the npn injection pair's bases in
*                 osc_array (vdd_osc domain). At each rising edge of ref a
*                 pulse about 35 ps wide at tt: pls_p rises, pls_n falls.
*                 Between pulses (rest) the driver holds pls_p low, pls_n high.
*   mid_p mid_n   500 MHz square wave whose rising crossing marks the pulse
*                 centre, to the replica's dummy injection pair (DR-3).
*   vbi           DC bias of the outputs, near 1.05 V (bias block).
*   vcs           CML tail bias from the bias block (R_E carries 0.3 V).
*   vcc           2.5 V CML rail.
*   gnd           ground.
* Rail crossing (DR-4): pls and mid leave through the same network: each side
* a 1 pF cap_cmim from its driver's collector (DC near vcc-0.36 V, swing
* 0.72 V) to the port, and a 5 kohm rppd from the port to vbi (time constant
* 5 ns with the load). The ports' DC level is vbi. After the coupling the
* mean is vbi, so between pulses pls_p sits about 15 mV under vbi and pls_n
* about 15 mV over it (1.75% duty); during a pulse pls_p rises and pls_n
* falls by about 0.55 V each at tt (0.5 V at fast_cold). mid swings about
* +-0.3 V a side around vbi.
*
* Topology:
*   a   = ref one Vbe down (followers, 0.25 mA), for S1 and the lower pair.
*   S1 -> S2: two-stage CML delay line from a, outputs 0.3 V under the rail
*   (shift resistors c1, c2), about 18 + 17 ps.
*   Pulse gate: series-gated AND, a on the lower pair, NOT s2 on the upper,
*   2 mA into 358 ohm: pls = a AND NOT s2. Under NOT a, a rest pair on s2
*   with both collectors on the rest side balances s2's base charge.
*   Mid: G, a copy of the line's first half (the mean delay of S1 and S2),
*   from its own followers g through a 0.7 kohm RC that carries the trim,
*   then a 2 mA, 358 ohm pair like the pulse gate's output. Mid's edge goes
*   through the same kind of path as the pulse edges: follower, CML stage
*   loaded by a 2 mA pair, 2 mA output pair, coupling.
* Devices: 23 npn13G2, 5 sg13_lv_nmos (en switch, 4 trim). Currents at tt:
* pulse gate 2 mA, mid driver 2 mA, followers 2 x 0.25 + 2 x 0.3 mA, S1 0.09,
* S2 0.18, G 0.26 mA; about 5.4 mA, 13.5 mW.
.subckt pulsegen ref_p ref_n en trim3 trim2 trim1 trim0 pls_p pls_n mid_p mid_n vbi vcs vcc gnd
* -- input followers: ref one Vbe down, for the lower pair and S1
XQf1 vcc ref_p a_p gnd npn13G2 Nx=1          $ follower, 0.25 mA
XQf2 vcc ref_n a_n gnd npn13G2 Nx=1
XRf1 a_p gnd gnd rppd w=0.5u l=11.54u        $ 6 kohm: 1.5 V / 6 kohm = 0.25 mA, falling edge into ~20 fF
XRf2 a_n gnd gnd rppd w=0.5u l=11.54u
* -- S1: first half of the delay line, 0.09 mA, 3.36 kohm: ~18 ps
XQ1a s1n a_p e1 gnd npn13G2 Nx=1
XQ1b s1p a_n e1 gnd npn13G2 Nx=1
XR1a c1 s1p gnd rppd w=0.5u l=6.340u         $ 3.36 kohm x 0.09 mA = 0.3 V swing; with S2's input, ~18 ps
XR1b c1 s1n gnd rppd w=0.5u l=6.340u
XR1c vcc c1 gnd rppd w=0.5u l=6.340u         $ 3.36 kohm shift: outputs 0.3 V under vcc (S2's and the gates' pairs then see Vbc <= 0.42 V)
XQT1 e1 vcs t1 gnd npn13G2 Nx=1              $ tail 0.09 mA
XRE1 t1 gnd gnd rppd w=0.5u l=7.324u         $ 3.85 kohm (0.34 V at 0.09 mA per Nx)
* -- S2: second half, 0.18 mA, 1.68 kohm (drives the pulse gate's two upper pairs)
XQ2a s2n s1p e2 gnd npn13G2 Nx=1
XQ2b s2p s1n e2 gnd npn13G2 Nx=1
XR2a c2 s2p gnd rppd w=0.5u l=3.032u         $ 1.68 kohm x 0.18 mA = 0.3 V; with two upper pairs, ~17 ps
XR2b c2 s2n gnd rppd w=0.5u l=3.032u
XR2c vcc c2 gnd rppd w=0.5u l=3.032u         $ 1.68 kohm shift
XQT2 e2 vcs t2 gnd npn13G2 Nx=1              $ tail 0.18 mA
XRE2 t2 gnd gnd rppd w=0.5u l=3.326u         $ 1.82 kohm
* -- G: the mid tap, a copy of the line's first half on its own followers, trimmed at its input
XQg1 vcc ref_p g_p gnd npn13G2 Nx=1          $ G's own followers: the trim's load never reaches a
XQg2 vcc ref_n g_n gnd npn13G2 Nx=1          $ (sharing a's followers moved the pulse 0.17 ps over the codes)
XRg1 g_p gnd gnd rppd w=0.5u l=9.569u        $ 5 kohm: 0.3 mA, so the RC through Rs, not the pull-down, sets the edges
XRg2 g_n gnd gnd rppd w=0.5u l=9.569u
XRsp g_p ga_p gnd rppd w=0.5u l=1.10u        $ 0.7 kohm: with the trim's capacitance an RC that delays only G
XRsn g_n ga_n gnd rppd w=0.5u l=1.10u
XQGa yn ga_p eg gnd npn13G2 Nx=1
XQGb yp ga_n eg gnd npn13G2 Nx=1
XRGa cg yp gnd rppd w=0.5u l=2.008u          $ 1.16 kohm: G's delay with the trim at 1000 = mean of S1 and S2
XRGb cg yn gnd rppd w=0.5u l=2.008u
XRGc vcc cg gnd rppd w=0.5u l=2.008u         $ 1.16 kohm shift
XQTG eg vcs tg gnd npn13G2 Nx=1              $ tail 0.26 mA
XRTG tg gnd gnd rppd w=0.5u l=2.134u         $ 1.22 kohm
XCtp ga_p xtp cap_cmim w=10u l=10u           $ 150 fF: DC block, >10x the switched capacitance; xtp near 0 V
XRxtp xtp gnd gnd rppd w=0.5u l=39.1u        $ 20 kohm: holds xtp at 0 V
XCtn ga_n xtn cap_cmim w=10u l=10u           $ 150 fF, the same on the other side
XRxtn xtn gnd gnd rppd w=0.5u l=39.1u
XMt0 xtn trim0 xtn gnd sg13_lv_nmos w=0.315u l=0.3u ng=1 $ trim LSB: the inverted channel (gate high) adds ~0.85 fF
XMt1 xtn trim1 xtn gnd sg13_lv_nmos w=0.64u l=0.3u ng=1  $ bits 0-2 on one side, bit 3 on the other: both sides
XMt2 xtn trim2 xtn gnd sg13_lv_nmos w=1.29u l=0.3u ng=1  $ carry similar load at every code, so the steps stay even
XMt3 xtp trim3 xtp gnd sg13_lv_nmos w=4.3u l=0.3u ng=1  $ MSB: ga_p's load counts less than ga_n's, hence 14x
* -- pulse gate: pls = a AND NOT s2, 2 mA into 358 ohm (0.72 V a side)
XQPla pu a_p pl gnd npn13G2 Nx=1             $ lower pair on a (one Vbe down)
XQPlb pr a_n pl gnd npn13G2 Nx=1             $ a low: current through the rest pair into pdp
XQPua pdn s2n pu gnd npn13G2 Nx=1            $ upper pair on s2: a high, s2 low -> pdn low (pulse)
XQPub pdp s2p pu gnd npn13G2 Nx=1
XQPra pdp s2n pr gnd npn13G2 Nx=1            $ rest pair, both collectors on pdp: when a switches, the
XQPrb pdp s2p pr gnd npn13G2 Nx=1            $ 2 mA moves between devices on the same s2 base, so the
*                                              1.7 kohm s2 nodes give no base charge (without it the
*                                              pulse reached 77% of its height)
XRPa vcc pdp gnd rppd w=2u l=2.52u           $ 358 ohm x 2 mA = 0.72 V: >= 0.5 V a side after the coupling at fast_cold
XRPb vcc pdn gnd rppd w=2u l=2.52u
XQPT pl vcs pt gnd npn13G2 Nx=4              $ tail 2 mA
XRPT pt pen gnd rppd w=4u l=1.909u           $ 140 ohm + the en switch's ~10 ohm = 150 ohm
XMen pen en gnd gnd sg13_lv_nmos w=20u l=0.13u ng=1   $ en: opens the pulse gate's tail when low
* -- mid driver: the pulse gate's output stage without the lower pair
XQMa mdn yp em gnd npn13G2 Nx=1
XQMb mdp yn em gnd npn13G2 Nx=1
XRMa vcc mdp gnd rppd w=2u l=2.52u           $ 358 ohm x 2 mA
XRMb vcc mdn gnd rppd w=2u l=2.52u
XQMT em vcs mt gnd npn13G2 Nx=4              $ tail 2 mA
XRMT mt gnd gnd rppd w=4u l=2.065u           $ 150 ohm
* -- output coupling onto vbi (DR-4)
XCpp pdp pls_p cap_cmim w=26u l=26u          $ 1 pF: 97% of the swing reaches a ~30 fF base
XCpn pdn pls_n cap_cmim w=26u l=26u
XCmp mdp mid_p cap_cmim w=26u l=26u
XCmn mdn mid_n cap_cmim w=26u l=26u
XRbpp vbi pls_p gnd rppd w=0.5u l=9.569u     $ 5 kohm: 5 ns with 1 pF; see the header
XRbpn vbi pls_n gnd rppd w=0.5u l=9.569u
XRbmp vbi mid_p gnd rppd w=0.5u l=9.569u
XRbmn vbi mid_n gnd rppd w=0.5u l=9.569u
.ends pulsegen
