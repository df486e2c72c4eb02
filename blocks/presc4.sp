* presc4: CMOS divide-by-4 prescaler, a 2-bit Johnson (Gray) counter (DR-1)
*
* Ports (in this order):
*   clk     in   500 MHz CMOS clock, 0 / vdd (good from 460 to 560 MHz)
*   rst_n   in   CMOS, 0 / vdd; low: the counter is forced to state 00 on the
*                next two rising clk edges and holds it (a synchronous reset:
*                it needs clk running, as it is at power-up: por enables the
*                reference path first, DR-6)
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
* transistors each (Yuan-Svensson: p-latch, precharged n-stage, clocked
* output stage), each inverting: it gives ~D. Flip-flop 0 holds s0b = ~state0,
* flip-flop 1 holds s1b = ~state1. Inverters make the static outputs:
* state0 = ~s0b, state1 = ~s1b, out = ~s1b (its own inverter, so that the
* load on out does not slow the state bits). Next state: state0 <= ~state1
* (flip-flop 0 samples s1b), state1 <= state0 (flip-flop 1 samples state0).
* The reset is an input of the first stage of flip-flop 0: it samples
* s1b AND rst_n, so rst_n low gives state0 = 0, then state1 = 0.
* Dynamic nodes hold at most half a clock period (1.1 ns at 460 MHz).
* 26 MOS (limit 28).

.subckt presc4 clk rst_n out state1 state0 vdd gnd

* ---- flip-flop 0: samples d0 = s1b & rst_n, output s0b = ~d0 ----
* first stage (p-latch, transparent while clk low): x0 = ~(s1b & rst_n)
XMP01 p01 s1b   vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; pull-up for s1b = 0; two series pMOS want twice the nMOS width
XMP02 p01 rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; pull-up for rst_n = 0 (reset forces x0 high)
XMP03 x0  clk   p01 vdd sg13_lv_pmos w=0.5u l=0.13u   ; latch gate: x0 rises only while clk is low
XMN01 x0  s1b   n01 gnd sg13_lv_nmos w=0.3u l=0.13u   ; series pair of the NAND pull-down, 2x minimum for
XMN02 n01 rst_n gnd gnd sg13_lv_nmos w=0.3u l=0.13u   ; a fall well within half a 560 MHz period
* second stage (precharged high while clk low, evaluates y0 = ~x0 at clk high)
XMP04 y0  clk   vdd vdd sg13_lv_pmos w=0.4u l=0.13u   ; precharge; has a whole half period to charge y0
XMN03 y0  x0    n02 gnd sg13_lv_nmos w=0.5u l=0.13u   ; fast discharge of y0 keeps the output glitch
XMN04 n02 clk   gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; of the third stage short
* third stage (clocked inverter, drives while clk high): s0b = ~y0
XMP05 s0b y0    vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; pull-up, gated by y0 only
XMN05 s0b clk   n03 gnd sg13_lv_nmos w=0.3u l=0.13u   ; pull-down stack kept weaker than the y0 discharge,
XMN06 n03 y0    gnd gnd sg13_lv_nmos w=0.3u l=0.13u   ; so that s0b dips little while y0 falls

* ---- flip-flop 1: samples state0, output s1b = ~state0 ----
XMP11 p11 state0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; as XMP01
XMP13 x1  clk    p11 vdd sg13_lv_pmos w=0.5u l=0.13u  ; as XMP03
XMN11 x1  state0 gnd gnd sg13_lv_nmos w=0.2u l=0.13u  ; single pull-down, half the width of the series pair
XMP14 y1  clk    vdd vdd sg13_lv_pmos w=0.4u l=0.13u  ; as XMP04
XMN13 y1  x1     n12 gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XMN03
XMN14 n12 clk    gnd gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XMN04
XMP15 s1b y1     vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; as XMP05
XMN15 s1b clk    n13 gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN05
XMN16 n13 y1     gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN06

* ---- static outputs ----
XMP20 state0 s0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; pMOS twice the nMOS: equal rise and fall
XMN20 state0 s0b gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; drives flip-flop 1 and the logic's input
XMP21 state1 s1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XMP20
XMN21 state1 s1b gnd gnd sg13_lv_nmos w=0.3u l=0.13u  ; as XMN20
XMP22 out    s1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; out may drive a clock tree: twice the state drive
XMN22 out    s1b gnd gnd sg13_lv_nmos w=0.6u l=0.13u  ; as XMP22

.ends presc4
