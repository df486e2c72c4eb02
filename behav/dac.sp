* dac (behavioural view): 8-bit DAC for vtune, same ports as blocks/dac.sp.
* A B-source gives vdd (code + 1/2)/256 from the code bits (each read at
* vdd/2), then 160 kohm into 0.49 pF: a single pole at 2.0 MHz, close to
* the 1.9 to 2.2 MHz that blk_dac measured on the transistors at tt, and
* the same source resistance towards a capacitive load on vtune. Static
* errors (DNL, INL) and switching charge are not modelled. The bits change
* the output at once; the RC is the only dynamics.
*
* Ports: code7 code6 code5 code4 code3 code2 code1 code0 vtune vdd gnd

.subckt dac code7 code6 code5 code4 code3 code2 code1 code0 vtune vdd gnd
Bdac vi gnd V = v(vdd,gnd)*(0.5 + 128*(v(code7,gnd) > v(vdd,gnd)/2) + 64*(v(code6,gnd) > v(vdd,gnd)/2)
+ + 32*(v(code5,gnd) > v(vdd,gnd)/2) + 16*(v(code4,gnd) > v(vdd,gnd)/2) + 8*(v(code3,gnd) > v(vdd,gnd)/2)
+ + 4*(v(code2,gnd) > v(vdd,gnd)/2) + 2*(v(code1,gnd) > v(vdd,gnd)/2) + (v(code0,gnd) > v(vdd,gnd)/2))/256
Rout vi vtune 160k
Cout vtune gnd 0.49p
.ends dac
