# kabel-octa: block conventions

The rules every block of kabel-octa keeps, so that blocks designed apart fit
together in the whole deck (top/kabel_octa.sp). Ports follow the plan's block
table (architecture, section Blocks); where this file adds a port, it says why.

## Rails and ground

| rail | nominal | corners | feeds |
|---|---|---|---|
| vdd | 1.2 V | 1.14 / 1.26 V | varactor DAC, level converters, CMOS prescalers and deserialiser, logic, por |
| vdd_osc | 1.2 V | as vdd (own pin and bond wire) | osc_array only |
| vcc | 2.5 V | 2.375 / 2.625 V | HBT CML blocks |

Ground is the port `gnd` of every subcircuit (node 0 at the top). A kit
device's substrate terminal (npn13G2 `bn`, rppd `bn`, MOS bulk of nMOS) goes to
gnd. A deck sets the rails from the corner's parameters: `{vdd}` and `{vcc}`.

## CML (vcc domain)

- Logic levels: high = vcc, low = vcc - 0.3 V (300 mV single-ended, 600 mVppd
  differential), resistive loads to vcc, unless a block states otherwise.
- A CML input accepts a common mode from vcc - 0.5 V to vcc - 0.1 V and a
  differential swing from 200 mVppd.
- Tail currents: an npn13G2 with its emitter through an rppd resistor R_E to
  gnd, base at `vcs` from the bias block. `vcs` is made so that R_E carries
  0.3 V: I_tail = 0.3 V / R_E at a density near 0.5 mA per unit of Nx
  (Nx = I_tail / 0.5 mA, 1 to 10).
- `en` inputs are 1.2 V CMOS (from the logic): low turns the block's tails
  off (for example an nMOS that pulls the tail bases to gnd through a
  resistor from vcs).

## Oscillator taps (vdd_osc domain into vcc blocks, DR-4)

The oscillator's tapped nodes sit near 1 V DC on vdd_osc. Every vcc block that
takes them (outbuf, tapbuf) is AC-coupled: a cap_cmim per side into an rppd
bias to a vcc-referred common mode made inside the block. The tapped signal is
a 14 GHz sine, 0.3 to 1.0 Vppd differential; the block's input capacitance
loads the tank and should stay under 15 fF per side. Coupling capacitance is
counted in the tune and spacing benches, since they include the buffers.

## Injection interface (pulsegen to osc_array)

- pulsegen drives four pulses, `pls0p pls0n` .. `pls3p pls3n`, one into
  each core's injection pair (design review F20: the ring injected in its
  own mode), pulse k T0/8 after pulse 0 (8.9 ps at 14 GHz, a chain of
  equal CML stages after the one pulse gate), each about 35 ps wide, once a
  reference period; and `mid_p mid_n`, an edge at pulse 0's centre that runs
  with injection off (DR-3, F2). Each output is an npn follower on vcc
  coupled through 1 pF onto a rest level held through 3 kohm: pls<k>n rests
  at vbi, pls<k>p 0.35 V under it, so that the pulse's high level is vbi
  (F25); mid halfway. At rest pls<k>n is high and pls<k>p low.
- inj_en and inj_skip are retimed on refc's falling edge: a pulse is
  dropped or resumed whole, never cut (F18).
- trim[6:0] (1.2 V CMOS) moves the mid edge over at least +-10 ps (F17); the
  pulses do not move with it.

## Level converters and CMOS

- cml2cmos takes vcc CML and gives a 1.2 V CMOS output (0 / vdd).
- presc4, deser4, dac and por are transistor-level CMOS on vdd (sg13_lv_nmos,
  sg13_lv_pmos); their digital inputs and outputs swing 0 / vdd.

## The logic in a deck

The SystemVerilog logic runs in ngspice's d_cosim behind one input vector and
one output vector; its digital outputs reach the analog blocks through
dac_bridge (0 / vdd, 20 ps edges), its inputs come through adc_bridge at vdd/2.
Bridge delays are set explicitly, never the 1 ns default.

## Writing a block

- One subcircuit a file, blocks/NAME.sp, `.subckt NAME` with the ports in the
  order of its header comment. Kit devices only: npn13G2, sg13_lv_nmos,
  sg13_lv_pmos, rppd, rsil, cap_cmim (no ideal R, C, sources or behavioural
  elements inside a block, except the coils' pi model, which is the coils
  file's).
- Beside each device, a short comment gives the reason for its size.
- The header comment states each port, and for every port that crosses
  between the 1.2 V and 2.5 V rails its coupling and DC level.
- A block's development bench is benches/blk_NAME.sp, a plain ngspice deck
  run by `signoff sim signoff/kabel_octa.toml blk_NAME --corner tt`; it
  prints its figures as "name = number" (use `let` and `print` on plain names,
  or `echo`), and loads no models of its own.
- The behavioural view of each block, used to close the loop before its
  transistors, is behav/NAME.sp with the same subcircuit name and ports.
