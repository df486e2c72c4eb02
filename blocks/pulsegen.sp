* pulsegen: the one injection pulse generator of kabel-octa (HBT CML on vcc,
* skip retiming in CMOS on vdd). Architecture, section Blocks, row pulsegen;
* design review F2, F3, F7, F8, F17, F18.
*
* Ports (in order):
*   ref_p ref_n  in   CML reference from refbuf (vcc / vcc-0.3 V), vcc domain,
*                     DC-coupled: the bases of the line's first stage.
*   refc         in   1.2 V CMOS copy of the reference (the top's ref500,
*                     rising 175-292 ps after ref rises), vdd domain. Clocks
*                     the inj_skip retiming on its falling edge, about 1.2 ns
*                     after the pulse, so the gate changes between pulses.
*   inj_en       in   1.2 V CMOS, vdd domain: low holds the pulse gate's
*                     current in the rest side (no pulse); mid keeps running.
*   inj_skip     in   1.2 V CMOS level from the 125 MHz logic, vdd domain.
*                     Two flops on refc's falling edge: the gate is held off
*                     for exactly one reference period after the first
*                     falling edge of refc that sees inj_skip high, so
*                     exactly one pulse is dropped (the first reference rising
*                     edge after that falling edge of refc), however long the
*                     level stays high (F18).
*   trim6..trim0 in   1.2 V CMOS, binary, vdd domain; they drive npn
*                     current switches of the mid interpolator's 7-bit DAC
*                     (bases at CMOS levels). A higher code gives a later mid
*                     edge; the pulse does not move (F17).
*   pls_p pls_n  out  the pulse, vcc -> vdd_osc crossing: each side is an npn
*                     follower on vcc coupled through 1 pF to the port, and
*                     the port is held at its rest level through 3 kohm (F3:
*                     the pair rests fully steered): pls_n rests at vbi, pls_p
*                     at vlo, about 0.45 V under vbi at tt (blk_pulsegen,
*                     2026-12-21: 0.542 V against 0.988 V; 0.4 V was the
*                     aim), and during a pulse (35 ps, 1.7%
*                     duty, 3 ns coupling) each side moves by the gate's
*                     0.4 V less the coupling's loss (about 0.36 V), so the
*                     sides swap. The rest levels shift by the pulse's mean,
*                     under 7 mV.
*   mid_p mid_n  out  500 MHz square wave whose rising crossing (mid_p up)
*                     marks the pulse centre at trim code 64; the same output
*                     stage as pls, held at vmd, halfway between vbi and vlo,
*                     so that each side swings between about vbi and vlo like pls
*                     (the replica stage sees pls's levels).
*   vbi          in   DC level from the bias block (about Vbe + 0.15 V), vdd
*                     domain level: the rest levels hang on it (pls_n's 3 kohm
*                     and the reference string to vmd and vlo).
*   vcs          in   CML tail bias (0.3 V on each tail's R_E), vcc domain.
*   vdd          1.2 V rail: the retiming flops and gates, the trim
*                inverters, the nMOS bias mirror (25 uA).
*   vcc          2.5 V rail: every npn.
*   gnd
* No lv MOS has a terminal on vcc; every MOS sees at most vdd across any pair
* of terminals (the nMOS switches' drains sit at 0.4-1.0 V).
*
* Topology:
*   Line: s0..s7, eight CML buffers (0.25 mA, 800 ohm, 0.2 V swing), about
*   6-9 ps each over the corners (the corner spread of an HBT CML stage is
*   about 1.8x, slow_hot against fast_cold).
*   Interpolators (pg_x): two pairs into one load, each pair's current set
*   by nMOS units of the vgn mirror through npn switches. xA = (s0, s3) and
*   xB = (s4, s7) at a fixed split of 48/80 units; xM = (s2, s5) at the trim
*   code (code c: c units on s5's pair, 128 - c on s2's). Each tap drives
*   the next stage and one interpolator pair but s1 and s6 (the next stage
*   only): the loads are symmetric about s3.5, the centre of both. All three
*   interpolate over three stages, so xM's edge carries the same kind of
*   interpolation delay as xA's and xB's (the pulse centre against mid holds
*   over the corners); the 48/80 split of xA and xB sets the pulse centre on
*   mid near code 64 (set at tt; the mid gate's static half and the pulse
*   gate differ by a few ps). 30 fF on each interpolator output slows its edge so that
*   the two partial edges overlap: that makes the trim nearly linear.
*   Pulse gate (pg_and): pulse = xA AND NOT xB as two series-gated halves
*   into one load pair, one with xA on top and not-xB below, the other the
*   other way round, so each edge of the pulse is the mean of an upper-input
*   and a lower-input delay. Mid gate: the same cell with xM against static
*   levels, so mid passes the same delays. The tails are nMOS sinks steered
*   by nMOS switches either into the gate (gen high) or, through the npn
*   cascode Qh, into the rest side (gen low): with inj_en low or during a
*   skipped period the rest side carries the whole current, as at rest.
*   Outputs (pg_out): see pls_p pls_n above. The first form set the rest
*   levels DC-coupled, with a level loop on the output sinks (pls_n's mean
*   against vbi); that loop took the whole multiplier's operating point out
*   of the solver's reach (design review F1; doc/failures.md, 41), so the
*   outputs are now coupled and their rest levels are set by resistors.
*   Retiming: two static transmission-gate flops on refc's falling edge,
*   q1 = inj_skip, q2 = q1 one period later; gen = inj_en AND NOT (q1 AND NOT q2).
* Known shortfalls (blk_pulsegen, 2026-12-21, with the coupled outputs): the
* pulse is 37.3 ps at tt, 53.9 ps at slow_hot and 41.3 ps at slow_cold (the
* line's gate delays spread over the corners, F7); the mid edge sits 1.1-3.2
* ps before the pulse centre at code 64 (the xA/xB split was set with the
* first output stage); 16.7-20.6 mW against the 12 mW row; no operating
* point at fast_cold; beta from core 0 short of 0.2 (doc/failures.md, 36).
.subckt pg_buf ip in op on vcs vcc gnd
XQa on ip e gnd npn13G2 Nx=1
XQb op in e gnd npn13G2 Nx=1
XRa vcc op gnd rppd w=2u l=5.8u               $ 800 ohm: 0.2 V at 0.25 mA (8 Vt, full switching), a short stage delay
XRb vcc on gnd rppd w=2u l=5.8u
XQt e vcs t gnd npn13G2 Nx=1
XRt t gnd gnd rppd w=1u l=4.4u                $ 1.2 kohm: 0.25 mA from 0.3 V (every rppd here is at least 4 um long:
.ends pg_buf
* shorter ones stopped the operating point, doc/notes/inject.md)

.subckt pg_fol b e vcc gnd
XQ vcc b e gnd npn13G2 Nx=1                   $ follower to the gates' lower level (one Vbe down)
XRs e gnd gnd rppd w=0.5u l=56u               $ 30 kohm: about 0.05 mA
.ends pg_fol

.subckt pg_x ap an bp bn op on na nb vcc gnd
XQ1 on ap na gnd npn13G2 Nx=1                 $ pair a
XQ2 op an na gnd npn13G2 Nx=1
XQ3 on bp nb gnd npn13G2 Nx=1                 $ pair b, same load
XQ4 op bn nb gnd npn13G2 Nx=1
XRa vcc op gnd rppd w=0.5u l=4.2u             $ 2.25 kohm: 0.3 V at the 0.133 mA of 128 units
XRb vcc on gnd rppd w=0.5u l=4.2u
XCxa op gnd cap_cmim w=4.5u l=4.5u            $ 30 fF: the partial edges overlap (trim linearity)
XCxb on gnd cap_cmim w=4.5u l=4.5u
XRka na gnd gnd rhigh w=0.5u l=118u           $ keep-alive, a pair with no units stays defined
XRkb nb gnd gnd rhigh w=0.5u l=118u
.ends pg_x

.subckt pg_and uap uan lap lan ubp ubn lbp lbn q r g gb hd vgn vcc gnd
XQ1u q uap h1 gnd npn13G2 Nx=1                $ half 1: upper on u_a, lower on l_a
XQ2u r uan h1 gnd npn13G2 Nx=1
XQ1l h1 lap s1 gnd npn13G2 Nx=1
XQ2l r lan s1 gnd npn13G2 Nx=1
XM1 w1 vgn gnd gnd sg13_lv_nmos w=460.8u l=2u ng=384   $ 384 units: 0.4 mA a half (0.2 mA left the pulse at +0.22 V, pgout)
XS1 s1 g w1 gnd sg13_lv_nmos w=8u l=0.13u ng=2         $ into the gate while g is high
XH1 hd gb w1 gnd sg13_lv_nmos w=8u l=0.13u ng=2        $ into the hold cascode while g is low
XQ3u q ubp h2 gnd npn13G2 Nx=1                $ half 2: upper on u_b, lower on l_b
XQ4u r ubn h2 gnd npn13G2 Nx=1
XQ3l h2 lbp s2 gnd npn13G2 Nx=1
XQ4l r lbn s2 gnd npn13G2 Nx=1
XM2 w2 vgn gnd gnd sg13_lv_nmos w=460.8u l=2u ng=384
XS2 s2 g w2 gnd sg13_lv_nmos w=8u l=0.13u ng=2
XH2 hd gb w2 gnd sg13_lv_nmos w=8u l=0.13u ng=2
XRk1 h1 gnd gnd rhigh w=0.5u l=118u           $ 5 uA keep-alive: an upper pair whose lower device is off
XRk2 h2 gnd gnd rhigh w=0.5u l=118u           $ stays defined (20 uA leaked 36 mV pulses with inj_en low)
XRs1 s1 gnd gnd rhigh w=0.5u l=118u           $ keep-alive while the switch is open
XRs2 s2 gnd gnd rhigh w=0.5u l=118u
XCn1 uap r cap_cmim w=1.14u l=1.14u          $ 2 fF (smallest MIM) from each upper base to the far collector:
XCn2 uan q cap_cmim w=1.14u l=1.14u          $ cancels the upper devices' Cbc, so the reference's edges leave
XCn3 ubp r cap_cmim w=1.14u l=1.14u          $ no differential spike with the gate off (65 mV without them)
XCn4 ubn q cap_cmim w=1.14u l=1.14u
XRq vcc q gnd rppd w=4u l=7.2u                $ 0.5 kohm: 0.4 V at 0.8 mA, half the 1 kohm's time constant
XRr vcc r gnd rppd w=4u l=7.2u
.ends pg_and

.subckt pg_out q port ref vcc gnd
XQf vcc q fe gnd npn13G2 Nx=2                 $ output follower
XRs fe gnd gnd rppd w=1u l=14u                $ 3.8 kohm: about 0.4 mA
XCl fe port cap_cmim w=26u l=26u              $ 1 pF against the pair's ~0.1 pF: about 0.9 of the swing passes
XRd port ref gnd rppd w=0.5u l=5.8u           $ 3 kohm to the rest level: with 1 pF, 3 ns (the pulse is 35 ps, 1.7% duty)
.ends pg_out

.subckt pg_inv a y vdd gnd
XMp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMn y a gnd gnd sg13_lv_nmos w=0.3u l=0.13u
.ends pg_inv

.subckt pg_inv4 a y vdd gnd
XMp y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMn y a gnd gnd sg13_lv_nmos w=1.2u l=0.13u
.ends pg_inv4

.subckt pg_nand a b y vdd gnd
XMp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMn1 y a x gnd sg13_lv_nmos w=0.6u l=0.13u
XMn2 x b gnd gnd sg13_lv_nmos w=0.6u l=0.13u
.ends pg_nand

.subckt pg_tg a y c cb vdd gnd
XMn a c y gnd sg13_lv_nmos w=0.3u l=0.13u
XMp a cb y vdd sg13_lv_pmos w=0.6u l=0.13u
.ends pg_tg

.subckt pg_dff d q c cb vdd gnd
* falling-edge flop: master transparent while c is high, slave while c is low
XT1 d m c cb vdd gnd pg_tg
XI1 m mb vdd gnd pg_inv
XI2 mb mf vdd gnd pg_inv
XT2 mf m cb c vdd gnd pg_tg
XT3 mb s cb c vdd gnd pg_tg
XI3 s q vdd gnd pg_inv
XI4 q sf vdd gnd pg_inv
XT4 sf s c cb vdd gnd pg_tg
.ends pg_dff

.subckt pulsegen ref_p ref_n refc inj_en inj_skip trim6 trim5 trim4 trim3 trim2 trim1 trim0 pls_p pls_n mid_p mid_n vbi vcs vdd vcc gnd
* ---- nMOS bias vgn: 25 uA, 0.3 V over 12 kohm (a CML tail's ratio), mirrored
XQbias pb vcs eb gnd npn13G2 Nx=1
XRbias eb gnd gnd rppd w=0.5u l=22u           $ 12 kohm: 25 uA
XMp1 pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4   $ wide: pb stays near vdd - Vt, the npn out of saturation at slow_hot
XMp2 vgn pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
XMn1 vgn vgn gnd gnd sg13_lv_nmos w=28.8u l=2u ng=24   $ 24 units of 1.04 uA; l=2u for the DAC's output resistance
XCvgn vgn gnd cap_cmim w=26u l=26u            $ 1 pF: the sinks' drain steps (gate steering) do not kick the DAC
XRvdh vdd vdh gnd rppd w=5u l=3.7u            $ 200 ohm: the switch bases sit at vdd through a resistor, not an ideal rail
XCvdh vdh gnd cap_cmim w=26u l=26u            $ 1 pF: the hold cascode's base current step does not move vdh
* ---- the line
Xs0 ref_p ref_n s0p s0n vcs vcc gnd pg_buf
Xs1 s0p s0n s1p s1n vcs vcc gnd pg_buf
Xs2 s1p s1n s2p s2n vcs vcc gnd pg_buf
Xs3 s2p s2n s3p s3n vcs vcc gnd pg_buf
Xs4 s3p s3n s4p s4n vcs vcc gnd pg_buf
Xs5 s4p s4n s5p s5n vcs vcc gnd pg_buf
Xs6 s5p s5n s6p s6n vcs vcc gnd pg_buf
Xs7 s6p s6n s7p s7n vcs vcc gnd pg_buf
* s7's second load (as s3's and s4's): a pair at a stage's current
XQd1 vcc s7p dd gnd npn13G2 Nx=1
XQd2 vcc s7n dd gnd npn13G2 Nx=1
XQdt dd vcs ddt gnd npn13G2 Nx=1
XRdt ddt gnd gnd rppd w=1u l=4.4u
* ---- interpolators: xA (s0, s3), xB (s4, s7) at 48/80 units, xM (s2, s5) at the code
XxA s0p s0n s3p s3n iap ian naA nbA vcc gnd pg_x
XhA iap ian xap xan vcs vcc gnd pg_buf        $ sharpener: the interpolator's slow edge (30 fF) made the gate a partial pulse
XQxA1 naA vdh dA1 gnd npn13G2 Nx=1
XMxA1 dA1 vgn gnd gnd sg13_lv_nmos w=57.6u l=2u ng=48   $ 48/80: the pulse centre on mid at code 64 (32/96 gave mid_err -2.8 ps, pgout)
XQxA2 nbA vdh dA2 gnd npn13G2 Nx=1
XMxA2 dA2 vgn gnd gnd sg13_lv_nmos w=96u l=2u ng=80
XxB s4p s4n s7p s7n ibp ibn naB nbB vcc gnd pg_x
XhB ibp ibn xbp xbn vcs vcc gnd pg_buf        $ sharpener, as xA's
XQxB1 naB vdh dB1 gnd npn13G2 Nx=1
XMxB1 dB1 vgn gnd gnd sg13_lv_nmos w=57.6u l=2u ng=48
XQxB2 nbB vdh dB2 gnd npn13G2 Nx=1
XMxB2 dB2 vgn gnd gnd sg13_lv_nmos w=96u l=2u ng=80
XxM s2p s2n s5p s5n imp imn na nb vcc gnd pg_x
XhM imp imn xmp xmn vcs vcc gnd pg_buf        $ sharpener, as xA's: mid passes the same stage
* trim DAC: bit k is 2^k units of 1.04 uA (l=2u: the units' drains differ by
* the switches' Vbe, so their output resistance sets the carries), steered to
* s5's pair (nb) when the bit is high, else to s2's (na); one fixed unit on na
XMu0 d0 vgn gnd gnd sg13_lv_nmos w=1.2u l=2u
XMu1 d1 vgn gnd gnd sg13_lv_nmos w=2.4u l=2u ng=2
XMu2 d2 vgn gnd gnd sg13_lv_nmos w=4.8u l=2u ng=4
XMu3 d3 vgn gnd gnd sg13_lv_nmos w=9.6u l=2u ng=8
XMu4 d4 vgn gnd gnd sg13_lv_nmos w=19.2u l=2u ng=16
XMu5 d5 vgn gnd gnd sg13_lv_nmos w=38.4u l=2u ng=32
XMu6 d6 vgn gnd gnd sg13_lv_nmos w=76.8u l=2u ng=64
XMux dx vgn gnd gnd sg13_lv_nmos w=1.2u l=2u
XQa0 na tb0 d0 gnd npn13G2 Nx=1
XQb0 nb trim0 d0 gnd npn13G2 Nx=1
XQa1 na tb1 d1 gnd npn13G2 Nx=1
XQb1 nb trim1 d1 gnd npn13G2 Nx=1
XQa2 na tb2 d2 gnd npn13G2 Nx=1
XQb2 nb trim2 d2 gnd npn13G2 Nx=1
XQa3 na tb3 d3 gnd npn13G2 Nx=1
XQb3 nb trim3 d3 gnd npn13G2 Nx=1
XQa4 na tb4 d4 gnd npn13G2 Nx=1
XQb4 nb trim4 d4 gnd npn13G2 Nx=1
XQa5 na tb5 d5 gnd npn13G2 Nx=2              $ larger switches on the larger bits: closer Vbe, closer drains
XQb5 nb trim5 d5 gnd npn13G2 Nx=2
XQa6 na tb6 d6 gnd npn13G2 Nx=4
XQb6 nb trim6 d6 gnd npn13G2 Nx=4
XQax na vdh dx gnd npn13G2 Nx=1
Xit0 trim0 tb0 vdd gnd pg_inv
Xit1 trim1 tb1 vdd gnd pg_inv
Xit2 trim2 tb2 vdd gnd pg_inv
Xit3 trim3 tb3 vdd gnd pg_inv
Xit4 trim4 tb4 vdd gnd pg_inv
Xit5 trim5 tb5 vdd gnd pg_inv
Xit6 trim6 tb6 vdd gnd pg_inv
* ---- static levels for the mid gate: sh at vcc, sl 0.3 V under it (25 uA)
XRsl vcc sl gnd rppd w=0.5u l=22u
XRsh vcc sh gnd rppd w=0.5u l=22u
XQsl sl vcs tsl gnd npn13G2 Nx=1
XRtsl tsl gnd gnd rppd w=0.5u l=22u
* ---- followers: the gates' lower inputs
XfA1 xap fap vcc gnd pg_fol
XfA2 xan fan vcc gnd pg_fol
XfB1 xbp fbp vcc gnd pg_fol
XfB2 xbn fbn vcc gnd pg_fol
XfM1 xmp fmp vcc gnd pg_fol
XfM2 xmn fmn vcc gnd pg_fol
XfS1 sh fsh vcc gnd pg_fol
XfS2 sl fsl vcc gnd pg_fol
* ---- pulse gate: xA AND NOT xB, steered by gen; hold cascode into pr
Xgp xap xan fbn fbp xbn xbp fap fan pq pr gen genb hd vgn vcc gnd pg_and
XQh pr vdh hd gnd npn13G2 Nx=2
XRhk hd gnd gnd rhigh w=0.5u l=118u
* ---- mid gate: xM through both halves, always on (its hold cascode stays off)
Xgm xmp xmn fsh fsl sh sl fmp fmn mq mr vdd gnd hdm vgn vcc gnd pg_and
XQhm mr vdh hdm gnd npn13G2 Nx=2
XRhkm hdm gnd gnd rhigh w=0.5u l=118u
* ---- outputs: each coupled through 1 pF and held at its rest level through
* 3 kohm. pls_n rests at vbi (its high level), pls_p at vlo (aimed at vbi -
* 0.4 V, 0.45 V under it at tt), mid_p and mid_n (a square wave, half the
* time on each level) at vmd, halfway, so that every output swings between
* about vbi and vlo. The rest
* levels are vbi less a vgn-mirror current through rppd: a ratio of rppd times
* the tails' 0.3 V, like the swings. No loop (F1: the level loop of the first
* form took the deck's operating point out of the solver's reach).
Xop1 pr pls_p vlo vcc gnd pg_out
Xop2 pq pls_n vbi vcc gnd pg_out
Xom1 mr mid_p vmd vcc gnd pg_out
Xom2 mq mid_n vmd vcc gnd pg_out
XRr1 vbi vmd gnd rppd w=0.5u l=7.4u           $ 3.9 kohm: vmd half a step under vbi
XRr2 vmd vlo gnd rppd w=0.5u l=7.4u           $ the same again: vlo (0.45 V under vbi at tt, blk_pulsegen)
XMr vlo vgn gnd gnd sg13_lv_nmos w=40.8u l=2u ng=34   $ 34 units of the vgn mirror: about 58 uA at tt, more than
*                                               34 x 1.04 uA (set from 48 units, which gave 0.56 V; not re-set to 0.4 V)
XCr1 vmd gnd cap_cmim w=26u l=26u             $ 1 pF each: the outputs' coupled kicks stay small
XCr2 vlo gnd cap_cmim w=26u l=26u
* ---- inj_skip retiming and the gate's enable (vdd)
Xic1 refc cb vdd gnd pg_inv
Xic2 cb c vdd gnd pg_inv
Xf1 inj_skip q1 c cb vdd gnd pg_dff
Xf2 q1 q2 c cb vdd gnd pg_dff
Xiq2 q2 q2b vdd gnd pg_inv
Xnk q1 q2b kb vdd gnd pg_nand
Xne inj_en kb genb0 vdd gnd pg_nand
Xib0 genb0 gen0 vdd gnd pg_inv
Xib1 gen0 genb vdd gnd pg_inv4
Xig genb gen vdd gnd pg_inv4
* gen and genb each drive four 8 um switch gates: 4x inverters, so the
* steering settles within about 100 ps of refc's fall, long before the next
* pulse (with minimum inverters it took 400 ps and reached the pulse)
.ends pulsegen
