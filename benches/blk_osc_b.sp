* kabel-octa development bench: osc_array + coils under ideal pulse injection
* Ideal 35 ps pulses (0.6 Vpp a side around vbi) on the injection pair at
* fref = ftarget/28; fosc free-running near ftarget (band 16, vtune {vt}).
* Reports core 2's rising zero crossing relative to each pulse centre.
.include ../top/coils.sp
.param band=16 vt=0.55 fref=514.0e6 tdel=8.0n
Xosc c0p c0n c1p c1n c2p c2n c3p c3n b0p b0n b1p b1n b2p b2n b3p b3n bt0 bt1 bt2 bt3
+ bd4 bd3 bd2 bd1 bd0 vtune pp pn mp mn rkp rkn en vbb vtn vbi vdd_osc vdd 0 osc_array
Xl c0p c0n c1p c1n c2p c2n c3p c3n b0p b0n b1p b1n b2p b2n b3p b3n vdd_osc bt0 bt1 bt2 bt3 0 coils
Vdd vdd 0 {vdd}
Vdo vdd_osc 0 {vdd}
Ven en 0 {vdd}
Vtune vtune 0 {vt}
Vb4 bd4 0 {vdd*floor(band/16)}
Vb3 bd3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb2 bd2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1 bd1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0 bd0 0 {vdd*(band-2*floor(band/2))}
Ivbb vdd vbbr 0.5m
Xqvbb vbbr vbbr evbb 0 npn13G2 Nx=1
Xrvbb evbb 0 0 rppd w=2u l=3.6u
Evbb vbb 0 vbbr 0 1
Ivbi vdd vbir 0.5m
Xqvbi vbir vbir evbi 0 npn13G2 Nx=1
Xrvbi evbi 0 0 rppd w=2u l=3.6u
Evbi vbi 0 vbir 0 1
Ivtn vdd vtn 0.25m
Xmvtn vtn vtn 0 0 sg13_lv_nmos w=4u l=0.26u
* injection pulses: centre at tdel + 17.5 ps + k/fref
Vpp pp vbi pulse(0 0.3 {tdel} 5p 5p 30p {1/fref})
Vpn pn vbi pulse(0 -0.3 {tdel} 5p 5p 30p {1/fref})
* a kick at 10 ps starts the oscillator
Ik b0p b0n pulse(0 1m 10p 5p 5p 20p 1)
Vmp mp vbi 0
Vmn mn vbi 0
Cl0p b0p 0 40f
Cl0n b0n 0 40f
Cl1p b1p 0 40f
Cl1n b1n 0 40f
Cl2p b2p 0 40f
Cl2n b2n 0 40f
Cl3p b3p 0 40f
Cl3n b3n 0 40f
.options method=trap
.tran 0.7p 30n 0 0.7p
.control
run
let d2 = v(b2p)-v(b2n)
let d0 = v(b0p)-v(b0n)
let d1 = v(b1p)-v(b1n)
let d3 = v(b3p)-v(b3n)
wrdata /tmp/ko/inj_wave.txt d0 d2 d1 d3
.endc
