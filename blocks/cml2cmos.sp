* cml2cmos: CML (vcc) to 1.2 V CMOS level converter of kabel-octa, used
* three times (divider output, reference path, sampler output). Good to
* 550 MHz; DC-coupled all the way, so data with long runs (the sampler's
* decisions) pass as well as clocks.
*
* Ports (in this order), with the coupling and DC level of each port that
* crosses between the rails:
*   in_p in_n  CML input on vcc: high vcc, low near vcc - 0.3 V (common mode
*              vcc - 0.5 to vcc - 0.1 V). DC-coupled through a rppd divider
*              of 20 k over 10 k a side to the 1.2 V comparator: the gates sit
*              near (vcc - 0.15 V) / 3 = 0.78 V at tt (0.74 to 0.83 V over
*              corners) with a third of the swing. Each input draws 78 uA DC
*              from its driver (30 kohm to gnd) and sees about 6 fF.
*   out        1.2 V CMOS on vdd: 0 / vdd, high while in_p > in_n. Drives
*              10 fF plus a CMOS gate.
*   vcs        not connected inside: the converter needs no HBT tail; the
*              port is kept so that the three instances wire like the CML
*              blocks around them.
*   vcc        not connected inside either: the dividers' current (0.16 mA)
*              comes from vcc through the driver's loads.
*   vdd        1.2 V rail.   gnd   ground.
*
* Topology: divider, nMOS pair with an rppd tail, pMOS mirror load, two
* inverters. Devices: 8 MOS (budget 8). Power at tt 0.55 mW (0.40 mW of it
* is the divider current from vcc), 500 MHz.
.subckt cml2cmos in_p in_n out vcs vcc vdd gnd
* ---- level-shifting dividers, 20 k over 10 k (k = 1/3)
XR1p in_p gp gnd rppd w=0.5u l=38.64u
XR2p gp gnd gnd rppd w=0.5u l=19.18u
XR1n in_n gn gnd rppd w=0.5u l=38.64u
XR2n gn gnd gnd rppd w=0.5u l=19.18u
* 6 fF across the upper resistor: the divider stays a third at the edges
* (compensates the gate and the resistor's own capacitance)
XC1p in_p gp cap_cmim w=2u l=2u
XC1n in_n gn cap_cmim w=2u l=2u
* ---- comparator: nMOS pair, 1.2 kohm tail to gnd (about 110 uA at tt)
* 2u/0.13u: the 200 mVppd that a 600 mVppd input leaves at the gates steers
* the tail fully
XM1 d1 gp s gnd sg13_lv_nmos w=2u l=0.13u ng=1
XM2 a gn s gnd sg13_lv_nmos w=2u l=0.13u ng=1
XRt s gnd gnd rppd w=0.5u l=2.06u
* mirror 12u/0.26u: the doubled length raises the output resistance at node
* a, and so the gain, enough that a 200 mVppd input still gives 45-55% duty;
* wide for a low Vsg
XM3 d1 d1 vdd vdd sg13_lv_pmos w=12u l=0.26u ng=1
XM4 a d1 vdd vdd sg13_lv_pmos w=12u l=0.26u ng=1
* ---- two inverters restore the full swing; the second drives the load.
* First inverter 0.5u/2u: its threshold sits where the rising (mirror) and
* falling (direct) edges of node a give equal delays: duty near 50% at tt
XM5 b a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XM6 b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM7 out b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XM8 out b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends cml2cmos
