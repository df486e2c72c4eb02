* div7, behavioural view (XSPICE digital + B-sources) of blocks/div7.sp:
* same subcircuit name, ports and count as the transistors: flip-flops A, B,
* C with G = A|B, H = A|C, A+ = ~C & G, B+ = ~(G & H), C+ = ~B & H; out = A,
* duty 3/7; reset to 000 (in the cycle) while en is low, outputs then both at
* vcc. As in the transistors, the output moves after the falling crossing of
* in_p - in_n. Delays explicit: about 15 ps from that crossing to the output
* crossing, as the transistors at tt (11 ps); the gates' 20 ps stay well
* inside a clock period. For closing the loop before transistors only; vcs
* is not used.
.subckt div7 in_p in_n out_p out_n en vcs vcc gnd
Bdif dif gnd V = v(in_n) - v(in_p)
Ack [dif] [ck] div7_adc_in
Aen [en] [den] div7_adc_en
Aenb den denb div7_inv
Ag [qa qb] g div7_or
Ah [qa qc] h div7_or
Ada [qcb g] da div7_and
Adb [g h] db div7_nand
Adc [qbb h] dc div7_and
Affa da ck null denb qa qab div7_dff
Affb db ck null denb qb qbb div7_dff
Affc dc ck null denb qc qcb div7_dff
Adac [qa den] [xa ena] div7_dac
Bop out_p gnd V = v(vcc) - 0.3*v(ena)*(1 - v(xa))
Bon out_n gnd V = v(vcc) - 0.3*v(ena)*v(xa)
.model div7_adc_in adc_bridge (in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model div7_adc_en adc_bridge (in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model div7_inv d_inverter (rise_delay=1p fall_delay=1p)
.model div7_or d_or (rise_delay=20p fall_delay=20p)
.model div7_and d_and (rise_delay=1p fall_delay=1p)
.model div7_nand d_nand (rise_delay=1p fall_delay=1p)
.model div7_dff d_dff (clk_delay=10p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
.model div7_dac dac_bridge (out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p)
.ends div7
