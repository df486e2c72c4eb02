* pulsegen: the one injection pulse generator of kabel-octa (HBT CML on vcc,
* skip retiming in CMOS on vdd). Architecture, section Blocks, row pulsegen,
* and section Oscillator; design review F2, F3, F7, F8, F17, F18, F20, F25.
*
* Ports (in order):
*   ref_p ref_n  in   CML reference from refbuf (vcc / vcc-0.3 V), vcc domain,
*                     DC-coupled: the bases of the line's first stage.
*   refc         in   1.2 V CMOS copy of the reference (the top's ref500,
*                     rising 175-292 ps after ref rises), vdd domain. Clocks
*                     the inj_skip retiming on its falling edge, about 1.2 ns
*                     after the pulse, so the gate changes between pulses.
*   inj_en       in   1.2 V CMOS, vdd domain: low holds the pulse gate's
*                     current in the rest side (no pulse on any output); mid
*                     keeps running. Its rise is retimed on refc's falling
*                     edge like inj_skip, so the first pulse after it is
*                     whole; its fall turns the pulses off at once and
*                     clears the retiming flops (with injection off each
*                     latch has one DC state).
*   inj_skip     in   1.2 V CMOS level from the 125 MHz logic, vdd domain.
*                     Two flops on refc's falling edge: the gate is held off
*                     for exactly one reference period after the first
*                     falling edge of refc that sees inj_skip high, so
*                     exactly one pulse period is dropped (the first reference
*                     rising edge after that falling edge of refc), however
*                     long the level stays high (F18). The four outputs come
*                     from the one gate, so all four drop the same period.
*   trim6..trim0 in   1.2 V CMOS, binary, vdd domain; they drive npn
*                     current switches of the mid interpolator's 7-bit DAC
*                     (bases at CMOS levels). A higher code gives a later mid
*                     edge; the pulses do not move (F17).
*   pls0p pls0n .. pls3p pls3n
*                out  core k's pulse (F20: the ring is injected in its own
*                     mode, a pair on every core): pls<k> is the pulse gate's
*                     pulse after k+1 stagger stages, so core k's pulse centre
*                     sits k steps after core 0's, a step of T0/8 (8.93 ps
*                     at 14 GHz, set at tt), in the lagging mode's order.
*                     vcc -> vdd_osc crossing: each side is an npn follower
*                     on vcc coupled through 1 pF to the port, and the port
*                     is held at its rest level through 3 kohm (F3: the pair
*                     rests fully steered): pls<k>n rests at vbi, pls<k>p at
*                     vlo, 0.35 V under vbi. During a pulse (about 35 ps,
*                     1.7% duty, 3 ns coupling) each side moves by the
*                     coupled swing and the sides swap; the p side's peak
*                     reaches vbi (F25: the injection tail keeps its
*                     headroom), because vbi - vlo is set equal to the p
*                     side's coupled excursion at the pulse's peak (about
*                     0.35 V of a stage's 0.42 V: a 35 ps pulse reaches
*                     about 0.85 of the swing through a stage's time
*                     constant, where mid's square wave passes all of it).
*                     The rest levels shift by the pulse's mean, under 7 mV.
*   mid_p mid_n  out  500 MHz square wave whose rising crossing (mid_p up)
*                     marks core 0's pulse centre at trim code 64; the same
*                     output stage as the pulses, after a stagger stage of
*                     its own (so mid passes the delay pulse 0 passes in d0),
*                     held at vmd, set so that each side's high level is at
*                     vbi like the pulses' (the replica's tail sees the
*                     injection tails' headroom, F25). mid swings the
*                     stage's full 0.43 V, so its low level sits about 0.08 V
*                     under vlo.
*   vbi          in   DC level from the bias block (about Vbe + 0.15 V), vdd
*                     domain level: the rest levels hang on it (pls<k>n's 3
*                     kohm and the reference string to vmd and vlo).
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
*   by nMOS units of the vgn mirror through npn switches. xA = (s0, s3) at
*   69/59 units and xB = (s4, s7) at 45/83; xM = (s2, s5) at the trim
*   code (code c: c units on s5's pair, 128 - c on s2's). The mean of the
*   xA and xB splits sets the pulse centre on mid at code 64, their
*   difference the pulse's width (35 ps aimed over the four outputs); both
*   set at tt. Each tap drives the next stage and one interpolator pair but
*   s1 and s6 (the next stage only): the loads are symmetric about s3.5, the
*   centre of both. All three interpolate over three stages, so xM's edge
*   carries the same kind of interpolation delay as xA's and xB's (the pulse
*   centre against mid holds over the corners). 30 fF on each interpolator
*   output slows its edge so that the two partial edges overlap: that makes
*   the trim nearly linear.
*   Pulse gate (pg_and): pulse = xA AND NOT xB as two series-gated halves
*   into one load pair, one with xA on top and not-xB below, the other the
*   other way round, so each edge of the pulse is the mean of an upper-input
*   and a lower-input delay. Mid gate: the same cell with xM against static
*   levels, so mid passes the same delays. The tails are nMOS sinks steered
*   by nMOS switches either into the gate (S, gate at gen) or, through the
*   npn cascode Qh, into the rest side (H, gate at a fixed vgh = 0.9 V):
*   with gen at vdd S takes the tail and H is off, with gen low H does. The
*   two steer as a pair, so the tail's current always has a way into a load
*   and a change of the steering leaves no spurious pulse (doc/failures.md,
*   53). With inj_en low or during a skipped period the rest side carries
*   the whole current, as at rest.
*   Stagger (pg_stg, F20): d0 = stg(gate), d1 = stg(d0), d2 = stg(d1),
*   d3 = stg(d2); each stage drives its core's two output stages and the
*   next stage, and d3 drives a dummy stage (dx) so that every stage sees
*   the same load. The gate drives d0 alone, so all four pulses pass the
*   same kind of stage and the gate's swing is a stage's. The step is one
*   stage's delay, 1.1 kohm at 0.38 mA (0.42 V), 8.93 ps at tt with that
*   load. Mid: the mid gate drives its own stage dm, which drives mid's
*   output stages and a dummy stage (dmx), as d0 drives d1. The dummies'
*   outputs carry 6 fF each: a dummy with no load makes a lighter Miller
*   load than a loaded stage (step 3 read 9.64 ps against 8.87 with a
*   loaded fifth stage), 16 fF a heavier one's opposite (8.64 ps); 6 fF
*   gives 8.88 ps at tt. A capacitor is not a stage's load over corners.
*   Outputs (pg_out): see pls0p above. The first form set the rest
*   levels DC-coupled, with a level loop on the output sinks (pls_n's mean
*   against vbi); that loop took the whole multiplier's operating point out
*   of the solver's reach (design review F1; doc/failures.md, 41), so the
*   outputs are now coupled and their rest levels are set by resistors.
*   Rest levels (F25): a string vbi - Rr1 - vmd - Rr2 - vlo carries 54 uA of
*   the vgn mirror (34 units). vbi - vlo (0.35 V) equals the pulses' coupled
*   excursion, vbi - vmd (0.21 V) half of mid's coupled swing. Over corners:
*   the excursion is a stage's swing, 0.3 V x R_L/R_t (vcs puts 0.3 V on
*   R_t), times the coupling's ratio and the fraction a 35 ps pulse
*   reaches; the gap is 0.3 V x (Rr1 + Rr2)/12 kohm times the mirror's
*   gain (vgn carries 0.3 V over 12 kohm). Both are 0.3 V times a ratio of
*   rppd, so the resistor corner and vcs's temperature cancel; what does not
*   cancel: the fraction (the pulse's width against a stage's time constant,
*   both CML delays, so it holds roughly), the followers' Vbe over their
*   current step, and the vgn units' drain-voltage dependence (34 units
*   carry 54 uA at tt, not 34 x 1.04 uA).
*   Retiming: three static transmission-gate flops on refc's falling edge,
*   cleared while inj_en is low: qen = inj_en, q1 = inj_skip, q2 = q1 one
*   period later; gen = inj_en AND qen AND NOT (q1 AND NOT q2).
* Measured (blk_pulsegen, tt, 2026-12-22, scratch, the block as committed
* with 12-unit loads): pulses 34.4-36.65 ps wide; steps 8.945, 8.96, 8.91
* ps; mid 0.32 ps before pulse 0's centre; the p sides' peaks within 13 mV
* of vbi; 35.7 mV on the lines between pulses (the trim's steps, the skip,
* inj_en's changes); 27.1 mW. The sign-off run's figures are in the
* README.
* Known shortfalls (same runs and slow_hot): the step and the width are free
* CML delays (F21 is not built): at slow_hot the steps are 12.2-12.5 ps (3.5
* ps over T0/8) and the pulses 47.8-51.2 ps; at slow_hot the p sides' peaks
* read -10 to -19 mV against vbi (pls0p rests 369 mV under vbi there against
* 355 at tt: the string's mirror current grows against the stages' swing,
* and the wider pulse lowers the coupled rest more, inferred); the pulses
* narrow by about 0.8 ps a stage and output 3's peak sits 10 mV under output
* 2's (the chain's erosion and the dummy's capacitor); the trim's largest
* step is 0.43 ps against 0.2 (F24); 26.9 mW at tt against 12-15 mW (the
* seven stagger and mid stages take 6.5 mW, the ten output followers 5.0).
* No operating point at slow_hot and fast_cold with the final block (at
* slow_cold one: pulse 42.1 ps, mid +1.46 ps, scratch). Before the stagger,
* slow_cold reached one only in ngspice's transient-op fallback after
* Newton, gmin and source stepping had failed (scratch op, 2026-12-21); the
* HBT model's self-heating meets NaN, and a chain of three of the line's
* stages with ideal inputs already needs true gmin stepping (slow models at
* 27 C and -40 C, not at 0 C or -20 C). Small changes (the gate's units,
* the dummies, the followers' size) turn the slow_cold result either way;
* no circuit cause is known (doc/failures.md, 38).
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
XM1 w1 vgn gnd gnd sg13_lv_nmos w=331.2u l=2u ng=276   $ 276 units: 0.41 mA a half at tt (384 gave 0.56 mA, a 0.56 V swing); 0.42 V into 0.5 kohm,
*                                                a stagger stage's swing: the gate drives d0 as d0 drives d1
XS1 s1 g w1 gnd sg13_lv_nmos w=8u l=0.13u ng=2         $ into the gate while g is high (vdd)
XH1 hd gb w1 gnd sg13_lv_nmos w=8u l=0.13u ng=2        $ into the hold cascode while g is low: gb is a fixed
*                                                level between 0 and vdd (vgh), so S and H steer as a pair
XQ3u q ubp h2 gnd npn13G2 Nx=1                $ half 2: upper on u_b, lower on l_b
XQ4u r ubn h2 gnd npn13G2 Nx=1
XQ3l h2 lbp s2 gnd npn13G2 Nx=1
XQ4l r lbn s2 gnd npn13G2 Nx=1
XM2 w2 vgn gnd gnd sg13_lv_nmos w=331.2u l=2u ng=276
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
XQf vcc q fe gnd npn13G2 Nx=1                 $ output follower; Nx=1 for the Nx=2 pair it drives (was Nx=2 for Nx=5)
XRs fe gnd gnd rppd w=1u l=28u                $ 7.3 kohm: about 0.2 mA (0.1 mA widened the pulse by 6 ps: this current pulls the falling side)
XCl fe port cap_cmim w=26u l=26u              $ 1 pF against the pair's few tens of fF: nearly all of the swing passes
XRd port ref gnd rppd w=0.5u l=5.8u           $ 3 kohm to the rest level: with 1 pF, 3 ns (the pulse is 35 ps, 1.7% duty)
.ends pg_out

.subckt pg_stg ip in op on vcs vcc gnd
* stagger stage (F20): its delay is the step between two cores' pulses
XQa on ip e gnd npn13G2 Nx=1                  $ Nx=1 at 0.38 mA: near the device's peak fT, the least load on the stage before
XQb op in e gnd npn13G2 Nx=1
XRa vcc op gnd rppd w=2u l=8.3u               $ 1.1 kohm: 0.42 V at 0.38 mA, the output stage's swing; with two output
XRb vcc on gnd rppd w=2u l=8.3u               $ stages and the next stage on it the delay is 8.93 ps at tt (1 kohm at 0.41 mA: 8.0-8.3)
XQt e vcs t gnd npn13G2 Nx=1
XRt t gnd gnd rppd w=2u l=6.08u               $ 0.83 kohm: 0.38 mA from vcs's 0.3 V (the least current for the swing and the step)
.ends pg_stg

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

.subckt pg_nand3 a b c y vdd gnd
XMp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMp3 y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMn1 y a x1 gnd sg13_lv_nmos w=0.9u l=0.13u
XMn2 x1 b x2 gnd sg13_lv_nmos w=0.9u l=0.13u
XMn3 x2 c gnd gnd sg13_lv_nmos w=0.9u l=0.13u
.ends pg_nand3


.subckt pg_tg a y c cb vdd gnd
XMn a c y gnd sg13_lv_nmos w=0.3u l=0.13u
XMp a cb y vdd sg13_lv_pmos w=0.6u l=0.13u
.ends pg_tg

.subckt pg_dff d q c cb clrb vdd gnd
* falling-edge flop: master transparent while c is high, slave while c is
* low; clrb low clears it (q = 0) and gives each latch one DC state: a
* latch that holds at DC has two solutions, and the operating point's gmin
* steps fold between them (doc/failures.md, 41)
XT1 d m c cb vdd gnd pg_tg
XI1 m clrb mb vdd gnd pg_nand
XI2 mb mf vdd gnd pg_inv
XT2 mf m cb c vdd gnd pg_tg
XT3 mb s cb c vdd gnd pg_tg
XI3 s q vdd gnd pg_inv
XI4 q clrb sf vdd gnd pg_nand
XT4 sf s c cb vdd gnd pg_tg
.ends pg_dff

.subckt pulsegen ref_p ref_n refc inj_en inj_skip trim6 trim5 trim4 trim3 trim2 trim1 trim0 pls0p pls0n pls1p pls1n pls2p pls2n pls3p pls3n mid_p mid_n vbi vcs vdd vcc gnd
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
* ---- interpolators: xA (s0, s3) at 69/59 units, xB (s4, s7) at 45/83, xM (s2, s5) at the code
XxA s0p s0n s3p s3n iap ian naA nbA vcc gnd pg_x
XhA iap ian xap xan vcs vcc gnd pg_buf        $ sharpener: the interpolator's slow edge (30 fF) made the gate a partial pulse
XQxA1 naA vdh dA1 gnd npn13G2 Nx=1
XMxA1 dA1 vgn gnd gnd sg13_lv_nmos w=82.8u l=2u ng=69   $ xA 69/59, xB 45/83: the mean puts pulse 0's centre on mid at code 64,
*                                              the difference sets the width (48/80 for both, with the first stagger sizes: 31.3 ps, mid 1.3 ps early)
XQxA2 nbA vdh dA2 gnd npn13G2 Nx=1
XMxA2 dA2 vgn gnd gnd sg13_lv_nmos w=70.8u l=2u ng=59
XxB s4p s4n s7p s7n ibp ibn naB nbB vcc gnd pg_x
XhB ibp ibn xbp xbn vcs vcc gnd pg_buf        $ sharpener, as xA's
XQxB1 naB vdh dB1 gnd npn13G2 Nx=1
XMxB1 dB1 vgn gnd gnd sg13_lv_nmos w=54u l=2u ng=45
XQxB2 nbB vdh dB2 gnd npn13G2 Nx=1
XMxB2 dB2 vgn gnd gnd sg13_lv_nmos w=99.6u l=2u ng=83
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
Xgp xap xan fbn fbp xbn xbp fap fan pq pr gen vgh hd vgn vcc gnd pg_and
XQh pr vdh hd gnd npn13G2 Nx=2
XRhk hd gnd gnd rhigh w=0.5u l=118u
* ---- mid gate: xM through both halves, always on (its hold cascode stays off)
Xgm xmp xmn fsh fsl sh sl fmp fmn mq mr vdd gnd hdm vgn vcc gnd pg_and
XQhm mr vdh hdm gnd npn13G2 Nx=2
XRhkm hdm gnd gnd rhigh w=0.5u l=118u
* ---- stagger (F20): core k's pulse after k+1 stages; the gate drives d0 alone
Xd0 pr pq d0p d0n vcs vcc gnd pg_stg
Xd1 d0p d0n d1p d1n vcs vcc gnd pg_stg
Xd2 d1p d1n d2p d2n vcs vcc gnd pg_stg
Xd3 d2p d2n d3p d3n vcs vcc gnd pg_stg
Xdx d3p d3n dxp dxn vcs vcc gnd pg_stg        $ dummy: d3 sees the load d0-d2 see
XCx1 dxp gnd cap_cmim w=2u l=2u               $ 6 fF: the dummy's output edge near a loaded stage's (its Miller load on d3;
XCx2 dxn gnd cap_cmim w=2u l=2u               $ no cap gave a 9.6 ps step into d3, 16 fF 8.6 ps, 6 fF 8.9 ps at tt)
* ---- mid's stage: the delay pulse 0 passes in d0, with d0's load
Xdm mr mq dmp dmn vcs vcc gnd pg_stg
Xdmx dmp dmn dmxp dmxn vcs vcc gnd pg_stg     $ dummy, as d1 on d0
XCx3 dmxp gnd cap_cmim w=2u l=2u              $ 6 fF, as the pulse chain's dummy
XCx4 dmxn gnd cap_cmim w=2u l=2u
* ---- outputs: each coupled through 1 pF and held at its rest level through
* 3 kohm. pls<k>n rests at vbi (its high level), pls<k>p at vlo, the pulses'
* coupled excursion under vbi, so that the p side's peak reaches vbi (F25);
* mid_p and mid_n (a square wave, half the time on each level) at vmd, half
* of mid's coupled swing under vbi, so that their high level is vbi too.
* The rest levels are vbi less a vgn-mirror current through rppd: a ratio of
* rppd times the tails' 0.3 V, like the swings. No loop (F1: the level loop
* of the first form took the deck's operating point out of the solver's
* reach).
Xo0p d0p pls0p vlo vcc gnd pg_out
Xo0n d0n pls0n vbi vcc gnd pg_out
Xo1p d1p pls1p vlo vcc gnd pg_out
Xo1n d1n pls1n vbi vcc gnd pg_out
Xo2p d2p pls2p vlo vcc gnd pg_out
Xo2n d2n pls2n vbi vcc gnd pg_out
Xo3p d3p pls3p vlo vcc gnd pg_out
Xo3n d3n pls3n vbi vcc gnd pg_out
Xom1 dmp mid_p vmd vcc gnd pg_out
Xom2 dmn mid_n vmd vcc gnd pg_out
XRr1 vbi vmd gnd rppd w=0.5u l=7.23u          $ 3.9 kohm: vmd 0.21 V under vbi, half of mid's coupled swing
XRr2 vmd vlo gnd rppd w=0.5u l=4.73u          $ 2.6 kohm: vlo 0.35 V under vbi, the pulses' coupled excursion (F25)
XMr vlo vgn gnd gnd sg13_lv_nmos w=40.8u l=2u ng=34   $ 34 units of the vgn mirror: 54 uA at tt, more than 34 x 1.04 uA
*                                               (the units' current follows their drain voltage)
XCr1 vmd gnd cap_cmim w=26u l=26u             $ 1 pF each: the outputs' coupled kicks stay small (the four pulses
XCr2 vlo gnd cap_cmim w=26u l=26u             $ lift vlo about 15 mV, back within the period)
* ---- inj_skip retiming and the gate's enable (vdd)
Xic1 refc cb vdd gnd pg_inv
Xic2 cb c vdd gnd pg_inv
Xf1 inj_skip q1 c cb inj_en vdd gnd pg_dff
Xf2 q1 q2 c cb inj_en vdd gnd pg_dff
Xiq2 q2 q2b vdd gnd pg_inv
Xnk q1 q2b kb vdd gnd pg_nand
Xf0 inj_en qen c cb inj_en vdd gnd pg_dff
* inj_en retimed like inj_skip: the gate's steering turns on only at refc's
* falling edge, between pulses, so the first pulse after inj_en rises is a
* whole one (unretimed, a rise 0.3-0.5 ns after an edge cut into the pulse).
* inj_en also enters the gate itself, so a low inj_en turns the pulses off
* at once, and it clears the three flops: with injection off (the logic's
* reset, the whole multiplier's operating point) every latch has one state
Xne qen kb inj_en genb0 vdd gnd pg_nand3
Xib0 genb0 gen0 vdd gnd pg_inv
* the steering: gen drives the gate's switches S (0 or vdd); the rest
* side's switches H sit on a fixed gate, vgh = 0.9 V. With S's gate at vdd
* the shared sink node w rises to about 0.55 V and H, 0.35 V above it, is
* off; with S's gate low H carries the tail with w near 0.3 V. So the two
* switches steer the tail as a pair does, and the tail's current always
* has a way into a load. With H on genb = NOT gen the steering had to
* pass through both gates low: H's current fell as genb fell, the sink
* ran out of headroom before S closed, and the rest side lost its current
* for about 100 ps at each turn-on: a spurious pulse of a third of a pulse
* (240 mV on pls0, blk_pulsegen glitch_mv, tt) at inj_en's rise and at
* each skip's end
Xig0 gen0 gq vdd gnd pg_inv
Xig gq gen vdd gnd pg_inv4
* gen drives four 8 um switch gates: a 4x stage, so the steering settles
* within about 100 ps of refc's fall, long before the next pulse
XRh1 vdd vgh gnd rppd w=0.5u l=19u            $ 10 kohm and 30 kohm: vgh = 0.75 vdd, 30 uA
XRh2 vgh gnd gnd rppd w=0.5u l=56u
XCh vgh gnd cap_cmim w=26u l=26u              $ 1 pF: the switches' gate charge does not move vgh
.ends pulsegen
