* por: power-on reset from both rails (DR-6)
*
* Ports (in this order):
*   vdd     1.2 V rail: supply of the block, and watched
*   vcc     2.5 V rail: only watched, through a resistive divider (rppd
*           only; no transistor sees vcc); the divider's tap, at 0.173 vcc
*           (0.43 V), drives an nMOS gate in the vdd domain
*   por_n   out  CMOS, 0 / vdd: low while either rail is below about 85% of
*           its nominal, high a delay (100 to 300 ns) after both are above
*           it; falls at once when either rail drops below its threshold
*   gnd     ground, nMOS bulk, rppd substrate
*
* Topology:
* - two threshold detectors: a rail divider into an nMOS (1 um / 1 um)
*   against a 300 kohm rppd load from vdd; the detector's drain (xd for
*   vdd, xc for vcc) is high while its rail is low. The threshold is the
*   gate voltage at which the nMOS sinks the load current at half vdd
*   (about 1.7 uA): 0.34 V at tt. This wide, long nMOS at that current
*   sits near its zero-temperature-coefficient point: its gate voltage at
*   1.7 uA measured 0.340 V (tt), 0.340 V (slow_hot), 0.323 V (fast_cold).
*   The dividers put the threshold near 85% of each rail's nominal
*   (blk_por: 81 to 86% of 1.2 V, 84 to 87% of 2.5 V over the corners).
* - hysteresis: a small nMOS (0.15/2 um) beside each detector, switched in
*   by por_n, lowers both thresholds by 4 to 6% once por_n is high, so that
*   noise on a rail near its threshold does not toggle por_n.
* - delay: a NOR of xd and xc with 180 kohm in its pull-up charges 1 pF;
*   its pull-down empties it at once when either rail drops.
* - a Schmitt trigger on the capacitor and an inverter give a clean por_n.
* Current with both rails up: dividers 5 uA from each rail, detector loads
* 4 uA each: about 30 uW.
* 18 MOS (limit 20), 7 rppd, 1 cap_cmim.

.subckt por vdd vcc por_n gnd

* ---- dividers ----
XRD1 vdd gd  gnd rppd w=0.5u l=303.4u ; 156 kohm } vdd divider, 0.350: on at 85.5% (blk_por, tt)
XRD2 gd  gnd gnd rppd w=0.5u l=163.4u ; 84 kohm  }   240 kohm total: 5 uA, 6 uW
XRC1 vcc gc  gnd rppd w=0.5u l=804.5u ; 413 kohm } vcc divider, 0.173: on at 87% (blk_por, tt)
XRC2 gc  gnd gnd rppd w=0.5u l=168.3u ; 87 kohm  }   500 kohm total: 5 uA, 12.5 uW

* ---- detectors ----
XRLD vdd xd  gnd rppd w=0.5u l=583.7u ; 300 kohm load: 1.7 uA at the threshold, +-10% over corners
XMDD xd  gd  gnd gnd sg13_lv_nmos w=1u l=1u       ; 1/1 um at 1.7 uA: near its zero-TC point
XRLC vdd xc  gnd rppd w=0.5u l=583.7u ; as XRLD
XMDC xc  gc  gnd gnd sg13_lv_nmos w=1u l=1u       ; as XMDD

* hysteresis: small detectors switched in by por_n
XMHD1 xd  gd  hd  gnd sg13_lv_nmos w=0.15u l=2u   ; adds a few % to the detector's current: threshold down 4 to 6%
XMHD2 hd  por_n gnd gnd sg13_lv_nmos w=1u l=0.13u ; switch, on while por_n is high
XMHC1 xc  gc  hc  gnd sg13_lv_nmos w=0.15u l=2u   ; as XMHD1
XMHC2 hc  por_n gnd gnd sg13_lv_nmos w=1u l=0.13u ; as XMHD2

* ---- NOR with a slow pull-up: the delay ----
XMNA dl  xd  gnd gnd sg13_lv_nmos w=4u l=0.13u    ; 4 um: empties the 1 pF fast even when a rail sits
XMNB dl  xc  gnd gnd sg13_lv_nmos w=4u l=0.13u    ; just below its threshold (xd only near 0.55 V)
XMPA na  xd  vdd vdd sg13_lv_pmos w=1u l=0.13u    ; series pull-up, both detectors must be low;
XMPB nb  xc  na  vdd sg13_lv_pmos w=1u l=0.13u    ; a few kohm against 180 kohm
XRDL nb  dl  gnd rppd w=0.5u l=350u               ; 180 kohm
XCDL dl  gnd cap_cmim w=25.7u l=25.7u             ; 1 pF: RC = 180 ns; por_n rises about 1.15 RC later

* ---- Schmitt trigger and output ----
XMS1 sm  dl  gnd gnd sg13_lv_nmos w=0.5u l=0.13u  ; lower n of the stack
XMS2 sb  dl  sm  gnd sg13_lv_nmos w=0.5u l=0.13u  ; upper n of the stack
XMS3 sm  sb  vdd gnd sg13_lv_nmos w=0.5u l=0.13u  ; feedback: raises the rising threshold
XMS4 sp  dl  vdd vdd sg13_lv_pmos w=1u l=0.13u    ; upper p of the stack
XMS5 sb  dl  sp  vdd sg13_lv_pmos w=1u l=0.13u    ; lower p of the stack
XMS6 sp  sb  gnd vdd sg13_lv_pmos w=1u l=0.13u    ; feedback: lowers the falling threshold
XMO1 por_n sb gnd gnd sg13_lv_nmos w=1u l=0.13u   ; output inverter: drives the bias block, the
XMO2 por_n sb vdd vdd sg13_lv_pmos w=2u l=0.13u   ; reference path and the logic's reset
.ends por
