* div7: HBT CML divide-by-7 of kabel-octa, 3.05-4.08 GHz in (div4's output
* over the oscillator's whole tuning range, 12.2-16.3 GHz: design review,
* F10), 436-582 MHz out.
*
* Ports (in this order):
*   in_p in_n   CML clock from div4, vcc domain (300 mV single-ended, any
*               common mode): AC-coupled inside (cap_cmim) onto the DC level
*               of vcs through rppd.
*   out_p out_n CML at vcc levels (high vcc, low near vcc - 0.3 V), DC-coupled.
*               Duty 3/7 (42.9%): high for 3 input periods of every 7.
*   en          1.2 V CMOS from the logic (crosses rails): DC-coupled to the
*               gate of one nMOS under every tail resistor; gate only.
*               Low: no tail current, both outputs at vcc.
*   vcs         tail bias from the bias block, DC near Vbe + 0.3 V. Loaded by
*               base current and by 11 uA into the clock-offset resistor.
*   vcc         2.5 V rail.   gnd   ground.
*
* Count. Three flip-flops A, B, C (out = A) step through the 7-state cycle
* (CBA) 001 101 100 110 000 010 011; the eighth state 111 goes to 000 in one
* clock, so the count starts from any state. With G = A|B and H = A|C:
*   A+ = ~C & G      B+ = ~(G & H)      C+ = ~B & H
* G and H are two CML OR gates (inputs single-ended against vref, own tails).
* Each master latch takes its two-input function in its track section (two
* inputs in parallel against one vref transistor: a NOR). No 7-state cycle of
* three flip-flops exists with one gate or with gating only merged into the
* latches (exhaustive search of single-level functions); two 2-input gates
* and three merged inputs is the smallest found.
*
* Latches as in div4: the clock pair is the tail (bases at vcs in DC through
* rppd, emitters on one R_E), 0.4 mA at the clock crossing. A 100 kohm rppd
* pulls the in_n side 34 mV below vcs so that the DC operating point is not
* the metastable balanced-clock point of the whole counter (ngspice finds no
* operating point there at slow_hot); it does not move the edges measurably.
* Currents: every latch and both gates at 0.4 mA (0.5 mA in the first cut:
* 11.3 mW at tt with the bias block, over the 11 mW budget). The count's
* slowest path, a slave through a gate into a master, has most of an input
* period (245 ps at 4.08 GHz), so the 20% lower current costs no exactness
* (blk_div at every corner; scratch: exact at 5.5 GHz in, the chain at
* 22 GHz, at slow_hot and slow_cold).
* Devices: 47 npn13G2 + 1 sg13_lv_nmos = 48 (budget 50).
* Power (blk_div, 2026-12-21): 9.3-9.4 mW at tt (budget 11), 11.3-11.5 mW
* at fast_cold (the dividers' notes, second round, section 3).
.subckt div7 in_p in_n out_p out_n en vcs vcc gnd
* ---- clock coupling (3.05-4.08 GHz)
* 200 fF against about 60 fF of six clock bases a side
XCcp in_p kp cap_cmim w=11.5u l=11.5u
XCcn in_n kn cap_cmim w=11.5u l=11.5u
* 3 kohm to vcs: corner 0.2 GHz, 5 mV drop from base current
XRbp vcs kp gnd rppd w=0.5u l=5.56u
XRbn vcs kn gnd rppd w=0.5u l=5.56u
* DC offset of kn: 3 k / 103 k of vcs, 34 mV
XRoff kn gnd gnd rppd w=0.5u l=194.3u
* ---- vref = vcc - 0.15 V, the threshold of the single-ended inputs:
* 3 k over 47 k, 50 uA; decoupled by 216 fF
XRv1 vcc vref gnd rppd w=0.5u l=5.56u
XRv2 vref gnd gnd rppd w=0.5u l=91.2u
XCv vref gnd cap_cmim w=12u l=12u
* ---- gate G = A|B; gn = ~G (the vref side needs no load)
* 750 ohm load with a 0.4 mA tail: 0.3 V swing
XRg vcc gn gnd rppd w=1u l=2.645u
XQg1 gn out_p eg gnd npn13G2 Nx=1
XQg2 gn bp eg gnd npn13G2 Nx=1
XQg3 vcc vref eg gnd npn13G2 Nx=1
* tail: Nx=1 at 0.4 mA, R_E 750 ohm (0.3 V)
XQg4 eg vcs tg gnd npn13G2 Nx=1
XReg tg sw gnd rppd w=1u l=2.645u
* ---- gate H = A|C; hn = ~H
XRh vcc hn gnd rppd w=1u l=2.645u
XQh1 hn out_p eh gnd npn13G2 Nx=1
XQh2 hn cp eh gnd npn13G2 Nx=1
XQh3 vcc vref eh gnd npn13G2 Nx=1
XQh4 eh vcs th gnd npn13G2 Nx=1
XReh th sw gnd rppd w=1u l=2.645u
* ---- master A: D = ~C & G = NOR(C, ~G), on map; transparent while in_p high
* 625 ohm loads: 0.3 V swing with the 0.4 mA latch current and its overshoot
* (R_L/R_E = 0.83 as in the first cut)
XRmap vcc map gnd rppd w=1u l=2.159u
XRman vcc man gnd rppd w=1u l=2.159u
* Nx=1 throughout the latches (0.2-0.4 mA per unit)
XQa1 map cp eat gnd npn13G2 Nx=1
XQa2 map gn eat gnd npn13G2 Nx=1
XQa3 man vref eat gnd npn13G2 Nx=1
XQa4 man map eah gnd npn13G2 Nx=1
XQa5 map man eah gnd npn13G2 Nx=1
XQa6 eat kp ta gnd npn13G2 Nx=1
XQa7 eah kn ta gnd npn13G2 Nx=1
* R_E 750 ohm: 0.3 V / 0.4 mA
XRea ta sw gnd rppd w=1u l=2.645u
* ---- slave A: transparent while in_n high, drives out_p/out_n
XRsap vcc out_p gnd rppd w=1u l=2.159u
XRsan vcc out_n gnd rppd w=1u l=2.159u
XQa8 out_n map esat gnd npn13G2 Nx=1
XQa9 out_p man esat gnd npn13G2 Nx=1
XQa10 out_n out_p esah gnd npn13G2 Nx=1
XQa11 out_p out_n esah gnd npn13G2 Nx=1
XQa12 esat kn tsa gnd npn13G2 Nx=1
XQa13 esah kp tsa gnd npn13G2 Nx=1
XResa tsa sw gnd rppd w=1u l=2.645u
* ---- master B: D = ~(G & H); NOR(~G, ~H) = ~D lands on mbn
XRmbp vcc mbp gnd rppd w=1u l=2.159u
XRmbn vcc mbn gnd rppd w=1u l=2.159u
XQb1 mbn gn ebt gnd npn13G2 Nx=1
XQb2 mbn hn ebt gnd npn13G2 Nx=1
XQb3 mbp vref ebt gnd npn13G2 Nx=1
XQb4 mbn mbp ebh gnd npn13G2 Nx=1
XQb5 mbp mbn ebh gnd npn13G2 Nx=1
XQb6 ebt kp tb gnd npn13G2 Nx=1
XQb7 ebh kn tb gnd npn13G2 Nx=1
XReb tb sw gnd rppd w=1u l=2.645u
* ---- slave B
XRsbp vcc bp gnd rppd w=1u l=2.159u
XRsbn vcc bn gnd rppd w=1u l=2.159u
XQb8 bn mbp esbt gnd npn13G2 Nx=1
XQb9 bp mbn esbt gnd npn13G2 Nx=1
XQb10 bn bp esbh gnd npn13G2 Nx=1
XQb11 bp bn esbh gnd npn13G2 Nx=1
XQb12 esbt kn tsb gnd npn13G2 Nx=1
XQb13 esbh kp tsb gnd npn13G2 Nx=1
XResb tsb sw gnd rppd w=1u l=2.645u
* ---- master C: D = ~B & H = NOR(B, ~H), on mcp
XRmcp vcc mcp gnd rppd w=1u l=2.159u
XRmcn vcc mcn gnd rppd w=1u l=2.159u
XQc1 mcp bp ect gnd npn13G2 Nx=1
XQc2 mcp hn ect gnd npn13G2 Nx=1
XQc3 mcn vref ect gnd npn13G2 Nx=1
XQc4 mcn mcp ech gnd npn13G2 Nx=1
XQc5 mcp mcn ech gnd npn13G2 Nx=1
XQc6 ect kp tc gnd npn13G2 Nx=1
XQc7 ech kn tc gnd npn13G2 Nx=1
XRec tc sw gnd rppd w=1u l=2.645u
* ---- slave C
XRscp vcc cp gnd rppd w=1u l=2.159u
XRscn vcc cn gnd rppd w=1u l=2.159u
XQc8 cn mcp esct gnd npn13G2 Nx=1
XQc9 cp mcn esct gnd npn13G2 Nx=1
XQc10 cn cp esch gnd npn13G2 Nx=1
XQc11 cp cn esch gnd npn13G2 Nx=1
XQc12 esct kn tsc gnd npn13G2 Nx=1
XQc13 esch kp tsc gnd npn13G2 Nx=1
XResc tsc sw gnd rppd w=1u l=2.645u
* ---- enable: one switch under all eight R_E; 200 um for about 9 mV at
* 3.7 mA (3% of the R_E drop)
XMen sw en gnd gnd sg13_lv_nmos w=200u l=0.13u ng=40
.ends div7
