* kabel-octa: the oscillator, the level above osc_array
*
* osc_array (the drawn cell), its coils, the eight output buffers and the tap
* buffers of the four cores. Each core drives two outbufs and one tapbuf, so
* that all cores load alike; every buffer is AC-coupled inside (DR-4).
* Buffer k gives phase 45k degrees (core k+1 lags core k by 45 degrees):
* buffers 0-3 take cores 0-3, buffers 4-7 take cores 0-3 swapped.
* tapbuf 0 (core 0) feeds the divider, tapbuf 3 (core 3) feeds the sampler;
* tapbufs 1 and 2 drive dummy loads like those two. Core 3, not core 2: the
* transistor injection locks core 2's fall 8.6 ps before the pulse centre
* (not on it, as the plan's current-pulse picture has it), and with the
* paths' delays the sampler's data from core 2 would cross 6.7 ps before
* its clock, beyond the replica trim's +-2.6 ps; core 3 crosses 8.9 ps
* later, 2.2 ps after the clock, inside it (loop bench's pre-run, tt,
* 2026-12-20; doc/failures.md).
* The blocks come from blocks/ (through the bench's netlist); this file only
* wires them. Loads of the serializer (15 fF a side) belong to the bench.
*
* Ports: o0p o0n ... o7p o7n   output phases 0..7 (CML on vcc)
*        t0p t0n               core 0's tap, to div4
*        tsp tsn               core 3's tap, to the sampler's data input
*        band4..band0 vtune pls0p pls0n pls1p pls1n pls2p pls2n pls3p pls3n mid_p mid_n rk_p rk_n en
*        vbb vtn vbi vcs vdd_osc vdd vcc gnd
.include coils.sp
.subckt oscillator o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n
+ t0p t0n tsp tsn band4 band3 band2 band1 band0 vtune pls0p pls0n pls1p pls1n pls2p pls2n pls3p pls3n mid_p mid_n rk_p rk_n en
+ vbb vtn vbi vcs vdd_osc vdd vcc gnd
Xarr c0p c0n c1p c1n c2p c2n c3p c3n b0p b0n b1p b1n b2p b2n b3p b3n bt0 bt1 bt2 bt3
+ band4 band3 band2 band1 band0 vtune pls0p pls0n pls1p pls1n pls2p pls2n pls3p pls3n mid_p mid_n rk_p rk_n en vbb vtn vbi
+ vdd_osc vdd gnd osc_array
Xcoil c0p c0n c1p c1n c2p c2n c3p c3n b0p b0n b1p b1n b2p b2n b3p b3n vdd_osc bt0 bt1 bt2 bt3 gnd coils
* output buffers
Xo0 b0p b0n o0p o0n vcs vcc gnd outbuf
Xo1 b1p b1n o1p o1n vcs vcc gnd outbuf
Xo2 b2p b2n o2p o2n vcs vcc gnd outbuf
Xo3 b3p b3n o3p o3n vcs vcc gnd outbuf
Xo4 b0n b0p o4p o4n vcs vcc gnd outbuf
Xo5 b1n b1p o5p o5n vcs vcc gnd outbuf
Xo6 b2n b2p o6p o6n vcs vcc gnd outbuf
Xo7 b3n b3p o7p o7n vcs vcc gnd outbuf
* tap buffers, one on each core
Xt0 b0p b0n t0p t0n vcs vcc gnd tapbuf
Xt1 b1p b1n t1p t1n vcs vcc gnd tapbuf
Xt2 b2p b2n t2p t2n vcs vcc gnd tapbuf
Xt3 b3p b3n tsp tsn vcs vcc gnd tapbuf
* dummy loads of tapbufs 1 and 2, like the divider and sampler inputs
Xdl1p t1p gnd cap_cmim w=3.5u l=3.5u
Xdl1n t1n gnd cap_cmim w=3.5u l=3.5u
Xdl2p t2p gnd cap_cmim w=3.5u l=3.5u
Xdl2n t2n gnd cap_cmim w=3.5u l=3.5u
* (about 20 fF a side)
.ends oscillator
