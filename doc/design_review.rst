kabel-octa: second review of the plan
=====================================

Cases found by reading the plan and the specification (nothing simulated by
the reviewer), taken along with the first closed-loop issue. Each is entered
here in the project's own words, with the run or test that shows it, what was
done, and its state. The first review's findings (DR-1 to DR-13) are in the
review table, doc/review.md.

R2-1: the replica trim has no port and no way to find its setting
-----------------------------------------------------------------

The jitter budget counts a sampler null offset of 0.6 ps, which assumes a
4-bit trim of the replica. Tracking nulls the sampler, so the sampler's own
signs cannot show its offset; and two adjacent core spacings 3 degrees off
(which row 5 allows) move core 2 by 6 degrees, 1.2 ps at 14 GHz, on top of
it. The locked deck has no mismatch, so it would not see the fault.

Done: the replica pulse generator carries trim[3:0] (1.2 V CMOS) that moves
its mid-pulse edge, and only it, over a range meant for the sampler offset
plus 6 degrees of core spacing (blk_pulsegen: trim_step_ps, trim_range_ps);
the whole multiplier brings the trim out as ports trim3..trim0, which the
loop bench ties to mid-code. Not built yet: the register that holds the trim
and the calibration that finds it (hold the word, turn injection off, pick
the trim with the smallest beat over 4096 decisions), which belong to the
logic's register block and acquisition of the next logic issue; and the
mismatch runs that would show the case. Listed in signoff/pending
(replica_trim_calibration).

The whole transistor deck shows the case is wider than the review thought:
the transistor injection locks away from the pulse centre and the locked
phase moves with the corner, so the sampler's null against its clock reads
+2.4 ps at tt and -5.2 ps at slow_hot (loop bench pre-runs of the sign-off
run, 2026-12-20) against the trim's +-2.6 ps. Listed in signoff/pending
(sampler_null_corners).

R2-2: divider count and prescaler state sampled as one number
-------------------------------------------------------------

DIV125's count and the prescaler's state are each Gray-coded, but the pair is
not: at the wrap the state changes first and the count follows after the
clock tree and a flop, so a CLK125 edge in that gap reads the new state with
the old count, four edges low. Over a 512-edge window that is 0.8%, more than
a band step, so the band search can end one code off; in lock, drift across
the gap can look like a count error and drop a good lock. A zero-delay RTL
simulation cannot show it.

Not built yet: the band search and the count check are the next logic issue.
The rule for it: keep a second copy of the count on DIV125's falling edge,
use it near the wrap corrected by the state, and test with random skew
between count and state. Listed in signoff/pending (div_count_pairing).

R2-3: a one-period fold can hide jitter that repeats every four periods
-----------------------------------------------------------------------

CLK125, the prescalers, the deserialiser and the DAC updates repeat every
four reference periods. Shifts of +0.5, +0.5, -0.5, -0.5 ps on successive
reference periods are 1 ps of periodic jitter, yet a fold over one reference
period that averages the edges at each position cancels them and reads 0;
the spur row looks only at multiples of the reference, and the wander row
models only the tracking loop.

Done: the jitter measure folds over any whole number of reference periods;
the loop bench prints dj_pp_ps (one period, the specification's row) and
dj4_pp_ps (four periods, 112 edges, over 28 of the 30 measured periods), and
the project's row dj_fold4 holds dj4_pp_ps to the same 0.6 ps. The unit test
with the 125 MHz pattern keeps both readings: the one-period fold reads near
0 and the four-period fold 1.0 ps (make -C meas test).
