* kabel-octa: the whole multiplier, every analog block, wired
*
* The logic (rtl/kabel_ctrl.sv) sits beside this subcircuit in the deck, in
* ngspice's d_cosim behind one input vector and one output vector; its ports
* here are analog nodes at 1.2 V CMOS levels:
*   from the logic: band4..band0, dac7..dac0, osc_en, inj_en
*   to the logic:   por_n (its reset), clk125 (CLK125), div125 (DIV125),
*                   ds1 ds0 (the divider prescaler's Gray state), bb3..bb0
*   from the host:  trim6..trim0, the replica edge's trim (a register of the
*                   next logic issue; the bench ties it)
*   inj_skip        a level from the 125 MHz logic; the pulse generator
*                   retimes it and drops the first pulse after it rises (F18)
* Signal path (architecture, section Signal flow):
*   refbuf -> pulsegen -> four pulses on rest levels, T0/8 apart ->
*          osc_array's injection pair on each core (one pulse generator:
*          design review F2, F3; injection in the ring's own mode: F20)
*   pulsegen's mid-pulse edge (it runs with injection off) -> replica
*          injection stage in osc_array -> fifth tapbuf -> sampler clock (DR-3)
*   core 3's tapbuf, inverted -> sampler data: at lock its rising crossing
*          meets the sampler's clock within the trim's range
*          (top/oscillator.sp)
*   core 0's tapbuf -> div4 -> div7 -> cml2cmos -> presc4 -> DIV125, state
*   refbuf -> cml2cmos -> presc4 -> CLK125 (and the pulse generator's skip
*          retiming);  sampler -> cml2cmos -> deser4
*   logic -> dac -> vtune;  por -> presc4 and deser4 resets and the logic's
*          reset only (F1); the bias block has no reset and starts by its own
*          start-up
* Rails: vdd (1.2 V), vdd_osc (1.2 V, the oscillator's own pin) and vcc
* (2.5 V) come from the bench through its bond-wire models; on-die decap is
* here (DR-11). Each block's supply passes a 0 V source, a current probe for
* the power by block (DR-13): i(v.<instance>.vp...) in the bench.
*
* Ports: inp inn                      reference pads (driven through 50 ohm)
*        o0p o0n ... o7p o7n          the eight phases (CML on vcc)
*        band4..band0 dac7..dac0 osc_en inj_en inj_skip trim6..trim0
*        por_n clk125 div125 ds1 ds0 bb3 bb2 bb1 bb0
*        vtune                        the varactor control (a probe; benches
*                                     may force it while the loop is open)
*        vdd vcc vdd_osc gnd
.include oscillator.sp
.subckt kabel_octa inp inn o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n
+ band4 band3 band2 band1 band0 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 osc_en inj_en
+ inj_skip trim6 trim5 trim4 trim3 trim2 trim1 trim0 por_n clk125 div125 ds1 ds0 bb3 bb2 bb1 bb0 vtune vdd vcc vdd_osc gnd

* ---- current probes, one for each block's supply (DR-13) ----
Vppor vdd vdd_por 0
Vpbias_d vdd vdd_bias 0
Vpbias_c vcc vcc_bias 0
Vpref vcc vcc_ref 0
Vppg_c vcc vcc_pg 0
Vppg_d vdd vdd_pg 0
Vposc_d vdd vdd_oscl 0
Vposc_c vcc vcc_osc 0
Vpt4 vcc vcc_t4 0
Vpsam vcc vcc_sam 0
Vpd4 vcc vcc_d4 0
Vpd7 vcc vcc_d7 0
Vpcc_c vcc vcc_cc 0
Vpcc_d vdd vdd_cc 0
Vppr vdd vdd_pr 0
Vpdes vdd vdd_des 0
Vpdac vdd vdd_dac 0
Vppor_c vcc vcc_por 0

* ---- power-on reset and bias (on from power-on: DR-6) ----
Xpor vdd_por vcc_por por_n gnd por
Xbias vcs vbb vbi vtn vdd_bias vcc_bias gnd bias

* ---- reference path ----
Xref inp inn ref_p ref_n vcs vcc_ref gnd refbuf
* the one pulse generator (F2): four pulses on rest levels near vbi, one
* into each core's injection pair, core k's k T0/8 after core 0's (the
* ring's own mode, design review F20), gated by inj_en; its mid-pulse edge
* (core 0's pulse centre) runs while the oscillator runs and drives the
* replica stage; ref500 clocks inj_skip's retiming
Xpg ref_p ref_n ref500 inj_en inj_skip trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ pls0p pls0n pls1p pls1n pls2p pls2n pls3p pls3n mid_p mid_n vbi vcs vdd_pg vcc_pg gnd pulsegen

* ---- the oscillator: cells, coils, output and tap buffers ----
Xosc o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n t0p t0n tsp tsn
+ band4 band3 band2 band1 band0 vtune pls0p pls0n pls1p pls1n pls2p pls2n pls3p pls3n mid_p mid_n rk_p rk_n osc_en
+ vbb vtn vbi vcs vdd_osc vdd_oscl vcc_osc gnd oscillator

* ---- sampler: data from core 3 inverted, clock from the replica path ----
Xt4 rk_p rk_n ck_p ck_n vcs vcc_t4 gnd tapbuf
Xsam tsn tsp ck_p ck_n q_p q_n vcs vcc_sam gnd sampler

* ---- divider path ----
Xd4 t0p t0n d4p d4n osc_en vcs vcc_d4 gnd div4
Xd7 d4p d4n d7p d7n osc_en vcs vcc_d7 gnd div7

* ---- level converters, prescalers, deserialiser ----
Xccd d7p d7n div500 vcs vcc_cc vdd_cc gnd cml2cmos
Xccr ref_p ref_n ref500 vcs vcc_cc vdd_cc gnd cml2cmos
Xccs q_p q_n bbs vcs vcc_cc vdd_cc gnd cml2cmos
Xprr ref500 por_n clk125 rs1 rs0 vdd_pr gnd presc4
Xprd div500 por_n div125 ds1 ds0 vdd_pr gnd presc4
Xdes bbs ref500 clk125 por_n bb3 bb2 bb1 bb0 vdd_des gnd deser4

* ---- varactor DAC ----
Xdac dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vtune vdd_dac gnd dac

* ---- on-die decoupling (DR-11): cap_cmim of 70 x 70 um, 7.4 pF each ----
Xdvdd1 vdd gnd cap_cmim w=70u l=70u
Xdvdd2 vdd gnd cap_cmim w=70u l=70u
Xdvdd3 vdd gnd cap_cmim w=70u l=70u
* 22 pF on vdd
Xdosc1 vdd_osc gnd cap_cmim w=70u l=70u
Xdosc2 vdd_osc gnd cap_cmim w=70u l=70u
Xdosc3 vdd_osc gnd cap_cmim w=70u l=70u
Xdosc4 vdd_osc gnd cap_cmim w=70u l=70u
Xdosc5 vdd_osc gnd cap_cmim w=70u l=70u
Xdosc6 vdd_osc gnd cap_cmim w=70u l=70u
* 44 pF on vdd_osc
Xdvcc1 vcc gnd cap_cmim w=70u l=70u
Xdvcc2 vcc gnd cap_cmim w=70u l=70u
Xdvcc3 vcc gnd cap_cmim w=70u l=70u
Xdvcc4 vcc gnd cap_cmim w=70u l=70u
Xdvcc5 vcc gnd cap_cmim w=70u l=70u
Xdvcc6 vcc gnd cap_cmim w=70u l=70u
* 44 pF on vcc
.ends kabel_octa
