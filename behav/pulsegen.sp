* pulsegen (behavioural view): injection pulse generator of kabel-octa
* Same ports as blocks/pulsegen.sp:
*   ref_p ref_n en trim3 trim2 trim1 trim0 pls_p pls_n mid_p mid_n vbi vcs vcc gnd
* For closing the loop before transistors. Timing and levels are those of
* blocks/pulsegen.sp at tt (blk_pulsegen, tt), after the output coupling:
* - pls: at each rising crossing of (ref_p - ref_n), a pulse 35.7 ps wide at
*   50%, its 50% rise 8.4 ps after the ref crossing, linear 10 ps ramps; pls_p
*   rises and pls_n falls by 0.55 V from their rest levels about vbi (the
*   coupling holds the mean at vbi: rest at vbi -+ 10 mV). en low (below
*   0.6 V) stops the pulses.
* - mid: +-0.3 V a side about vbi; its rising crossing 26.3 ps after the ref
*   crossing at trim code 1000, 0.35 ps later per code step (higher code,
*   later edge), whatever en is.
* The vcc current is a constant 5.4 mA (13.5 mW). The coupling's tilt and
* start-up, the pulse's shape and the corner moves are not modelled.
.subckt pulsegen ref_p ref_n en trim3 trim2 trim1 trim0 pls_p pls_n mid_p mid_n vbi vcs vcc gnd
Bd dif gnd V = v(ref_p) - v(ref_n)
Be ena gnd V = v(en)
Aadr [dif] [dr] bpg_adc
Aade [ena] [de] bpg_adce
Aa dr da bpg_d2
Ab da db bpg_dw
Anb db dnb bpg_inv
Ax [da dnb de] dx bpg_and
Adx [dx] [xa] bpg_dacp
Am dr dm bpg_dm
Adm [dm] [ya] bpg_dacm
* pulse: xa ramps 0 -> 1 V over 10 ps (the bridges add about 2 ps of latency,
* taken off the d_buffer delays)
Bpp pls_p gnd V = v(vbi) + 0.55*(v(xa) - 0.0175)
Bpn pls_n gnd V = v(vbi) - 0.55*(v(xa) - 0.0175)
* mid: ya ramps over 40 ps; its crossing of th moves 0.35 ps per code
Bth th gnd V = 0.5 + 0.35/40*(8*u(v(trim3)-0.6) + 4*u(v(trim2)-0.6)
+ + 2*u(v(trim1)-0.6) + u(v(trim0)-0.6) - 8)
Bmp mid_p gnd V = v(vbi) + 0.3*tanh((v(ya) - v(th))/0.1)
Bmn mid_n gnd V = v(vbi) - 0.3*tanh((v(ya) - v(th))/0.1)
Icc vcc gnd dc 5.4m
.model bpg_adc adc_bridge (in_low=-1m in_high=1m rise_delay=1f fall_delay=1f)
.model bpg_adce adc_bridge (in_low=0.5 in_high=0.7 rise_delay=1f fall_delay=1f)
.model bpg_d2 d_buffer (rise_delay=1.4p fall_delay=1.4p)
.model bpg_dw d_buffer (rise_delay=34.75p fall_delay=34.75p)
.model bpg_inv d_inverter (rise_delay=1f fall_delay=1f)
.model bpg_and d_and (rise_delay=1f fall_delay=1f)
.model bpg_dacp dac_bridge (out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p)
.model bpg_dm d_buffer (rise_delay=5.3p fall_delay=5.3p)
.model bpg_dacm dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)
.ends pulsegen
