* tapbuf (behavioural view): same subcircuit name and ports as blocks/tapbuf.sp
* in_p in_n out_p out_n vcs vcc gnd
*
* For closing the loop before transistors. A limiting amplifier: the input
* difference (the real block is AC-coupled) through tanh, one pole, and a
* CML output stage of 320 ohm to the load, like the transistor block's R_L.
* Fitted to blk_tapbuf at tt (swing at 0.3 and 1.0 Vppd within 2%): k * L
* = 2.7, full swing L = 0.48 V per side, a 3 ps pole, input 8.5 fF per side
* with a 3.9 kohm loss per side (AC-coupled, as the real bias resistors
* are), supply current 1.55 mA.
* vcs gates the block as the tails do.

.subckt tapbuf in_p in_n out_p out_n vcs vcc gnd
.param k=5.6 lsw=0.48 tau=3p rl=320 icc=1.55m cin=8.5f rpar=3.9k
* tank load of the input: capacitance and the bias resistors' loss
Cinp in_p gnd {cin}
Cinn in_n gnd {cin}
Cap in_p lp 1p
Rlp lp gnd {rpar}
Can in_n ln 1p
Rln ln gnd {rpar}
Ben en gnd V = 0.5*(1+tanh((v(vcs,gnd)-0.8)/0.04))
Blim lim gnd V = tanh({k}*v(in_p,in_n))
Rpl lim y 1k
Cpl y gnd {tau/1k}
Bop opi gnd V = v(vcc,gnd) - v(en)*{lsw}*(1-v(y))/2
Bon oni gnd V = v(vcc,gnd) - v(en)*{lsw}*(1+v(y))/2
Rop opi out_p {rl}
Ron oni out_n {rl}
Bicc vcc gnd I = v(en)*{icc}
.ends tapbuf
