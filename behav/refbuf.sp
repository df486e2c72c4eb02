* refbuf (behavioural view): reference buffer of kabel-octa
* Same ports as blocks/refbuf.sp: inp inn ref_p ref_n vcs vcc gnd.
* For closing the loop before transistors. The pads see the 2 x 50 ohm
* termination; ref = sign of (inp - inn), CML levels vcc / vcc-0.3 V with
* linear 10 ps ramps, crossing about 7 ps after the pads (blocks/refbuf.sp at
* tt: delay 6.9 ps, 20-80% edge 9.7 ps; blk_refbuf, tt). The vcc current is
* a constant 3.1 mA (7.7 mW).
* The input coupling's start-up and tilt are not modelled; vcs is not loaded.
.subckt refbuf inp inn ref_p ref_n vcs vcc gnd
Rtp inp ctr 50
Rtn inn ctr 50
Cctr ctr gnd 1p
Bd dif gnd V = v(inp) - v(inn)
Aadc [dif] [dref] bref_adc
Abuf dref drefd bref_buf
Ainv dref drefn bref_inv
Adacp [drefd] [ref_p] bref_dac
Adacn [drefn] [ref_n] bref_dac
Icc vcc gnd dc 3.1m
.model bref_adc adc_bridge (in_low=-1m in_high=1m rise_delay=1f fall_delay=1f)
.model bref_buf d_buffer (rise_delay=1f fall_delay=1f)
.model bref_inv d_inverter (rise_delay=1f fall_delay=1f)
.model bref_dac dac_bridge (out_low={vcc-0.3} out_high={vcc} out_undef={vcc-0.15}
+ t_rise=10p t_fall=10p)
.ends refbuf
