* sampler: CML bang-bang master-slave latch of kabel-octa (HBT CML on vcc)
*
* Ports (in order):
*   d_p d_n   data: core 2's 14 GHz tap after a tapbuf, CML (vcc / vcc-0.3 V,
*             common mode near vcc-0.15 V). Each side enters through a 35 ohm
*             rppd that delays it like the clock's emitter follower (below).
*   ck_p ck_n clock: the replica pulsegen's mid-pulse edge after a tapbuf,
*             CML (vcc / vcc-0.3 V). The decision is made at each rising edge
*             of ck_p - ck_n.
*   q_p q_n   CML output (vcc / vcc-0.3 V): sign of d at the last rising ck
*             edge, held for the whole reference period; drives a cml2cmos.
*   vcs       CML tail bias from the bias block (R_E carries 0.3 V).
*   vcc       2.5 V CML rail.
*   gnd       ground.
* All ports are in the vcc domain; no port crosses rails.
*
* Topology: clock emitter followers (rppd pull-downs) shift ck down one Vbe to
* the latches' lower (clock) pairs; master latch (1 mA: track pair on d, hold
* pair cross-coupled) tracks while ck is low and holds from the rising edge;
* slave latch (0.5 mA) tracks the held master while ck is high and holds
* while ck is low, so q keeps the decision for the whole period.
* Devices: 16 npn13G2 (2 followers, 2 x 7 in the latches). Currents: master
* 1 mA, slave 0.5 mA, followers 2 x 0.25 mA.
.subckt sampler d_p d_n ck_p ck_n q_p q_n vcs vcc gnd
* -- data entry: series rppd, with the track pair's input capacitance an RC
*    delay that matches the clock follower's delay (sets the time offset)
XRdp d_p dp gnd rppd w=6u l=0.545u          $ 35 ohm: sets the time offset to ~0 at tt
XRdn d_n dn gnd rppd w=6u l=0.545u          $ 35 ohm
* -- clock level shift: emitter followers, one Vbe down
XQe1 vcc ck_p cks_p gnd npn13G2 Nx=1        $ follower, 0.25 mA
XQe2 vcc ck_n cks_n gnd npn13G2 Nx=1
XRe1 cks_p gnd gnd rppd w=0.5u l=12.2u      $ 6.2 kohm: ~1.55 V / 6.2 kohm = 0.25 mA
XRe2 cks_n gnd gnd rppd w=0.5u l=12.2u
* -- master latch: transparent while ck low, holds from the rising edge
XQmd1 mn dp emt gnd npn13G2 Nx=1            $ track pair, 1 mA: d_p high pulls mn low
XQmd2 mp dn emt gnd npn13G2 Nx=1
XQmh1 mn mp emh gnd npn13G2 Nx=1            $ hold pair, cross-coupled
XQmh2 mp mn emh gnd npn13G2 Nx=1
XQmc1 emt cks_n emc gnd npn13G2 Nx=1        $ clock pair: ck low -> track
XQmc2 emh cks_p emc gnd npn13G2 Nx=1        $             ck high -> hold
XRm1 vcc mp gnd rppd w=2u l=2.068u           $ 300 ohm x 1 mA = 0.3 V swing
XRm2 vcc mn gnd rppd w=2u l=2.068u
XQmt emc vcs emr gnd npn13G2 Nx=2           $ tail 1 mA at 0.5 mA per Nx
XRme emr gnd gnd rppd w=2u l=2.068u         $ R_E 300 ohm
* -- slave latch: transparent while ck high, holds while ck low
XQsd1 q_n mp est gnd npn13G2 Nx=1           $ track pair, 0.5 mA
XQsd2 q_p mn est gnd npn13G2 Nx=1
XQsh1 q_n q_p esh gnd npn13G2 Nx=1          $ hold pair
XQsh2 q_p q_n esh gnd npn13G2 Nx=1
XQsc1 est cks_p esc gnd npn13G2 Nx=1        $ clock pair: ck high -> track
XQsc2 esh cks_n esc gnd npn13G2 Nx=1        $             ck low  -> hold
XRs1 vcc q_p gnd rppd w=1u l=2.075u         $ 600 ohm x 0.5 mA = 0.3 V swing
XRs2 vcc q_n gnd rppd w=1u l=2.075u
XQst esc vcs esr gnd npn13G2 Nx=1           $ tail 0.5 mA
XRse esr gnd gnd rppd w=1u l=2.075u         $ R_E 600 ohm
.ends sampler
