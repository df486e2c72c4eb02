* presc4: CMOS divide-by-4 prescaler, a 2-bit Johnson (Gray) counter (DR-1)
*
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
*
* Sequence of state[1:0] on rising clk edges: 00, 01, 11, 10, 00 (one bit
* changes a step: Gray). All outputs change just after a rising clk edge;
* out and state1 rise on the edge that enters state 11.
*
* Topology: two true-single-phase-clock (TSPC) rising-edge flip-flops of nine
* transistors each, eight with the shared foot (Yuan-Svensson: p-latch,
* precharged n-stage, clocked output stage), each inverting: it gives ~D.
* Flip-flop 0 holds s0b = ~state0, flip-flop 1 holds s1b = ~state1. Inverters make the static outputs:
* state0 = ~s0b, state1 = ~s1b, out = ~s1b (its own inverter, so that the
* load on out does not slow the state bits). Next state: state0 <= ~state1
* (flip-flop 0 samples s1b), state1 <= state0 (flip-flop 1 samples state0).
* The reset acts twice. Two small pMOS pull s0b and s1b high while rst_n is
* low, so that state 00 holds at once and with clk stopped: the output
* stages are dynamic and float while clk is low, and without these pMOS
* the two storage nodes had no DC value (the operating point of blk_deser4
* at slow_cold failed on them, 2026-12-20). And rst_n is an input of the
* first stage of flip-flop 0, which samples s1b AND rst_n, so that a running
* clk re-evaluates the same state 00 and does not fight the pMOS.
* The two second stages share one clocked foot (XMNF): a y can only be
* pulled down through it, and only while clk is high, so sharing it joins
* nothing that must stay apart.
* Dynamic nodes (x, y) hold at most half a clock period (1.1 ns at 460 MHz);
* the storage nodes s0b and s1b are kept by weak feedback from state0 and
* state1 (four keeper MOS), so that every node has a DC value with clk stopped
* (design review F1).
* 31 MOS (the former limit of 28 is exceeded by the four keepers): 26 before;
* the shared foot saves one (design review F11), the two reset pMOS add two,
* the keepers four.

.subckt presc4 clk rst_n out state1 state0 vdd gnd

* ---- shared foot of both second stages ----
XMNF nf clk gnd gnd sg13_lv_nmos w=1u l=0.13u          ; one clocked foot for y0 and y1 (two 0.5 um before):
*                                                      while clk is low it is off and y0, y1 precharge; a
*                                                      y whose x is high joins nf, which only pulls down

* ---- flip-flop 0: samples d0 = s1b & rst_n, output s0b = ~d0 ----
* first stage (p-latch, transparent while clk low): x0 = ~(s1b & rst_n)
XMP01 p01 s1b   vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; pull-up for s1b = 0; two series pMOS want twice the nMOS width
XMP02 p01 rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; pull-up for rst_n = 0 (reset forces x0 high)
XMP03 x0  clk   p01 vdd sg13_lv_pmos w=0.5u l=0.13u   ; latch gate: x0 rises only while clk is low
XMN01 x0  s1b   n01 gnd sg13_lv_nmos w=0.3u l=0.13u   ; series pair of the NAND pull-down, 2x minimum for
XMN02 n01 rst_n gnd gnd sg13_lv_nmos w=0.3u l=0.13u   ; a fall well within half a 560 MHz period
* second stage (precharged high while clk low, evaluates y0 = ~x0 at clk high)
XMP04 y0  clk   vdd vdd sg13_lv_pmos w=0.4u l=0.13u   ; precharge; has a whole half period to charge y0
XMN03 y0  x0    nf  gnd sg13_lv_nmos w=0.5u l=0.13u   ; fast discharge of y0 keeps the output glitch
*                                                      of the third stage short; foot XMNF shared
* third stage (clocked inverter, drives while clk high): s0b = ~y0
XMP05 s0b y0    vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; pull-up, gated by y0 only
XMN05 s0b clk   n03 gnd sg13_lv_nmos w=0.3u l=0.13u   ; pull-down stack kept weaker than the y0 discharge,
XMN06 n03 y0    gnd gnd sg13_lv_nmos w=0.3u l=0.13u   ; so that s0b dips little while y0 falls

* ---- flip-flop 1: samples state0, output s1b = ~state0 ----
XMP11 p11 state0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; as XMP01
XMP13 x1  clk    p11 vdd sg13_lv_pmos w=0.5u l=0.13u  ; as XMP03
XMN11 x1  state0 gnd gnd sg13_lv_nmos w=0.2u l=0.13u  ; single pull-down, half the width of the series pair
XMP14 y1  clk    vdd vdd sg13_lv_pmos w=0.4u l=0.13u  ; as XMP04
XMN13 y1  x1     nf  gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XMN03
XMP15 s1b y1     vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; as XMP05
XMN15 s1b clk    n13 gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN05
XMN16 n13 y1     gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN06

* ---- reset of the storage nodes (DC state 00, also with clk stopped) ----
XMPR0 s0b rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; small: only holds s0b high; while clk runs
*                                                      the first stage already makes s0b high
XMPR1 s1b rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; as XMPR0, for s1b

* ---- keepers of the storage nodes (a DC value for s0b and s1b with clk stopped low) ----
* While clk is low the third stages drive nothing, so s0b and s1b were held only by
* their charge: with clk resting low and rst_n high (the multiplier's operating point)
* their level was set by leakage alone and the whole deck's operating point failed
* (design review F1). Each is now a weak latch with its static inverter (state0, state1):
* a weak pMOS from vdd and a weak nMOS into the third stage's own stack node (n03, n13).
* The nMOS reaches ground only through XMN06/XMN16, i.e. only while y is high: when
* the third stage pulls s0b up (y low) the keeper's pull-down is cut off and does not
* fight it. The pMOS keepers are long and narrow, about a sixth of the stack's
* pull-down, so the clocked pull-down and the reset pMOS override them easily.
XMK0P s0b state0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u  ; keeps s0b high while state0 is low; weak, loses to
*                                                      the XMN05/XMN06 stack within the clk-high half
XMK0N s0b state0 n03 gnd sg13_lv_nmos w=0.15u l=0.5u  ; keeps s0b low while state0 is high; grounded only
*                                                      through XMN06 (y0 high), so no fight with XMP05
XMK1P s1b state1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u  ; as XMK0P, for s1b
XMK1N s1b state1 n13 gnd sg13_lv_nmos w=0.15u l=0.5u  ; as XMK0N, through XMN16; loses to the reset pMOS

* ---- static outputs ----
XMP20 state0 s0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; pMOS twice the nMOS: equal rise and fall
XMN20 state0 s0b gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; drives flip-flop 1 and the logic's input
XMP21 state1 s1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP20
XMN21 state1 s1b gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN20
XMP22 out    s1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; out may drive a clock tree: twice the state drive
XMN22 out    s1b gnd gnd sg13_lv_nmos w=0.6u l=0.13u  ; as XMP22

.ends presc4
