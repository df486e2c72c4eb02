* pulsegen: injection pulse generator of kabel-octa (HBT CML on vcc)
*
* Ports (in order):
*   ref_p ref_n   CML reference from refbuf (vcc / vcc-0.3 V). They drive four
*                 follower bases and the pulse gate's upper pair.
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
*   mid_p mid_n   500 MHz square wave whose rising crossing marks the pulse
*                 centre, to the replica's dummy injection pair (DR-3).
*   vbi           DC bias of the outputs, vbb through 50 ohm in the bias block
*                 (near 1.09 V at tt).
*   vcs           CML tail bias from the bias block (R_E carries 0.3 V).
*   vcc           2.5 V CML rail.
*   gnd           ground.
* Rail crossing (DR-4): pls and mid leave through the same network: each side
* a 1 pF cap_cmim from its driver's collector (DC near vcc-0.15 V, swing
* about 0.3 V) to the port, and a 5 kohm rppd from the port to vbi (time
* constant 5 ns). The ports' DC level is vbi. The coupling holds the mean at
* vbi, so between pulses both sides rest within about 20 mV of vbi and the
* injection pair rests balanced; during a pulse pls_p rises and pls_n falls
* by 0.25-0.30 V each, which steers the pair's whole tail. mid steps by the
* same 0.25-0.30 V a side (about +-0.14 V around vbi).
*
* Topology:
*   Pulse gate: series-gated AND, 0.82 mA. Upper pair U on ref itself (with a
*   0.3 V output swing its base-collector bias stays under 0.32 V), lower
*   pair L on s2, the delayed reference: pls = ref AND NOT s2. L's other
*   collector goes straight to the rest side pdp.
*   End of the pulse: followers a (ref one Vbe down), a fixed copy of mid's
*   trim RC at code 1000 with 2.32 x its resistance (Rp), S1, S2 (0.2 mA,
*   830 ohm, 0.17 V swing each). The start of the pulse has no RC, so half
*   of Rp's delay lands in the pulse centre: the centre carries the same RC
*   delay as mid, and both move alike over the corners (DR-3).
*   Mid: followers g, the trim RC (Rm, 950 ohm, and the trim network), G
*   (S2 with a 1.01 kohm load), then a driver pair M like the pulse gate.
*   Mid's edge sees a follower, the trim RC, one 0.2 mA stage and a 0.82 mA
*   pair; the pulse centre half of each of: a follower, Rp's RC, S1 + S2,
*   the two pairs' delays.
* Devices: 21 npn13G2, 9 sg13_lv_nmos (en switch, 4 trim, 4 in the trim
* copy) = 30 transistors; 2 fF cap_cmim from each ref side to the far output
* cancel the upper pair's feedthrough. Currents at tt: pulse gate 0.82 mA, mid driver
* 0.82 mA, followers 2 x 0.12 + 2 x 0.24 mA, S1, S2, G 0.2 mA each; about
* 3.0 mA, 7.5 mW.
.subckt pulsegen ref_p ref_n en trim3 trim2 trim1 trim0 pls_p pls_n mid_p mid_n vbi vcs vcc gnd
* -- followers a: ref one Vbe down, for the pulse-end line
XQfa1 vcc ref_p a_p gnd npn13G2 Nx=1          $ follower, 0.12 mA
XQfa2 vcc ref_n a_n gnd npn13G2 Nx=1
XRfa1 a_p gnd gnd rppd w=0.5u l=25.3u         $ 13 kohm: 0.12 mA, half of g's for twice the RC resistance
XRfa2 a_n gnd gnd rppd w=0.5u l=25.3u
* -- the trim RC at code 1000, fixed (DR-3): Rp = 2.32 x Rm into a copy of
* -- mid's trim network and S1 (the same input as G)
XRpp a_p ap_p gnd rppd w=0.5u l=4.063u        $ 2.2 kohm = 2.32 Rm: the centre gets half of it; the extra 0.32 Rm
XRpn a_n ap_n gnd rppd w=0.5u l=4.063u        $ because a 2x RC delays a 20 ps ramp less than twice a 1x RC
XCcp ap_p xcp cap_cmim w=10u l=10u            $ 150 fF: as mid's trim network
XRxcp xcp gnd gnd rppd w=0.5u l=39.1u         $ 20 kohm
XCcn ap_n xcn cap_cmim w=10u l=10u
XRxcn xcn gnd gnd rppd w=0.5u l=39.1u
XMc0 xcn gnd xcn gnd sg13_lv_nmos w=0.15u l=0.35u ng=1   $ copies of trim bits 0-2, off (code 1000)
XMc1 xcn gnd xcn gnd sg13_lv_nmos w=0.15u l=0.64u ng=1
XMc2 xcn gnd xcn gnd sg13_lv_nmos w=0.15u l=1.22u ng=1
XMc3 xcp en xcp gnd sg13_lv_nmos w=0.9u l=0.67u ng=1     $ copy of bit 3, on while en is high (code 1000)
* -- S1: 0.2 mA, 830 ohm, 0.17 V swing, outputs 0.55 V under vcc
XQ1a s1n ap_p e1 gnd npn13G2 Nx=1
XQ1b s1p ap_n e1 gnd npn13G2 Nx=1
XR1a c1 s1p gnd rppd w=0.5u l=1.358u          $ 830 ohm: about 7.5 ps; with S2 restores the RC's slow edge
XR1b c1 s1n gnd rppd w=0.5u l=1.358u
XR1c vcc c1 gnd rppd w=0.5u l=5.138u          $ 2.75 kohm shift: S2's tail keeps 0.6 V Vce
XQT1 e1 vcs t1 gnd npn13G2 Nx=1               $ tail 0.2 mA (S1 sits one Vbe under ref: Vbc up to 0.45 V)
XRE1 t1 gnd gnd rppd w=0.5u l=2.913u          $ 1.62 kohm (0.32 V at 0.2 mA in Nx=1)
* -- S2: like S1, outputs 0.65 V under vcc for the lower pair
XQ2a s2n s1p e2 gnd npn13G2 Nx=1
XQ2b s2p s1n e2 gnd npn13G2 Nx=1
XR2a c2 s2p gnd rppd w=0.5u l=1.358u          $ 830 ohm
XR2b c2 s2n gnd rppd w=0.5u l=1.358u
XR2c vcc c2 gnd rppd w=0.5u l=6.123u          $ 3.25 kohm shift: splits the headroom between L (Vbc <= 0.42 V)
XQT2 e2 vcs t2 gnd npn13G2 Nx=1               $ and the gate's tail (Vbc <= 0.35 V)
XRE2 t2 gnd gnd rppd w=0.5u l=2.913u          $ 1.62 kohm
* -- mid: followers g, the trim RC, G (a copy of S2)
XQfg1 vcc ref_p g_p gnd npn13G2 Nx=1          $ G's own followers: the trim's load never reaches a
XQfg2 vcc ref_n g_n gnd npn13G2 Nx=1
XRfg1 g_p gnd gnd rppd w=0.5u l=12.52u        $ 6.5 kohm: 0.24 mA for the 950 ohm RC
XRfg2 g_n gnd gnd rppd w=0.5u l=12.52u
XRsp g_p ga_p gnd rppd w=0.5u l=1.594u        $ Rm 950 ohm: with the trim's capacitance an RC that delays only G
XRsn g_n ga_n gnd rppd w=0.5u l=1.594u
XCtp ga_p xtp cap_cmim w=10u l=10u            $ 150 fF: DC block, >10x the switched capacitance; xtp near 0 V
XRxtp xtp gnd gnd rppd w=0.5u l=39.1u         $ 20 kohm: holds xtp at 0 V (3 ns)
XCtn ga_n xtn cap_cmim w=10u l=10u            $ 150 fF, the same on the other side
XRxtn xtn gnd gnd rppd w=0.5u l=39.1u
XMt0 xtn trim0 xtn gnd sg13_lv_nmos w=0.15u l=0.35u ng=1 $ trim LSB: the inverted channel adds 0.6 fF
XMt1 xtn trim1 xtn gnd sg13_lv_nmos w=0.15u l=0.64u ng=1 $ minimum width, binary in length: the off
XMt2 xtn trim2 xtn gnd sg13_lv_nmos w=0.15u l=1.22u ng=1 $ devices add little fixed capacitance
XMt3 xtp trim3 xtp gnd sg13_lv_nmos w=0.9u l=0.67u ng=1  $ MSB on ga_p, whose load counts less than ga_n's: 7 fF
XQGa yn ga_p eg gnd npn13G2 Nx=1
XQGb yp ga_n eg gnd npn13G2 Nx=1
XRGa cg yp gnd rppd w=0.5u l=1.712u           $ 1.01 kohm: G is S2 with 22% more load, which sets mid on the
XRGb cg yn gnd rppd w=0.5u l=1.712u           $ pulse centre (S2-like, so it scales like the line over corners)
XRGc vcc cg gnd rppd w=0.5u l=6.123u          $ 3.25 kohm shift, as S2
XQTG eg vcs tg gnd npn13G2 Nx=1               $ tail 0.2 mA
XRTG tg gnd gnd rppd w=0.5u l=2.913u          $ 1.62 kohm
* -- pulse gate: pls = ref AND NOT s2, 0.82 mA
XQU1 pdn ref_p pu gnd npn13G2 Nx=1            $ upper pair on ref: ref high and s2 still low -> pdn low (pulse)
XQU2 pdp ref_n pu gnd npn13G2 Nx=1
XQL1 pu s2n pl gnd npn13G2 Nx=1               $ lower pair on s2: s2 high -> current straight to pdp (rest)
XQL2 pdp s2p pl gnd npn13G2 Nx=1
XCnp ref_p pdp cap_cmim w=1.14u l=1.14u       $ 2 fF (smallest MIM): cancels U1's Cbc from ref_p into pdn, so
XCnn ref_n pdn cap_cmim w=1.14u l=1.14u       $ the reference's edges leave no differential spike (en low: 17 -> 5 mV)
XRPa vcc pdp gnd rppd w=2u l=2.593u           $ 370 ohm: 0.3 V, 0.25-0.30 V a side after the coupling
XRPb vcc pdn gnd rppd w=2u l=2.750u           $ 390 ohm: the load pair's off side (pls_n) swings its Cje twice, so
*                                               pls_n needs 5% more drive for the same height as pls_p
XQPT pl vcs pt gnd npn13G2 Nx=2               $ tail 0.82 mA
XRPT pt pen gnd rppd w=2u l=2.38u             $ 343 ohm + the en switch's ~15 ohm = 358 ohm
XMen pen en gnd gnd sg13_lv_nmos w=20u l=0.13u ng=1   $ en: opens the pulse gate's tail when low
* -- mid driver: a pair like the pulse gate's
XQMa mdn yp em gnd npn13G2 Nx=1
XQMb mdp yn em gnd npn13G2 Nx=1
XRMa vcc mdp gnd rppd w=2u l=2.498u           $ 358 ohm: the same height as the pulse
XRMb vcc mdn gnd rppd w=2u l=2.498u
XQMT em vcs mt gnd npn13G2 Nx=2               $ tail 0.82 mA
XRMT mt gnd gnd rppd w=2u l=2.5u              $ 358 ohm
* -- output followers: the ports must look low at 14 GHz. The injection
* -- pair's collectors sit on core 0's bases, and its Cbc feeds the ring's
* -- swing back to its own base: behind 370 ohm that base moved enough to
* -- pull the ring 97 MHz (doc/failures.md); a follower gives 1/gm + R/beta(f),
* -- about 60 ohm at 14 GHz. mid gets the same followers so that its edge
* -- keeps the pulse's delay (DR-3).
XQEpp vcc pdp ep_p gnd npn13G2 Nx=1           $ 0.6 mA: 1/gm 43 ohm
XQEpn vcc pdn ep_n gnd npn13G2 Nx=1
XREpp ep_p gnd gnd rppd w=1u l=9.58u          $ 2.5 kohm from ~1.5 V: 0.6 mA
XREpn ep_n gnd gnd rppd w=1u l=9.58u
XQEmp vcc mdp em_p gnd npn13G2 Nx=1
XQEmn vcc mdn em_n gnd npn13G2 Nx=1
XREmp em_p gnd gnd rppd w=1u l=9.58u
XREmn em_n gnd gnd rppd w=1u l=9.58u
* -- output coupling onto vbi (DR-4)
XCpp ep_p pls_p cap_cmim w=26u l=26u          $ 1 pF: 98% of the swing reaches the ~15 fF base
XCpn ep_n pls_n cap_cmim w=26u l=26u
XCmp em_p mid_p cap_cmim w=26u l=26u
XCmn em_n mid_n cap_cmim w=26u l=26u
XRbpp vbi pls_p gnd rppd w=0.5u l=9.569u      $ 5 kohm: 5 ns with 1 pF; see the header
XRbpn vbi pls_n gnd rppd w=0.5u l=9.569u
XRbmp vbi mid_p gnd rppd w=0.5u l=9.569u
XRbmn vbi mid_n gnd rppd w=0.5u l=9.569u
.ends pulsegen
