* outbuf (behavioural view): same subcircuit name and ports as blocks/outbuf.sp
* in_p in_n out_p out_n vcs vcc gnd
*
* For closing the loop before transistors. A limiting amplifier: the input
* difference (the real block is AC-coupled, so equal DC on both inputs
* cancels) through tanh, one pole, and a CML output stage of 220 ohm to the
* load, like the transistor block's R_L. Fitted to blk_outbuf at tt (swing
* at 0.3 and 1.0 Vppd within 2%, edges within 1.1 ps): small-signal gain 5
* (k * L), a 4 ps pole, full swing L = 0.55 V per side (1.1 Vppd), input
* capacitance 3.5 fF per side, supply current 3.2 mA from vcc.
* vcs gates the block as the tails do: with vcs below about 0.8 V (reset)
* both outputs sit at vcc and no current is drawn.

.subckt outbuf in_p in_n out_p out_n vcs vcc gnd
.param k=9.1 lsw=0.55 tau=4p rl=220 icc=3.2m cin=3.5f
* tank load of the input
Cinp in_p gnd {cin}
Cinn in_n gnd {cin}
* tail enable from vcs (0 in reset, 1 at vcs = Vbe + 0.3 V)
Ben en gnd V = 0.5*(1+tanh((v(vcs,gnd)-0.8)/0.04))
* limiter and its pole
Blim lim gnd V = tanh({k}*v(in_p,in_n))
Rpl lim y 1k
Cpl y gnd {tau/1k}
* CML outputs: Thevenin of the rppd loads and the switched tail current
Bop opi gnd V = v(vcc,gnd) - v(en)*{lsw}*(1-v(y))/2
Bon oni gnd V = v(vcc,gnd) - v(en)*{lsw}*(1+v(y))/2
Rop opi out_p {rl}
Ron oni out_n {rl}
* supply current of the followers and the tail
Bicc vcc gnd I = v(en)*{icc}
.ends outbuf
