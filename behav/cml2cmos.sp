* cml2cmos, behavioural view (XSPICE bridges + B-source) of
* blocks/cml2cmos.sp: same subcircuit name and ports; out = vdd while
* in_p > in_n, else 0. Delay explicit: 370 ps from the input crossing to
* out at vdd/2, as the transistors at tt (371 ps at 600 mVppd), 40 ps edges.
* For closing the loop before transistors only; vcs and vcc are not used.
.subckt cml2cmos in_p in_n out vcs vcc vdd gnd
Bdif dif gnd V = v(in_p) - v(in_n)
Acmp [dif] [dq] c2c_adc
Adac [dq] [qa] c2c_dac
Bout out gnd V = v(vdd)*v(qa)
.model c2c_adc adc_bridge (in_low=-0.01 in_high=0.01 rise_delay=350p fall_delay=350p)
.model c2c_dac dac_bridge (out_low=0 out_high=1 out_undef=0 t_rise=40p t_fall=40p)
.ends cml2cmos
