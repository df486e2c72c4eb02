* sampler (behavioural view): bang-bang sampler of kabel-octa
* Same ports as blocks/sampler.sp: d_p d_n ck_p ck_n q_p q_n vcs vcc gnd.
* For closing the loop before transistors: a d_dff samples the sign of
* (d_p - d_n) at each rising crossing of (ck_p - ck_n), with no time offset
* (blocks/sampler.sp: offset_ps -0.004 at tt, -0.68 at slow_hot, +0.40 at
* fast_cold, blk_sampler), and q follows 17 ps after the clock crossing at
* CML levels vcc / vcc-0.3 V with 10 ps ramps. The vcc current is a constant
* 2.0 mA (4.9 mW). Metastability is not modelled; the adc_bridge adds up to
* one time step of timing error.
.subckt sampler d_p d_n ck_p ck_n q_p q_n vcs vcc gnd
Bd dd gnd V = v(d_p) - v(d_n)
Bc cc gnd V = v(ck_p) - v(ck_n)
Aadd [dd] [ddig] bsam_adc
Aadc [cc] [cdig] bsam_adc
Aff ddig cdig NULL NULL qd qbd bsam_dff
Adacp [qd] [q_p] bsam_dac
Adacn [qbd] [q_n] bsam_dac
Icc vcc gnd dc 2.0m
.model bsam_adc adc_bridge (in_low=-1m in_high=1m rise_delay=1f fall_delay=1f)
.model bsam_dff d_dff (clk_delay=1f set_delay=1f reset_delay=1f rise_delay=10p fall_delay=10p)
.model bsam_dac dac_bridge (out_low={vcc-0.3} out_high={vcc} out_undef={vcc-0.15}
+ t_rise=10p t_fall=10p)
.ends sampler
