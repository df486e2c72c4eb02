* sampler: CML bang-bang master-slave latch of kabel-octa (HBT CML on vcc)
*
* Ports (in order):
*   d_p d_n   data: core 3's 14 GHz tap after a tapbuf, CML (vcc / vcc-0.3 V,
*             common mode vcc-0.15 V), DC-coupled into the master's track
*             pair.
*   ck_p ck_n clock: the replica's mid-pulse edge after the replica
*             injection stage and a tapbuf, a 500 MHz CML square (vcc /
*             vcc-0.3 V), DC-coupled into the clock stage, a copy of the
*             master's track stage. The decision is made at each rising edge
*             of ck_p - ck_n.
*   q_p q_n   CML output (vcc / vcc-0.3 V): sign of d at the last rising ck
*             edge, held for the whole reference period; drives a cml2cmos.
*   vcs       CML tail bias from the bias block (R_E carries 0.3 V).
*   vcc       2.5 V CML rail.
*   gnd       ground.
* All ports are in the vcc domain; no port crosses rails.
*
* Matched inputs (F2): d and ck each enter the base of an Nx=1 npn13G2 in a
* pair of about equal current (0.75 mA) whose emitters sit one Vbe under the input
* and whose collectors carry 400 ohm rppd loads to vcc: the master's track
* pair for d, the clock stage for ck. The two tapbufs that drive them see the
* same device and the same load, and the clock stage delays the clock as the
* track stage delays the data into the master's nodes, so that the decision
* falls within 0.75 ps of the clock's crossing at every corner without a
* trimmed delay (the clock stage delays the clock by 5 ps at tt).
* Topology: clock stage (pair QC1/QC2, tail QCT on vcs) -> cap_cmim onto the
* clock pairs' bases, held at vcs DC through rppd -> each latch's clock pair
* is its tail, the two emitters on one rppd to gnd (the block conventions'
* vcs tail-bias rule, as in div4). Master latch (0.75 mA: track pair on d,
* cross-coupled hold pair) tracks while ck is low and holds from the rising
* edge; slave latch (0.4 mA) tracks the held master while ck is high and
* holds while ck is low, so q keeps the decision for the whole period.
* Headroom: with a tail npn on vcs under a clock pair under the latch pairs,
* the tails' base-collector junctions were 0.80 V forward at slow_cold (Vbe
* 0.91 V, vcc 2.375 V): three Vbe, the tail's 0.3 V and the clock's level
* shift do not fit in 2.375 V. With the clock pairs as tails the stack is two
* Vbe and R_E; the coupled clock (vcs +- 0.15 V) keeps the clock pairs'
* base-collector junctions at most 0.1 V forward (slow_cold).
* The clock coupling holds the clock's mean at vcs, so a clock duty error
* moves the decision: about 0.08 ps per % of duty at tt (notes of task
* buf2, section 3), one more static part of the null that the background
* trim calibration removes (F17).
* Devices: 15 npn13G2 (clock stage 3, 2 x 6 in the latches), 11 rppd,
* 2 cap_cmim. Currents at tt: clock stage 0.75 mA, master 0.72 mA and
* slave 0.41 mA (means over a period): 1.9 mA from vcc, 4.8 mW (budget 5 mW).
.subckt sampler d_p d_n ck_p ck_n q_p q_n vcs vcc gnd
* -- clock stage: a copy of the master's track stage (device, current, loads)
XQC1 ckb_n ck_p ec gnd npn13G2 Nx=1         $ as QMD1: ck_p high pulls ckb_n low
XQC2 ckb_p ck_n ec gnd npn13G2 Nx=1
XRC1 vcc ckb_p gnd rppd w=2u l=2.808u       $ 400 ohm, as the master's loads: 0.3 V swing
XRC2 vcc ckb_n gnd rppd w=2u l=2.808u
XQCT ec vcs ecr gnd npn13G2 Nx=2            $ tail 0.75 mA, the master's current
XRCT ecr gnd gnd rppd w=2u l=2.808u         $ R_E 400 ohm: 0.3 V / 400 = 0.75 mA
* -- clock coupling onto vcs (level shift of vcc - 1.3 V without a follower)
XCkp ckb_p bk_p cap_cmim w=18.3u l=18.3u    $ 0.5 pF: with 4 kohm, tau 2 ns over the 1 ns half period;
XCkn ckb_n bk_n cap_cmim w=18.3u l=18.3u    $ large against the two clock bases on each side
XRkp vcs bk_p gnd rppd w=0.5u l=7.42u       $ 4 kohm: the clock bases' mean current drops 3 mV (tt)
XRkn vcs bk_n gnd rppd w=0.5u l=7.42u
* -- master latch: transparent while ck low, holds from the rising edge
XQmd1 mn d_p emt gnd npn13G2 Nx=1           $ track pair: d_p high pulls mn low
XQmd2 mp d_n emt gnd npn13G2 Nx=1
XQmh1 mn mp emh gnd npn13G2 Nx=1            $ hold pair, cross-coupled
XQmh2 mp mn emh gnd npn13G2 Nx=1
XQmc1 emt bk_n emc gnd npn13G2 Nx=1         $ clock pair as tail: ck low -> track
XQmc2 emh bk_p emc gnd npn13G2 Nx=1         $                      ck high -> hold
XRm1 vcc mp gnd rppd w=2u l=2.808u          $ 400 ohm x 0.75 mA = 0.3 V swing
XRm2 vcc mn gnd rppd w=2u l=2.808u
XRmt emc gnd gnd rppd w=2u l=4.115u         $ 570 ohm: the higher clock base (vcs + 0.15 V) less a Vbe
*                                             leaves about 0.41 V: 0.72 mA mean
* -- slave latch: transparent while ck high, holds while ck low
XQsd1 q_n mp est gnd npn13G2 Nx=1           $ track pair
XQsd2 q_p mn est gnd npn13G2 Nx=1
XQsh1 q_n q_p esh gnd npn13G2 Nx=1          $ hold pair
XQsh2 q_p q_n esh gnd npn13G2 Nx=1
XQsc1 est bk_p esc gnd npn13G2 Nx=1         $ clock pair as tail: ck high -> track
XQsc2 esh bk_n esc gnd npn13G2 Nx=1         $                      ck low  -> hold
XRs1 vcc q_p gnd rppd w=1u l=2.615u         $ 750 ohm x 0.4 mA = 0.3 V swing
XRs2 vcc q_n gnd rppd w=1u l=2.615u
XRst esc gnd gnd rppd w=1u l=3.846u         $ 1.07 kohm: 0.43 V over it, 0.4 mA
.ends sampler
