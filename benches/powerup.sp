* kabel-octa bench powerup: the reference path from zero volts (DR-6)
*
* por, bias, refbuf, the reference's cml2cmos and presc4 with both rails
* ramped from 0 V to their corner values in 200 ns, the reference (50 ohm,
* 0.8 Vppd, 500 MHz) present from the start. The bias block starts by its
* own start-up (it has no reset: design review F1), and the power-on reset
* must release the prescaler by itself, so that CLK125, the logic's clock,
* starts with no help from the logic (which has none yet).
* Figures: por_rise_ns (por_n crosses vdd/2), clk125_first_ns (CLK125's
* first rising edge after por_n has risen: an edge while the prescaler is
* still in reset would not be the clock's start), clk125_period_ns (over its
* next four edges; 8 ns when
* it divides the reference by 4), vcs_final (the CML bias at the end).
Xpor vdd vcc por_n 0 por
Xbias vcs vbb vbi vtn vdd vcc 0 bias
Xref inp inn ref_p ref_n vcs vcc 0 refbuf
Xccr ref_p ref_n ref500 vcs vcc vdd 0 cml2cmos
Xprr ref500 por_n clk125 rs1 rs0 vdd 0 presc4
* the loads the reference path drives in the whole deck: the pulse
* generator's inputs (30 fF a side, a margin over its followers), the
* deserialiser's clock and the pulse generator's skip retiming on ref500
* (10 fF)
Cl1 ref_p 0 30f
Cl2 ref_n 0 30f
Cl3 ref500 0 10f
Cl4 clk125 0 10f
Vdd vdd 0 pwl(0 0 200n {vdd})
Vcc vcc 0 pwl(0 0 200n {vcc})
Vrp srp 0 pulse(1.05 1.45 1n 66.7p 66.7p 933.3p 2n)
Vrn srn 0 pulse(1.45 1.05 1n 66.7p 66.7p 933.3p 2n)
Rrp srp inp 50
Rrn srn inn 50
.options method=trap
.tran 10p 1.2u 0 10p uic
.control
run
meas tran por_rise when v(por_n)=0.6 rise=1
meas tran clk_first when v(clk125)=0.6 rise=1 td=$&por_rise
meas tran clk_fifth when v(clk125)=0.6 rise=5 td=$&por_rise
meas tran vcs_final find v(vcs) at=1.19u
let por_rise_ns = por_rise*1e9
let clk125_first_ns = clk_first*1e9
let clk125_period_ns = (clk_fifth-clk_first)/4*1e9
print por_rise_ns clk125_first_ns clk125_period_ns
.endc
