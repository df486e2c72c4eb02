* bias (behavioural view): same subcircuit name and ports as blocks/bias.sp
* por_n vcs vbb vbi vtn vdd vcc gnd
*
* For closing the loop before transistors. Each output is an ideal copy of a
* kit replica, gated by por_n (all outputs 0 V while por_n is low), behind a
* small resistance onto the transistor block's decoupling:
*   vcs  the tail-bias stand-in of the block conventions (a fixed 0.5 mA into
*        a diode-connected npn13G2 over 600 ohm of rppd: Vbe + 0.3 V),
*        through 2.5 ohm onto 3 pF. Unlike the transistor block, its 0.3 V
*        is a fixed current into rppd, so it follows the rppd corner
*        (+-10%) instead of staying 0.3 V.
*   vbb  Vbe of a diode-connected npn13G2 (Nx=1) at 0.5 mA plus an ideal
*        0.25 V, through 0.1 ohm onto 2 pF (the transistor block: 0.03-0.18
*        ohm at DC, 1.6-5.5 ohm up to 1 GHz). The current that vbb sources
*        is drawn from vcc, as the follower does.
*   vbi  vbb through 50 ohm onto 4 pF, as in the transistor block.
*   vtn  the gate voltage at which a w=4u l=0.26u sg13_lv_nmos with its drain
*        at 0.25 V carries 0.25 mA (the transistor block's cascoded
*        reference), through 500 ohm onto 2 pF.
* Difference from the transistor block: the reference currents here are
* ideal, so vbb has no rppd-sheet term (the block's replica current moves
* +-10% with the sheet, about +-3 mV on vbb) and the sink current set by vtn
* does not track the CML tails; no temperature drift of the 0.25 V.
* Supply currents, on only while por_n is high: vcc 1.4 mA (vcs loop 0.76 mA,
* vbb's bleed and second stage 0.63 mA) plus vbb's load; vdd 1.75 mA (the vtn
* reference 0.75 mA, vbb's replica and pull-up 1.0 mA): the transistor block
* at tt.

.subckt bias por_n vcs vbb vbi vtn vdd vcc gnd
Ben en gnd V = 0.5*(1+tanh((v(por_n,gnd)-0.6)/0.03))
* vcs
Iref gnd ref 0.5m
Xd ref ref nd gnd npn13G2 Nx=1
Xr nd gnd gnd rppd w=1u l=2.065u
Bbuf vi gnd V = v(ref,gnd)*v(en)
Rout vi vcs 2.5
Cdec vcs gnd 3p
* vbb and vbi
Ibr gnd rb 0.5m
Xbr rb rb nb gnd npn13G2 Nx=1
Vbr nb gnd 0.25
Bbb bi gnd V = v(rb,gnd)*v(en)
Vbs bi bo 0
Rbb bo vbb 0.1
Cbb vbb gnd 2p
Rbi vbb vbi 50
Cbi vbi gnd 4p
* the current vbb sources comes from vcc
Bbl vcc gnd I = max(i(Vbs), 0)
* vtn: 0.25 mA into the drain td of Xtr; Btg moves the gate tg until td sits
* at 0.25 V (gain 100, bounded to 0.2-1.2 V): td = 0.25 V within 1 mV
Itd gnd td 0.25m
Xtr td tg gnd gnd sg13_lv_nmos w=4u l=0.26u
Btg tg0 gnd V = 0.7 + 0.5*tanh(200*(v(td,gnd)-0.25))
Rtg tg0 tg 1k
Ctg tg gnd 1p
Ctd td gnd 1p
Btn ti gnd V = v(tg,gnd)*v(en)
Rtn ti vtn 500
Ctn vtn gnd 2p
* supply currents of the block itself
Bicc vcc gnd I = 1.39m*v(en)
Bidd vdd gnd I = 1.75m*v(en)
.ends bias
