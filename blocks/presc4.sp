* presc4: CMOS divide-by-4 prescaler, a 2-bit Johnson (Gray) counter (DR-1)
* Ports (in this order):
*   clk     in   500 MHz CMOS clock, 0 / vdd (good from 460 to 560 MHz)
*   rst_n   in   CMOS, 0 / vdd; low: the counter goes to state 00 at once
*                and holds it, with clk running or stopped (power-up: por
*                holds rst_n low, DR-6); the first state after rst_n rises
*                is 01, on the first rising clk edge
*   out     out  125 MHz, 50% duty, 0 / vdd; the same phase as state1
*   state1  out  Johnson state bit 1, 0 / vdd
*   state0  out  Johnson state bit 0, 0 / vdd
*   vdd     1.2 V rail (no port crosses to the 2.5 V rail)
*   gnd     ground and nMOS bulk
* Sequence of state[1:0] on rising clk edges: 00, 01, 11, 10, 00 (one bit
* changes a step: Gray). All outputs change just after a rising clk edge;
* out and state1 rise on the edge that enters state 11.
* Topology: two static master-slave flip-flops (transmission gates, a
* NAND in the master's loop and a NOR in the slave's for the reset), each
* with its true and inverted outputs: state0 <= ~state1 (flip-flop 0 takes
* flip-flop 1's inverted output), state1 <= state0. Static inverters make
* the outputs, so the flops' loops carry no outside load.
* Why static (design review F1; operating-point notes, section op3): the
* first form was two true-single-phase-clock flip-flops whose storage and
* precharge nodes float while the clock stands still; with keepers they
* became latches held at leakage strength, and the whole multiplier's
* operating point failed on them (at tt with the clock resting high, x0
* and y0 had no DC value). Here every node is driven in both clock phases:
* the latch that holds is a static CMOS latch, and rst_n forces both
* latches of each flop (master through the NAND, slave through the NOR),
* so state 00 holds with clk stopped in either phase.
* Devices: 52 MOS (31 before: 21 more for static storage and reset).
.subckt p4_inv a y vdd gnd
XMp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; pMOS twice the nMOS: equal rise and fall
XMn y a gnd gnd sg13_lv_nmos w=0.3u l=0.13u
.ends p4_inv
.subckt p4_tg a y c cb vdd gnd
XMn a c y gnd sg13_lv_nmos w=0.3u l=0.13u         ; passes while c is high
XMp a cb y vdd sg13_lv_pmos w=0.6u l=0.13u
.ends p4_tg
.subckt p4_nand a b y vdd gnd
XMp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMn1 y a x gnd sg13_lv_nmos w=0.6u l=0.13u        ; series pair twice the inverter's nMOS
XMn2 x b gnd gnd sg13_lv_nmos w=0.6u l=0.13u
.ends p4_nand
.subckt p4_nor a b y vdd gnd
XMp1 x a vdd vdd sg13_lv_pmos w=1.2u l=0.13u      ; series pair twice the inverter's pMOS
XMp2 y b x vdd sg13_lv_pmos w=1.2u l=0.13u
XMn1 y a gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMn2 y b gnd gnd sg13_lv_nmos w=0.3u l=0.13u
.ends p4_nor
* flip-flop: master transparent while c is high, slave while c is low, so
* it takes d at c's falling edge; q = d, qb = ~d; rn low (r high): q = 0
.subckt p4_dff d q qb c cb rn r vdd gnd
XT1 d m c cb vdd gnd p4_tg
XI1 m rn mb vdd gnd p4_nand                       ; master loop; reset: mb high, so m low
XI2 mb mf vdd gnd p4_inv
XT2 mf m cb c vdd gnd p4_tg
XT3 mb s cb c vdd gnd p4_tg
XI3 s r q vdd gnd p4_nor                          ; slave loop; reset: q low, so s high
XI4 q qb vdd gnd p4_inv
XT4 qb s c cb vdd gnd p4_tg
.ends p4_dff

.subckt presc4 clk rst_n out state1 state0 vdd gnd
Xic1 clk ckb vdd gnd p4_inv                       ; ckb drives the flops' c: they take d at ckb's
Xic2 ckb ck vdd gnd p4_inv                        ; fall, the rising clk edge
Xir rst_n r vdd gnd p4_inv
Xf0 s1b q0 s0b ckb ck rst_n r vdd gnd p4_dff      ; state0 <= ~state1
Xf1 q0 q1 s1b ckb ck rst_n r vdd gnd p4_dff       ; state1 <= state0
Xo0 s0b state0 vdd gnd p4_inv                     ; static outputs: the logic's inputs
Xo1 s1b state1 vdd gnd p4_inv
XMpo out s1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; out may drive a clock tree: twice the state drive
XMno out s1b gnd gnd sg13_lv_nmos w=0.6u l=0.13u
.ends presc4
