* deser4: CMOS 1-to-4 deserialiser of the sampler's decisions, aligned to CLK125
*
* Ports (in this order):
*   d       in   decision stream, 0 / vdd, from the sampler's cml2cmos; a new
*                decision each 2 ns, changing shortly after a rising clk500 edge
*   clk500  in   500 MHz reference clock, 0 / vdd (the CMOS reference clock
*                that also feeds the presc4 that makes clk125)
*   clk125  in   CLK125, 0 / vdd, from presc4 on clk500: it rises and falls
*                on rising clk500 edges, after presc4's delay (about 0.15 ns)
*   q3..q0  out  the last four decisions, q3 the oldest, q0 the newest;
*                0 / vdd, static drive; they change once in each clk125
*                period, after clk125's falling edge, so that they are stable
*                for about 4 ns on each side of clk125's rising edge, where
*                the logic samples them
*   vdd     1.2 V rail (no port crosses to the 2.5 V rail)
*   gnd     ground and nMOS bulk
*
* Sampling edge: d is sampled on the falling edge of clk500, 1 ns after the
* rising edge that launches it: d then has had half a period to settle after
* its change, and holds for half a period plus its own delay after it, the
* widest window on both sides for a stream that changes just after the rising
* edge (the time that d lags the rising edge shifts the window by that much:
* lags of 0.1 and 0.7 ns decode without error at every corner, blk_deser4).
*
* Topology: a 4-stage shift register of falling-edge flip-flops on clk500
* (a1..a4), then a 4-bit load register of falling-edge flip-flops on clk125
* (l1..l4), then static output buffers. The load register takes the shift
* register at clk125's falling edge, which comes on a rising clk500 edge
* (plus presc4's delay): 1 ns away from the shift register's changes on
* either side. Each flip-flop is a true-single-phase-clock (TSPC)
* falling-edge flip-flop (n-latch, pre-discharged p-stage, clocked output
* stage) and gives ~D; the four second stages of each register share one
* clocked evaluate head (XMPSH, XMPLH), so a flip-flop is eight transistors
* and a register one more. Sharing is safe there: while the clock is high
* the head is off and each y is held low by its own pre-discharge nMOS, and
* while it is low the head can only pull a y up through that flip-flop's
* own pMOS. (The output stages' heads cannot be shared: with y low, every
* output would join the shared node.) Polarities alternate:
*   a1 = ~x0, a2 = x1, a3 = ~x2, a4 = x3 (x0 the newest decision)
*   l1 = x0, l2 = ~x1, l3 = x2, l4 = ~x3
*   q0 = l1 through two inverters, q1 = ~l2, q2 = l3 through two inverters,
*   q3 = ~l4.
* The load register's output stages hold their level for clk125's high half
* (4 ns) as dynamic nodes behind the static buffers.
* Keepers (design review F1): with the clocks stopped low (the multiplier's
* operating point) the latch node x of a flip-flop whose input is high, and
* the second-stage node y whose x is high, were held only by their charge, so
* their DC level was set by leakage and the whole deck's operating point
* failed. Each flip-flop now has three weak keeper MOS (XMKnb..XMKnd): x is
* kept low by y (nMOS into the latch's own stack node m, so it is cut off
* whenever the input pulls x up), y by the flip-flop's output (pMOS from the
* shared head, nMOS to ground). All are 0.15/0.5 um, weaker than the stages
* they hold, but not by much: their fight costs 50-65 % more power and up to
* 0.46 ns of q setup (blk_deser4, four corners, 2026-12-21). A pMOS keeper
* for x high (from sp, then from vdd) broke the shift (blk_deser4 2026-12-21:
* 4 errors at slow_cold; then 38 at tt and slow_cold) and was taken out: x
* high with d high and the clock low is kept by nothing. The output stages
* still float while their clock is high (a clock stopped high is not the
* multiplier's resting state).
* 102 MOS (over the former limit of 100 by the 24 keepers; 84 before the
* shared heads, design review F11).

.subckt deser4 d clk500 clk125 q3 q2 q1 q0 vdd gnd

* ==== shift register on clk500's falling edge ====
* -- shared evaluate head of the four second stages --
XMPSH sp clk500 vdd vdd sg13_lv_pmos w=3.2u l=0.13u   ; one head for a1y..a4y (four 0.8 um heads before):
*                                                      while clk500 is high it is off and each y is held
*                                                      low by its own pre-discharge nMOS; a y whose x is
*                                                      low joins sp, which only ever pulls y up
* -- a1 = ~d --
XMP1a a1x d      vdd vdd sg13_lv_pmos w=0.4u l=0.13u  ; n-latch pull-up (passes while clk high)
XMN1a a1x clk500 a1m gnd sg13_lv_nmos w=0.4u l=0.13u  ; latch gate: a1x falls only while clk500 is high
XMN1b a1m d      gnd gnd sg13_lv_nmos w=0.4u l=0.13u  ; series pair as wide as the pull-up
XMP1c a1y a1x    sp  vdd sg13_lv_pmos w=0.8u l=0.13u  ; evaluate stage: pMOS from the shared head sp
*                                                      at twice the nMOS width: a fast rise of a1y
XMN1c a1y clk500 gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; pre-discharge; a whole half period for it
XMP1d a1o clk500 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; output stage pull-up pair, weaker than the
XMP1e a1  a1y    a1o vdd sg13_lv_pmos w=0.6u l=0.13u  ; a1y rise, so that a1 rises little while a1y rises
XMN1d a1  a1y    gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; output pull-down
XMK1b a1x a1y a1m  gnd sg13_lv_nmos w=0.15u l=0.5u   ; keeper: holds a1x low while a1y is high; grounded
*                                                      only through XMN1b (d high), so no fight with XMP1a
XMK1c a1y a1  sp  vdd sg13_lv_pmos w=0.15u l=0.5u   ; keeper: holds a1y high while a1 is low (clk low,
*                                                      a1x risen after the evaluation); off while clk500 is high
XMK1d a1y a1  gnd gnd sg13_lv_nmos w=0.15u l=0.5u   ; keeper: holds a1y low while a1 is high; long and
*                                                      narrow, so XMP1c's rise of a1y overrides it
* -- a2 = ~a1 --
XMP2a a2x a1     vdd vdd sg13_lv_pmos w=0.4u l=0.13u  ; as XMP1a
XMN2a a2x clk500 a2m gnd sg13_lv_nmos w=0.4u l=0.13u  ; as XMN1a
XMN2b a2m a1     gnd gnd sg13_lv_nmos w=0.4u l=0.13u  ; as XMN1b
XMP2c a2y a2x    sp  vdd sg13_lv_pmos w=0.8u l=0.13u  ; as XMP1c
XMN2c a2y clk500 gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN1c
XMP2d a2o clk500 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP1d
XMP2e a2  a2y    a2o vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP1e
XMN2d a2  a2y    gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN1d
XMK2b a2x a2y a2m  gnd sg13_lv_nmos w=0.15u l=0.5u   ; as XMK1b
XMK2c a2y a2  sp  vdd sg13_lv_pmos w=0.15u l=0.5u   ; as XMK1c
XMK2d a2y a2  gnd gnd sg13_lv_nmos w=0.15u l=0.5u   ; as XMK1d
* -- a3 = ~a2 --
XMP3a a3x a2     vdd vdd sg13_lv_pmos w=0.4u l=0.13u  ; as XMP1a
XMN3a a3x clk500 a3m gnd sg13_lv_nmos w=0.4u l=0.13u  ; as XMN1a
XMN3b a3m a2     gnd gnd sg13_lv_nmos w=0.4u l=0.13u  ; as XMN1b
XMP3c a3y a3x    sp  vdd sg13_lv_pmos w=0.8u l=0.13u  ; as XMP1c
XMN3c a3y clk500 gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN1c
XMP3d a3o clk500 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP1d
XMP3e a3  a3y    a3o vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP1e
XMN3d a3  a3y    gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN1d
XMK3b a3x a3y a3m  gnd sg13_lv_nmos w=0.15u l=0.5u   ; as XMK1b
XMK3c a3y a3  sp  vdd sg13_lv_pmos w=0.15u l=0.5u   ; as XMK1c
XMK3d a3y a3  gnd gnd sg13_lv_nmos w=0.15u l=0.5u   ; as XMK1d
* -- a4 = ~a3 --
XMP4a a4x a3     vdd vdd sg13_lv_pmos w=0.4u l=0.13u  ; as XMP1a
XMN4a a4x clk500 a4m gnd sg13_lv_nmos w=0.4u l=0.13u  ; as XMN1a
XMN4b a4m a3     gnd gnd sg13_lv_nmos w=0.4u l=0.13u  ; as XMN1b
XMP4c a4y a4x    sp  vdd sg13_lv_pmos w=0.8u l=0.13u  ; as XMP1c
XMN4c a4y clk500 gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN1c
XMP4d a4o clk500 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP1d
XMP4e a4  a4y    a4o vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP1e
XMN4d a4  a4y    gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN1d
XMK4b a4x a4y a4m  gnd sg13_lv_nmos w=0.15u l=0.5u   ; as XMK1b
XMK4c a4y a4  sp  vdd sg13_lv_pmos w=0.15u l=0.5u   ; as XMK1c
XMK4d a4y a4  gnd gnd sg13_lv_nmos w=0.15u l=0.5u   ; as XMK1d

* ==== load register on clk125's falling edge (same cell as above) ====
XMPLH lp clk125 vdd vdd sg13_lv_pmos w=1.6u l=0.13u   ; shared evaluate head of l1y..l4y, as XMPSH; half
*                                                      of XMPSH's width: it has 4 ns, not 1 ns
* -- l1 = ~a1 --
XMP5a l1x a1     vdd vdd sg13_lv_pmos w=0.4u l=0.13u  ; as XMP1a
XMN5a l1x clk125 l1m gnd sg13_lv_nmos w=0.4u l=0.13u  ; as XMN1a
XMN5b l1m a1     gnd gnd sg13_lv_nmos w=0.4u l=0.13u  ; as XMN1b
XMP5c l1y l1x    lp  vdd sg13_lv_pmos w=0.8u l=0.13u  ; as XMP1c, from the shared head lp
XMN5c l1y clk125 gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN1c
XMP5d l1o clk125 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP1d
XMP5e l1  l1y    l1o vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP1e
XMN5d l1  l1y    gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN1d
XMK5b l1x l1y l1m  gnd sg13_lv_nmos w=0.15u l=0.5u   ; as XMK1b
XMK5c l1y l1  lp  vdd sg13_lv_pmos w=0.15u l=0.5u   ; as XMK1c, from lp
XMK5d l1y l1  gnd gnd sg13_lv_nmos w=0.15u l=0.5u   ; as XMK1d
* -- l2 = ~a2 --
XMP6a l2x a2     vdd vdd sg13_lv_pmos w=0.4u l=0.13u  ; as XMP1a
XMN6a l2x clk125 l2m gnd sg13_lv_nmos w=0.4u l=0.13u  ; as XMN1a
XMN6b l2m a2     gnd gnd sg13_lv_nmos w=0.4u l=0.13u  ; as XMN1b
XMP6c l2y l2x    lp  vdd sg13_lv_pmos w=0.8u l=0.13u  ; as XMP1c, from the shared head lp
XMN6c l2y clk125 gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN1c
XMP6d l2o clk125 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP1d
XMP6e l2  l2y    l2o vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP1e
XMN6d l2  l2y    gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN1d
XMK6b l2x l2y l2m  gnd sg13_lv_nmos w=0.15u l=0.5u   ; as XMK1b
XMK6c l2y l2  lp  vdd sg13_lv_pmos w=0.15u l=0.5u   ; as XMK1c, from lp
XMK6d l2y l2  gnd gnd sg13_lv_nmos w=0.15u l=0.5u   ; as XMK1d
* -- l3 = ~a3 --
XMP7a l3x a3     vdd vdd sg13_lv_pmos w=0.4u l=0.13u  ; as XMP1a
XMN7a l3x clk125 l3m gnd sg13_lv_nmos w=0.4u l=0.13u  ; as XMN1a
XMN7b l3m a3     gnd gnd sg13_lv_nmos w=0.4u l=0.13u  ; as XMN1b
XMP7c l3y l3x    lp  vdd sg13_lv_pmos w=0.8u l=0.13u  ; as XMP1c, from the shared head lp
XMN7c l3y clk125 gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN1c
XMP7d l3o clk125 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP1d
XMP7e l3  l3y    l3o vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP1e
XMN7d l3  l3y    gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN1d
XMK7b l3x l3y l3m  gnd sg13_lv_nmos w=0.15u l=0.5u   ; as XMK1b
XMK7c l3y l3  lp  vdd sg13_lv_pmos w=0.15u l=0.5u   ; as XMK1c, from lp
XMK7d l3y l3  gnd gnd sg13_lv_nmos w=0.15u l=0.5u   ; as XMK1d
* -- l4 = ~a4 --
XMP8a l4x a4     vdd vdd sg13_lv_pmos w=0.4u l=0.13u  ; as XMP1a
XMN8a l4x clk125 l4m gnd sg13_lv_nmos w=0.4u l=0.13u  ; as XMN1a
XMN8b l4m a4     gnd gnd sg13_lv_nmos w=0.4u l=0.13u  ; as XMN1b
XMP8c l4y l4x    lp  vdd sg13_lv_pmos w=0.8u l=0.13u  ; as XMP1c, from the shared head lp
XMN8c l4y clk125 gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN1c
XMP8d l4o clk125 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP1d
XMP8e l4  l4y    l4o vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP1e
XMN8d l4  l4y    gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN1d
XMK8b l4x l4y l4m  gnd sg13_lv_nmos w=0.15u l=0.5u   ; as XMK1b
XMK8c l4y l4  lp  vdd sg13_lv_pmos w=0.15u l=0.5u   ; as XMK1c, from lp
XMK8d l4y l4  gnd gnd sg13_lv_nmos w=0.15u l=0.5u   ; as XMK1d

* ==== static outputs ====
XMP90 q0b l1  vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; small first inverter: light load on the dynamic l1
XMN90 q0b l1  gnd gnd sg13_lv_nmos w=0.15u l=0.13u    ; minimum nMOS
XMP91 q0  q0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; output inverter, pMOS twice the nMOS
XMN91 q0  q0b gnd gnd sg13_lv_nmos w=0.3u l=0.13u     ; for equal edges into the logic's input
XMP92 q1  l2  vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; as XMP91
XMN92 q1  l2  gnd gnd sg13_lv_nmos w=0.3u l=0.13u     ; as XMN91
XMP93 q2b l3  vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; as XMP90
XMN93 q2b l3  gnd gnd sg13_lv_nmos w=0.15u l=0.13u    ; as XMN90
XMP94 q2  q2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; as XMP91
XMN94 q2  q2b gnd gnd sg13_lv_nmos w=0.3u l=0.13u     ; as XMN91
XMP95 q3  l4  vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; as XMP91
XMN95 q3  l4  gnd gnd sg13_lv_nmos w=0.3u l=0.13u     ; as XMN91

.ends deser4
