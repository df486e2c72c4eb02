* por (behavioural view): power-on reset from both rails, same ports as
* blocks/por.sp. Thresholds and delay are the transistors' at tt
* (blk_por): on at 86% of 1.2 V and 87% of 2.5 V, off at 80% and 83%;
* por_n rises 210 ns after both are up (an RC of 300 kohm and 1 pF charged
* towards vdd, read at vdd/2), and falls within 1 ns when either rail
* drops. B-sources only; the delay is explicit in the RC.
*
* Ports: vdd vcc por_n gnd

.subckt por vdd vcc por_n gnd
* ok: both rails above their thresholds; the thresholds drop while por_n is high
Bok ok gnd V = ((v(vdd,gnd) > (v(por_n,gnd) > 0.6 ? 0.962 : 1.032)) && (v(vcc,gnd) > (v(por_n,gnd) > 0.6 ? 2.075 : 2.175))) ? 1 : 0
* delay capacitor: charged through 300 kohm while ok, emptied through 1 kohm otherwise
Bch gnd dl I = v(ok,gnd) > 0.5 ? (v(vdd,gnd) - v(dl,gnd))/300k : -v(dl,gnd)/1k
Cdl dl gnd 1p
Bout po gnd V = v(dl,gnd) > 0.5*v(vdd,gnd) ? v(vdd,gnd) : 0
Rout po por_n 1k
Cpo por_n gnd 20f
.ends por
