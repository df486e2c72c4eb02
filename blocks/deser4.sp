* deser4: CMOS 1-to-4 deserialiser of the sampler's decisions, aligned to CLK125
*
* Ports (in this order):
*   d       in   decision stream, 0 / vdd, from the sampler's cml2cmos; a new
*                decision each 2 ns, changing shortly after a rising clk500 edge
*   clk500  in   500 MHz reference clock, 0 / vdd (the CMOS reference clock
*                that also feeds the presc4 that makes clk125)
*   clk125  in   CLK125, 0 / vdd, from presc4 on clk500: it rises and falls
*                on rising clk500 edges, after presc4's delay (about 0.2 ns)
*   rst_n   in   CMOS, 0 / vdd, from por (architecture: por resets presc4,
*                deser4 and the logic); low: every flip-flop and q3..q0 at 0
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
* its change, and holds for half a period plus its own delay after it.
*
* Topology: a 4-stage shift register of falling-edge flip-flops on clk500
* (a1 = the newest decision .. a4 = the oldest), then a 4-bit load register of
* falling-edge flip-flops on clk125 (l1..l4 take a1..a4), then static output
* inverters from the flops' inverted outputs (q0 = l1 .. q3 = l4). The load
* register takes the shift register at clk125's falling edge, which comes on
* a rising clk500 edge (plus presc4's delay): 1 ns away from the shift
* register's changes on either side. Each flip-flop is a static master-slave
* pair of transmission-gate latches with the reset in both loops (a NAND in
* the master's, a NOR in the slave's).
* Why static and why a reset (design review F1; operating-point notes,
* section op3): the first form was true-single-phase-clock flip-flops with
* keepers; with the clocks standing still their nodes were held at leakage
* strength or by weak latches, and the whole multiplier's operating point
* failed on them. Here every node is driven in both clock phases, and the
* reset (which the architecture gives deser4 and the first form lacked)
* puts every latch in one state while por holds it.
* Devices: 178 MOS (102 before): 8 flip-flops of 20, two clock buffers of
* two inverters, the reset's inverter, four output inverters.

.subckt d4_inv a y vdd gnd
XMp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; pMOS twice the nMOS: equal rise and fall
XMn y a gnd gnd sg13_lv_nmos w=0.3u l=0.13u
.ends d4_inv
.subckt d4_tg a y c cb vdd gnd
XMn a c y gnd sg13_lv_nmos w=0.3u l=0.13u         ; passes while c is high
XMp a cb y vdd sg13_lv_pmos w=0.6u l=0.13u
.ends d4_tg
.subckt d4_nand a b y vdd gnd
XMp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMn1 y a x gnd sg13_lv_nmos w=0.6u l=0.13u        ; series pair twice the inverter's nMOS
XMn2 x b gnd gnd sg13_lv_nmos w=0.6u l=0.13u
.ends d4_nand
.subckt d4_nor a b y vdd gnd
XMp1 x a vdd vdd sg13_lv_pmos w=1.2u l=0.13u      ; series pair twice the inverter's pMOS
XMp2 y b x vdd sg13_lv_pmos w=1.2u l=0.13u
XMn1 y a gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMn2 y b gnd gnd sg13_lv_nmos w=0.3u l=0.13u
.ends d4_nor
* flip-flop: master transparent while c is high, slave while c is low, so
* it takes d at c's falling edge; q = d, qb = ~d; rn low (r high): q = 0
.subckt d4_dff d q qb c cb rn r vdd gnd
XT1 d m c cb vdd gnd d4_tg
XI1 m rn mb vdd gnd d4_nand                       ; master loop; reset: mb high, so m low
XI2 mb mf vdd gnd d4_inv
XT2 mf m cb c vdd gnd d4_tg
XT3 mb s cb c vdd gnd d4_tg
XI3 s r q vdd gnd d4_nor                          ; slave loop; reset: q low, so s high
XI4 q qb vdd gnd d4_inv
XT4 qb s c cb vdd gnd d4_tg
.ends d4_dff

.subckt deser4 d clk500 clk125 rst_n q3 q2 q1 q0 vdd gnd
Xia1 clk500 ab vdd gnd d4_inv                     ; clk500's buffer: four flops' gates on each phase
Xia2 ab ac vdd gnd d4_inv
Xib1 clk125 bb vdd gnd d4_inv                     ; clk125's buffer
Xib2 bb bc vdd gnd d4_inv
Xir rst_n r vdd gnd d4_inv
* shift register on clk500's falling edge: a1 the newest decision
Xa1 d a1 a1b ac ab rst_n r vdd gnd d4_dff
Xa2 a1 a2 a2b ac ab rst_n r vdd gnd d4_dff
Xa3 a2 a3 a3b ac ab rst_n r vdd gnd d4_dff
Xa4 a3 a4 a4b ac ab rst_n r vdd gnd d4_dff
* load register on clk125's falling edge
Xl1 a1 l1 l1b bc bb rst_n r vdd gnd d4_dff
Xl2 a2 l2 l2b bc bb rst_n r vdd gnd d4_dff
Xl3 a3 l3 l3b bc bb rst_n r vdd gnd d4_dff
Xl4 a4 l4 l4b bc bb rst_n r vdd gnd d4_dff
* static outputs from the inverted outputs: the flops' loops carry no outside load
Xo0 l1b q0 vdd gnd d4_inv
Xo1 l2b q1 vdd gnd d4_inv
Xo2 l3b q2 vdd gnd d4_inv
Xo3 l4b q3 vdd gnd d4_inv
.ends deser4
