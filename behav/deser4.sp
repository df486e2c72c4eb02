* deser4 (behavioural view): 1-to-4 deserialiser, same ports and function as
* blocks/deser4.sp, for closing the loop before the transistors. XSPICE
* digital models with explicit delays (none left at the 1 ns default):
* inputs through adc_bridge at vdd/2, outputs through dac_bridge (0 / vdd,
* 20 ps edges).
*
* Ports: d clk500 clk125 q3 q2 q1 q0 vdd gnd (vdd and gnd not used).
* d is sampled on each falling clk500 edge into a 4-bit shift register;
* on each falling clk125 edge the register is copied to q (q0 the newest,
* q3 the oldest). Delays: 240 ps from the falling clk125 edge to q (from
* blk_deser4 at tt: q changes 3.74 ns before a rising clk125 edge that comes
* 3.98 ns after the falling one); 100 ps in the shift register, assumed, not
* measured (it only needs to be well inside the 1 ns half period). Not
* modelled over corners.

.subckt deser4 d clk500 clk125 q3 q2 q1 q0 vdd gnd
.model ds_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model ds_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model ds_sh d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=1p fall_delay=1p)
.model ds_ld d_dff(clk_delay=240p set_delay=240p reset_delay=240p ic=0 rise_delay=1p fall_delay=1p)
.model ds_inv d_inverter(rise_delay=1p fall_delay=1p)
Ain [d clk500 clk125] [dd dc5 dc1] ds_in
Ainv5 dc5 dc5b ds_inv
Ainv1 dc1 dc1b ds_inv
Ash0 dd  dc5b nul0 nul1 s0 s0b ds_sh
Ash1 s0  dc5b nul0 nul1 s1 s1b ds_sh
Ash2 s1  dc5b nul0 nul1 s2 s2b ds_sh
Ash3 s2  dc5b nul0 nul1 s3 s3b ds_sh
Ald0 s0  dc1b nul0 nul1 l0 l0b ds_ld
Ald1 s1  dc1b nul0 nul1 l1 l1b ds_ld
Ald2 s2  dc1b nul0 nul1 l2 l2b ds_ld
Ald3 s3  dc1b nul0 nul1 l3 l3b ds_ld
Aout [l3 l2 l1 l0] [q3 q2 q1 q0] ds_out
.ends deser4
