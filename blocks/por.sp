* por: power-on reset from both rails (DR-6; consumers after design review F1)
*
* Ports (in this order):
*   vdd     1.2 V rail: supply of the block, and watched
*   vcc     2.5 V rail: only watched, through a resistive divider (rppd
*           only; no transistor sees vcc); the divider's tap, at 0.207 vcc
*           (0.213 while por_n is high; 0.52-0.53 V at 2.5 V), drives an
*           nMOS gate in the vdd domain: the only coupling between the
*           rails, DC, through rppd
*   por_n   out  CMOS, 0 / vdd: low while either rail is below its
*           threshold, high a delay (137-299 ns over the corners) after
*           both are above it; falls 19-88 ns after either rail passes its
*           lower threshold (rail falling to half in 100 ns; blk_por).
*           Resets presc4, deser4 and the logic only (design review, F1:
*           the bias block and the reference path run from the rails)
*   gnd     ground, nMOS bulk, rppd substrate
*
* Thresholds (blk_por at tt, slow_hot, slow_cold, fast_cold, 2026-12-21,
* DC sweeps; rising / falling): vdd 0.851-1.072 V / 0.804-1.024 V, vcc
* 1.968-2.256 V / 1.882-2.166 V, the highest at slow_cold: every rising
* threshold lies below the low end of its rail's range (1.14 V, 2.375 V) by
* 68 mV (vdd) and 119 mV (vcc) at least. They follow the nMOS threshold, as
* the CMOS that por_n resets does.
*
* Topology:
* - two threshold detectors: a rail divider into an nMOS (1 um / 1 um)
*   against an rppd load from vdd; the detector's drain (xd for vdd, xc for
*   vcc) is high while its rail is low. A detector trips when its nMOS
*   sinks the load's current with its drain at the NOR's switching level
*   (0.3-0.45 V), 4-5 uA: gate 0.38 V (fast_cold) to 0.48 V (slow_cold).
*   The spread of the gate voltage over the corners falls with the current
*   (max/min 1.28 at 4 uA, 1.24 at 8-12 uA for twice the power, sweeps of
*   the 1/1 um nMOS alone); the old 1.7 uA point spread most at cold (0.415
*   V slow_cold against 0.314 V fast_cold), and 0.35 of 1.14 V (0.40 V) did
*   not reach slow_cold's.
* - hysteresis from the dividers, not from the MOS: a small rppd at the
*   foot of each divider (XRD3, XRC3) is shorted by an nMOS while the
*   Schmitt's inner node sb is high (por_n low). When por_n rises the
*   short opens, the taps rise by 3%, and the thresholds fall by 4.4-9.0%
*   (47-90 mV) for vdd and 4.1-5.1% (86-108 mV) for vcc over the four
*   corners (the vdd detector's load current falls with vdd and adds to it).
* - delay: a NOR of xd and xc with 180 kohm in its pull-up charges 1 pF;
*   its pull-down empties it at once when either rail drops.
* - a Schmitt trigger on the capacitor and an inverter give a clean por_n.
* Current with both rails up: dividers 5 uA from each rail, detector loads
* 9 uA and 7 uA from vdd: 28.7-46.1 uW over the four corners (blk_por).
* 16 MOS (limit 20), 9 rppd, 1 cap_cmim.

.subckt por vdd vcc por_n gnd

* ---- dividers (on-tap ratio R2/(R1+R2); with R3 in, (R2+R3)/(R1+R2+R3)) ----
XRD1 vdd gd  gnd rppd w=0.5u l=257.7u ; 132.5 kohm } vdd divider, 0.448: rising threshold 1.072 V at
XRD2 gd  hd  gnd rppd w=0.5u l=209.2u ; 107.5 kohm }   slow_cold (blk_por); 240 kohm: 5 uA, 6 uW
XRD3 hd  gnd gnd rppd w=0.5u l=12.0u  ; 6.2 kohm: tap up 3% once por_n is high (hysteresis)
XMHD hd  sb  gnd gnd sg13_lv_nmos w=4u l=0.13u ; shorts XRD3 while por_n is low; 4 um: 134-218
*                                                 ohm over the corners against 6.2 kohm
XRC1 vcc gc  gnd rppd w=0.5u l=771.4u ; 396.5 kohm } vcc divider, 0.207: rising threshold 2.256 V at
XRC2 gc  hc  gnd rppd w=0.5u l=201.4u ; 103.5 kohm }   slow_cold (blk_por); 500 kohm: 5 uA, 12.5 uW
XRC3 hc  gnd gnd rppd w=0.5u l=7.9u   ; 4.1 kohm: as XRD3 (hc sits near 0.02 V: no lv device sees vcc)
XMHC hc  sb  gnd gnd sg13_lv_nmos w=4u l=0.13u ; as XMHD

* ---- detectors ----
XRLD vdd xd  gnd rppd w=0.5u l=252.9u ; 130 kohm: (1.0 V - 0.4 V) / 130 k = 4.6 uA at the trip
XMDD xd  gd  gnd gnd sg13_lv_nmos w=1u l=1u       ; 1/1 um at 4-5 uA: gate-voltage spread 1.26 over corners
XRLC vdd xc  gnd rppd w=0.5u l=330.7u ; 170 kohm: (1.2 V - 0.4 V) / 170 k = 4.7 uA at the trip
XMDC xc  gc  gnd gnd sg13_lv_nmos w=1u l=1u       ; as XMDD

* ---- NOR with a slow pull-up: the delay ----
XMNA dl  xd  gnd gnd sg13_lv_nmos w=4u l=0.13u    ; 4 um: empties the 1 pF fast even when a rail sits
XMNB dl  xc  gnd gnd sg13_lv_nmos w=4u l=0.13u    ; just below its threshold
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
XMO1 por_n sb gnd gnd sg13_lv_nmos w=1u l=0.13u   ; output inverter: drives the resets of presc4
XMO2 por_n sb vdd vdd sg13_lv_pmos w=2u l=0.13u   ; (x2), deser4 and the logic
.ends por
