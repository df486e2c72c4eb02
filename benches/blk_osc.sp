* kabel-octa development bench: osc_array with the coils, free-running
* Stand-ins (bench only): bias by ideal references (vbb = Vbe + 0.25 V of a
* unit npn at 0.5 mA; vtn from a 0.25 mA nMOS reference), 40 fF a side on
* each base for the three buffers that will tap it. Kick on core 0 at t=0.
.include ../top/coils.sp
.param band=16 vt=0.6 kick=2m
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
* bias stand-ins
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
* injection and replica held at rest
Vpp pp vbi 0
Vpn pn vbi 0
Vmp mp vbi 0
Vmn mn vbi 0
* buffer loads
Cl0p b0p 0 40f
Cl0n b0n 0 40f
Cl1p b1p 0 40f
Cl1n b1n 0 40f
Cl2p b2p 0 40f
Cl2n b2n 0 40f
Cl3p b3p 0 40f
Cl3n b3n 0 40f
Ik c0p c0n pulse(0 {kick} 10p 5p 5p 20p 1)
.options method=trap
.tran 0.5p 5n 0 0.5p
.control
run
let d0 = v(b0p)-v(b0n)
let d1 = v(b1p)-v(b1n)
let d2 = v(b2p)-v(b2n)
let d3 = v(b3p)-v(b3n)
meas tran ta when d0=0 rise=40
meas tran tb when d0=0 rise=60
let freq_ghz = 20/(tb-ta)/1e9
meas tran t1 when d1=0 rise=40
meas tran t2 when d2=0 rise=40
meas tran t3 when d3=0 rise=40
let per = (tb-ta)/20
let lag1 = ((t1-ta)/per - floor((t1-ta)/per + 0.5))*360
let lag2 = ((t2-t1)/per - floor((t2-t1)/per + 0.5))*360
let lag3 = ((t3-t2)/per - floor((t3-t2)/per + 0.5))*360
meas tran bpp pp d0 from=4n to=5n
meas tran cpp pp v(c0p) from=4n to=5n
meas tran idd avg i(vdo) from=4n to=5n
let i_osc_ma = -idd*1000
print freq_ghz lag1 lag2 lag3 i_osc_ma
.endc
