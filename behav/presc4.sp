* presc4 (behavioural view): divide-by-4 Johnson (Gray) counter, same ports
* and same function as blocks/presc4.sp, for closing the loop before the
* transistors. XSPICE digital models with explicit delays (none left at the
* 1 ns default): inputs through adc_bridge at vdd/2, outputs through
* dac_bridge (0 / vdd, 20 ps edges). The clock-to-output delay of 150 ps
* is the one blk_presc4 measured at tt; it is not modelled over corners.
*
* Ports: clk rst_n out state1 state0 vdd gnd (vdd and gnd are not used:
* the bridges take their levels from the corner's vdd parameter and node 0).
* Next state on a rising clk edge: state0 <= ~state1 & rst_n, state1 <= state0;
* out = state1. Sequence 00, 01, 11, 10; rst_n low gives 00 within two edges.

.subckt presc4 clk rst_n out state1 state0 vdd gnd
.model p4_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model p4_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model p4_ff d_dff(clk_delay=130p set_delay=130p reset_delay=130p ic=0 rise_delay=1p fall_delay=1p)
.model p4_inv d_inverter(rise_delay=1p fall_delay=1p)
.model p4_and d_and(rise_delay=1p fall_delay=1p)
Ain [clk rst_n] [dclk drst] p4_in
Ainv ds1 ds1b p4_inv
Aand [ds1b drst] dd0 p4_and
Aff0 dd0 dclk nul0 nul1 ds0 ds0b p4_ff
Aff1 ds0 dclk nul0 nul1 ds1 ds1bq p4_ff
Aout [ds1 ds1 ds0] [out state1 state0] p4_out
.ends presc4
