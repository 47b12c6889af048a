======================================================
fukuro-cells: cases from the second review of the plan
======================================================

The second review of the plan (issue 6) read the plan (fukuro-cells
architecture) and the divider's locked specification; it simulated nothing.
Both of its cases hold for the plan as written. Neither part they touch, the
division counter and the Monte Carlo runner, is built yet, so neither case
could be run: each was checked by reasoning, as below. Each rule goes into
the description of the part it binds, and each case stands on the pending
list (signoff/pending) until the part exists and a test or run shows it.

Case 1: the division counter passes a divider that misses a toggle
==================================================================

Where: the plan (fukuro-cells architecture), section 2, division judged by
counting and by phase; section 7, the division counter's tests.

The missed toggle, counted
--------------------------

The plan counts input and output rising crossings over a window and then
takes each output edge's delay *from the latest input edge, modulo the input
period*. Take a window of 48 input rising edges, numbered 0 to 47 (the window
implied by the plan's slip figure, 2.09 = 48/23), input period T.

* The output rises at input edges 0, 2, ..., 20: 11 edges.
* The divider misses one toggle. The output stays high one input period too
  long, so every later rising edge comes one period late: 23, 25, ..., 47:
  13 edges.

That is 24 output edges, so the ratio reads 48/24 = 2.00. Every output edge
still sits the same delay d after *some* input edge, so the delay modulo T is
d throughout and the phase test passes too. The counter reports 2.00 for a
divider that slipped. Rows 1, 4 and 5 all rest on this counter.

With the other window alignment the count itself catches the slip: output
rising at 1, 3, ..., 21 (11 edges), then 24, 26, ..., 46 (12 edges) gives
48/23 = 2.09. So a slip is hidden only when it falls on the alignment where
the count still reads 24, and only the phase test can catch it there. The
plan's dropped-edge test removes a whole output pulse (23 edges, 2.09), which
the count alone catches; it never exercises the phase test on a slip.

The case holds: the arithmetic above is exactly what the counter as planned
computes.

Rule for the division counter (issue 4)
---------------------------------------

* Fixed edge pairing. Let j0 be the input rising edge at or before the first
  output rising edge of the window. Output rising edge k is measured against
  input rising edge j0 + 2k, for k = 0 to 23. The delay is taken as it is,
  with no reduction modulo the input period (a reduction modulo T hides the
  slip again).
* The limit stays: each delay lies within 1/8 input period of the first one,
  else ratio = 0. Too few crossings, or input edge j0 + 48, the end of the
  window, not inside the data, also give 0 (as for a run that ends early).
* With this pairing the slip above shows at once: output edge 11 (at 23)
  is paired with input edge 22, a delay of T + d against d, one whole period
  off; the counter prints 0. At the other alignment edge 11 (at 24) is paired
  with input edge 23, again one period off.
* The cases the plan already lists keep their results: an output locked at
  fin/2 keeps a constant delay (2.00); an output at 1.01 x fin/2 drifts by
  about 0.02 T an output period, past T/8 by about its seventh edge (0).
* Tests to add to those of the plan's section 7: a waveform with one missed
  toggle at the even alignment (count 24, must give 0) and at the odd
  alignment (count 23, must give 0), both through the same measurement code
  as the benches.

Status: built. The division counter of the divider benches follows this rule,
and its tests give 0 for one missed toggle at either alignment. With the window
opened at the first output edge after settling, both alignments count 48/24,
so only the pairing fails them.

Case 2: mismatch is tested only at 2.08 GHz, but lock was lost lower in the band
================================================================================

Where: the plan, section 2, row 5 and its interface condition; section 3,
design facts.

The pull, computed
------------------

Row 5 (Monte Carlo) runs 50 samples at 2.08 GHz only, at the condition with
the least swing. The plan's own schematic probes found a divider with latch
ratio 0.6 that lost lock at 1.6 and 1.84 GHz in some corners, and every
divider that locked also free-ran at 1 to 30% above 1.04 GHz.

A divider locks by being pulled from its free-running frequency to fin/2.
Take one that free-runs at 1.25 GHz (20% above 1.04 GHz, inside the range
seen):

* at 2.08 GHz input, fin/2 = 1.04 GHz: a pull of (1.25 - 1.04) / 1.25 = 17%;
* at 1.6 GHz input, fin/2 = 0.80 GHz: a pull of (1.25 - 0.80) / 1.25 = 36%.

The bottom of the band needs about twice the pull of the top. If such a
design just locks at 1.6 GHz and 200 mVpp without mismatch, row 1 passes;
mismatch moves the free-running frequency and weakens the effective
injection sample by sample, so some samples can lose lock at 1.6 GHz while
all 50 lock at 2.08 GHz, and row 5 passes. Parts would then fail at the
bottom of the required band with every row met.

The case holds: no row and no planned check runs mismatch below 2.08 GHz.
Whether the chosen design has this weakness is not known until its
schematic study; the plan as written would not find out.

Rule for the Monte Carlo runner and the row-5 study (plan step 5)
-----------------------------------------------------------------

* Row 5 is locked and does not change: 50 fixed-seed samples at 2.08 GHz.
* The project's own check, alongside it: the Monte Carlo runner (make mc) and
  the row-5 study also run every sample at 1.6 GHz, same condition, same
  seed, 200 mVpp, and count a sample failed if it fails at either frequency.
  Once benches/mc.sp exists this becomes a project-own row of the project's
  configuration beside the locked row (50 more transients of 40 ns, about
  4 minutes more on two cores at the 10 s budget).
* The corner with the least lock margin (from the sensitivity against
  frequency, 1.6 to 2.08 GHz, of the schematic study), not only the one with
  the least swing, goes with its evidence to the specification's owner
  through a row in signoff/pending, as the plan's section 2 already does for
  a worse ss condition.

Status: not built yet. The rule goes into the Monte Carlo runner's
description (plan step 5); the case stands on the pending list as
``case:mc-low-band``.
