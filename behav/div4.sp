* div4, behavioural view (XSPICE digital + B-sources) of blocks/div4.sp:
* same subcircuit name and ports, divide-by-4 of the differential input,
* outputs at CML levels (vcc / vcc - 0.3 V), both at vcc while en is low.
* As in the transistors, the output moves after the falling crossing of
* in_p - in_n (the slaves are transparent while in_n is high). Delays are set
* explicitly: falling input crossing to output crossing about 20 ps, as the
* transistors at tt (19 ps, 14 GHz). For closing the loop before transistors
* only; vcs is not used.
.subckt div4 in_p in_n out_p out_n en vcs vcc gnd
Bdif dif gnd V = v(in_n) - v(in_p)
Ack [dif] [ck] div4_adc_in
Aen [en] [den] div4_adc_en
Aenb den denb div4_inv
* two toggle stages, held reset while en is low
Aff1 q1b ck null denb q1 q1b div4_dff
Aff2 q2b q1 null denb q2 q2b div4_dff
Adac [q2 den] [qa ena] div4_dac
Bop out_p gnd V = v(vcc) - 0.3*v(ena)*(1 - v(qa))
Bon out_n gnd V = v(vcc) - 0.3*v(ena)*v(qa)
.model div4_adc_in adc_bridge (in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model div4_adc_en adc_bridge (in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model div4_inv d_inverter (rise_delay=1p fall_delay=1p)
.model div4_dff d_dff (clk_delay=8p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model div4_dac dac_bridge (out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p)
.ends div4
