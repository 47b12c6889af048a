# Review table

Each finding of the design review of the plan (R1 to R13 from its one round,
R14 found after it), the test or run in fukuro-cells that shows its fix, and
its status. "Open" names the issue or plan step (fukuro-cells architecture,
section 1) that will close it. Below it, the rules taken from the second
review of the plan (issue 6); the cases themselves are worked out in the
project's design review cases (doc/design_review.rst).

| # | finding | test or run that shows the fix | status |
|---|---|---|---|
| R1 | the crossing count passes a divider free-running near fin/2 | tests/divider_meas.test: a synthetic output at 1.01 x fin/2 gives 0 while its counts read 2; a locked output at fin/2 gives 2.0000 at 1.6 and 2.08 GHz | done: division counter |
| R2 | CI cannot finish on 2 cores | .ci/run timed once on two cores (taskset -c 0,1) in plan steps 4 and 5, the figure written here; one schematic transient of the divider at 1.6 GHz (42.5 ns at 5 ps, one thread) takes 3.6 to 4.2 s. With the fk samples only (five cells, 12 spec rows, 2 faults), .ci/run on a clean clone under taskset -c 0,1 took 2 min 19 s; with the divider's rows 1 to 3 simulated on its schematic (99 transients) it took 5 min 0 s, 181 s of it in the divider's spec rows | open: plan steps 4 and 5 |
| R3 | a lone primitive cannot pass the kit's DRC or LVS | `signoff run signoff/fk_cells.toml` ends SIGNOFF PASS on the sample cells each inside its guard ring, bulk on the ring's port (dp_clk_gr, dp_p_gr, dp_l05_gr) | done: issue 2 |
| R4 | an either/or fault cannot be written | the strong-latch fault's run in signoff's faults check, its one entry on the row the schematic study shows it breaking | open: plan steps 4 and 5 |
| R5 | `make gds drc lvs pex cace` on a clean clone judges missing or stale views | tests/make.test: r5-fresh-lvs (on a fresh copy `make lvs` alone draws the views, writes the GDS, then runs lvs) and r5-rebuild-on-change (a change in fk/*.tcl draws the views and the GDS again) | done: issue 2 (cace joins when it exists, plan step 5) |
| R6 | Magic exits 0 when its script fails | tests/make.test: r6-tcl-error (a Tcl error in the generator fails `make views` and leaves no old .mag or GDS), r6-refused-argument (a refused argument fails `make views`), r6-view-not-written; tests/fk_refuse.test and tests/fk_mirror.test: each refusal errors and writes nothing; tests/ring.test: the ring check on a missing file and on a garbled .mag exits non-zero through `make check-ring` | done: make views (fk core), ring check (mirror, loads and ring check) |
| R7 | a transient that stops early still reads ratio 2 and a passing swing | tests/divider_meas.test: a waveform cut at 70% of the window gives ratio 0, swing 0 and supply current 9999 uA; a locked output 0.9 output period late in a run of exactly 68 input periods gives 2.0000 (R15); Monte Carlo summary test with an aborted run counts a fail | done: division counter; open: Monte Carlo summary (plan step 5) |
| R8 | a failed measurement that errors voids signoff's run | tests/divider_meas.test: flat outputs, missing and garbled data files print ratio 0, swing 0 or 9999 uA with the reason and exit 0; a search test where flat-output steps still give the right least amplitude | done: divide, idd and swing; open: the sensitivity search (plan steps 3 and 4) |
| R9 | the ring check tests the generator's own list and the wrong metal | tests/ring.test: the devices to enclose come from the flattened layout, so one device outside the ring fails; the ring's metal cut from the port fails; the check follows metal1, via1 and metal2 to the top cell's port; the fault ring_segment_deleted of signoff/fk_cells.toml is caught with "ring open" | done: mirror, loads and ring check |
| R10 | the Monte Carlo fault runs serially on one core | included in the timed CI run of R2 | open: plan steps 4 and 5 |
| R11 | the extracted netlist is far slower than the schematic | the measured per-transient time written here: one schematic transient at 1.6 GHz takes 3.6 to 4.2 s; the extracted transient against the 10 s budget comes in plan step 4 | open: plan step 4 |
| R12 | the sensitivity search costs a third of the run | the search test of R8 counts its transients (5 to 7 a point) | open: plan steps 4 and 5 |
| R13 | a step cannot close inside an issue if every iteration is a full make test | the divider's schematic study iterated with `signoff sim` (divide 48 s, swing 8 s, idd 4 s on eight cores) and `signoff run --only spec` (54 s), then one full run | done: schematic study |
| R14 | the strong-latch fault may have nothing to break | the latch-ratio sweep and sensitivity curves (1.6 to 2.08 GHz) for the chosen design and the fault in the divider's datasheet draft; its free-running frequency (0.97 to 1.18 GHz on the schematic) is there already | open: plan steps 3 to 5 |

## Rules from the second review of the plan (issue 6)

| case | rule | test or run that shows it | status |
|---|---|---|---|
| 1: the counter passes a divider that misses one toggle | the division counter measures output rising edge k against input rising edge j0 + 2k (a fixed pairing over the window, no reduction modulo the input period) and keeps the 1/8 input period limit | tests/divider_meas.test: one missed toggle at the even and at the odd alignment of the window both give 0; their raw counts read 48/24, so only the pairing fails them | done: division counter |
| 2: mismatch runs only at 2.08 GHz | make mc and the row-5 study also run every sample at 1.6 GHz and fail a sample that fails at either frequency, a project-own check beside the locked row 5; the corner with the least lock margin goes to the specification's owner through signoff/pending | the Monte Carlo runner's run at both frequencies | not built yet: plan step 5; pending row case:mc-low-band |
