* cml2cmos: CML (vcc) to 1.2 V CMOS level converter of kabel-octa, used
* three times (divider output, reference path, sampler output). Good to
* at least 582 MHz (the divider's output at the top of the tuning range,
* design review F10); DC-coupled all the way, so data with long runs (the
* sampler's decisions) pass as well as clocks.
*
* Ports (in this order), with the coupling and DC level of each port that
* crosses between the rails:
*   in_p in_n  CML input on vcc: high vcc, low near vcc - 0.3 V (common mode
*              vcc - 0.5 to vcc - 0.1 V). DC-coupled through a rppd divider
*              of 27.5 k over 22.5 k a side (k = 0.45) to the 1.2 V
*              comparator: the gates sit near 0.45 (vcc - 0.15 V) = 1.06 V
*              at tt (1.00 to 1.11 V over corners) with 0.45 of the swing.
*              Each input draws 40-55 uA DC from its driver (50 kohm to
*              gnd; 47 uA at tt) and sees about 8 fF.
*   out        1.2 V CMOS on vdd: 0 / vdd, high while in_p > in_n. Drives
*              10 fF plus a CMOS gate.
*   vcs        not connected inside: the converter needs no HBT tail; the
*              port is kept so that the three instances wire like the CML
*              blocks around them.
*   vcc        not connected inside either: the dividers' current (94 uA
*              at tt) comes from vcc through the driver's loads.
*   vdd        1.2 V rail.   gnd   ground.
*
* Topology: divider, nMOS pair with an rppd tail, pMOS mirror load, two
* inverters. Devices: 8 MOS (budget 8). Figures: blk_cml2cmos at the four
* corners (the dividers' notes, second round, section 3): at tt about
* 0.47 mW (0.22 mW of it the dividers' current from vcc), delay about
* 0.22 ns.
* Why k = 0.45 (the first cut had 20 k over 10 k, k = 1/3): at slow_cold
* (ss MOS at -40 C, vdd 1.14 V, vcc 2.375 V) the gates sat at 0.74 V, the
* pair's Vgs left 74 mV on the tail, 58 uA flowed, and the converter took
* 0.6 ns with a 4% duty error and gave no output at 200 mVppd. The higher
* divider tap lifts the gates by 0.26 V (tail 0.15 mA at slow_cold, 0.2 mA
* at tt, 0.23 mA at fast_cold) and passes more of the swing. At fast_cold,
* where the gates are highest, the steered device sits 50 mV into triode
* (Vds 0.26 V against Vdsat 0.31 V), which costs the mirror a little
* current, not the switching.
* Resting level: with no signal (a CML divider or latch resting balanced,
* the reference path before its first edge) a balanced comparator would sit
* at its midpoint and leave out, and the CMOS prescaler or deserialiser
* behind it, at mid-rail: the whole multiplier then found no DC operating
* point at slow_cold (doc/failures.md), and noise would toggle the logic.
* So the in_p side's lower resistor is 22.04 k, not 22.5 k: gp rests about
* 12 mV under gn (0.5 % of vcc - 0.15 V), and out rests low. 8 mV (22.2 k)
* left some of the whole multiplier's operating points with the divider's
* converter near its threshold: at DC the dividers, their clock balanced (the
* oscillator's taps carry no DC difference), rest near balance with some mV
* of their own, and presc4 and deser4 behind the converter then sat at
* mid-rail, where the solver failed (doc/failures.md, 45). 25 mV (21.55 k)
* took two such points to convergence but lost the least CML swing of the
* block conventions (200 mVppd: 90 mVppd at the gates) at tt, and 18 mV
* (21.81 k) lost it at slow_cold; 12 mV keeps it at the four corners
* (blk_cml2cmos, 2026-12-21). Running, the 12 mV is about a tenth of the
* 0.135 V that a 0.3 V CML swing leaves at the gates: a constant shift of
* each edge (rising later, falling earlier, a few ps), no jitter.
.subckt cml2cmos in_p in_n out vcs vcc vdd gnd
* ---- level-shifting dividers, 27.5 k over 22.5 k (k = 0.45); 50 k in all
* halves the drivers' DC load of the first cut (30 k)
XR1p in_p gp gnd rppd w=0.5u l=53.88u
XR2p gp gnd gnd rppd w=0.5u l=43.08u       $ 22.04 k: the resting offset (above)
XR1n in_n gn gnd rppd w=0.5u l=53.88u
XR2n gn gnd gnd rppd w=0.5u l=44.03u
* 12 fF across the upper resistor: against about 15 fF at the gate node
* (gate, both resistors' own capacitance) the divider stays near 0.45 at
* the edges
XC1p in_p gp cap_cmim w=2.85u l=2.85u
XC1n in_n gn cap_cmim w=2.85u l=2.85u
* ---- comparator: nMOS pair, 1.5 kohm tail to gnd (about 0.2 mA at tt)
* 2u/0.13u: the 0.27 Vppd that a 600 mVppd input leaves at the gates steers
* the tail fully; a longer pair (4u/0.26u, scratch) loaded the divider's
* tap and lost the 200 mVppd input at slow_cold
XM1 d1 gp s gnd sg13_lv_nmos w=2u l=0.13u ng=1
XM2 a gn s gnd sg13_lv_nmos w=2u l=0.13u ng=1
* 1.5 kohm rather than 1.2 kohm: the same duty within 0.6% of the input's at
* 600 mVppd, 50 uW less at fast_cold, a little more gain at 200 mVppd
XRt s gnd gnd rppd w=0.5u l=2.65u
* mirror 12u/0.26u: the doubled length raises the output resistance at node
* a, and so the gain; wide for a low Vsg (headroom at slow_cold)
XM3 d1 d1 vdd vdd sg13_lv_pmos w=12u l=0.26u ng=1
XM4 a d1 vdd vdd sg13_lv_pmos w=12u l=0.26u ng=1
* ---- two inverters restore the full swing; the second drives the load.
* First inverter 0.6u/2u: its threshold sits where the rising (mirror) and
* falling (direct) edges of node a give equal delays at 600 mVppd, within
* 1.6% of duty at every corner (0.5u was centred for the first cut's lower
* tail current)
XM5 b a gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
XM6 b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM7 out b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XM8 out b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends cml2cmos
