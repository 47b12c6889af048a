# Review table

Each finding of the design review of the plan (R1 to R13 from its one round,
R14 found after it), the test or run in fukuro-cells that shows its fix, and
its status. "Open" names the issue or plan step (fukuro-cells architecture,
section 1) that will close it. Below it, the rules taken from the second
review of the plan (issue 6); the cases themselves are worked out in the
project's design review cases (doc/design_review.rst).

| # | finding | test or run that shows the fix | status |
|---|---|---|---|
| R1 | the crossing count passes a divider free-running near fin/2 | division counter tests: a synthetic output at 1.01 x fin/2 gives 0; a locked output at fin/2 gives 2.00 | open: issue 4 |
| R2 | CI cannot finish on 2 cores | .ci/run timed once on two cores (taskset -c 0,1) in plan steps 4 and 5, the figure written here; issue 4 records one schematic transient at 1.6 GHz. With the fk samples only (five cells, 12 spec rows, 2 faults, no divider simulation yet), .ci/run on a clean clone under taskset -c 0,1 took 2 min 19 s | open: issue 4 (partly), plan steps 4 and 5 |
| R3 | a lone primitive cannot pass the kit's DRC or LVS | `signoff run signoff/fk_cells.toml` ends SIGNOFF PASS on the sample cells each inside its guard ring, bulk on the ring's port (dp_clk_gr, dp_p_gr, dp_l05_gr) | done: issue 2 |
| R4 | an either/or fault cannot be written | the strong-latch fault's run in signoff's faults check, its one entry on the row the schematic study shows it breaking | open: plan steps 4 and 5 |
| R5 | `make gds drc lvs pex cace` on a clean clone judges missing or stale views | tests/make.test: r5-fresh-lvs (on a fresh copy `make lvs` alone draws the views, writes the GDS, then runs lvs) and r5-rebuild-on-change (a change in fk/*.tcl draws the views and the GDS again) | done: issue 2 (cace joins when it exists, plan step 5) |
| R6 | Magic exits 0 when its script fails | tests/make.test: r6-tcl-error (a Tcl error in the generator fails `make views` and leaves no old .mag or GDS), r6-refused-argument (a refused argument fails `make views`), r6-view-not-written; tests/fk_refuse.test and tests/fk_mirror.test: each refusal errors and writes nothing; tests/ring.test: the ring check on a missing file and on a garbled .mag exits non-zero through `make check-ring` | done: make views (fk core), ring check (mirror, loads and ring check) |
| R7 | a transient that stops early still reads ratio 2 and a passing swing | counter test: a waveform cut at 70% of the window gives 0; Monte Carlo summary test with an aborted run counts a fail | open: issue 4 (counter), plan step 5 (Monte Carlo summary) |
| R8 | a failed measurement that errors voids signoff's run | measurements print failing values (ratio 0, swing 0, vmin 999); a search test where flat-output steps still give the right least amplitude | open: issue 4 (measurements), plan steps 4 and 5 (search) |
| R9 | the ring check tests the generator's own list and the wrong metal | tests/ring.test: the devices to enclose come from the flattened layout, so one device outside the ring fails; the ring's metal cut from the port fails; the check follows metal1, via1 and metal2 to the top cell's port; the fault ring_segment_deleted of signoff/fk_cells.toml is caught with "ring open" | done: mirror, loads and ring check |
| R10 | the Monte Carlo fault runs serially on one core | included in the timed CI run of R2 | open: plan steps 4 and 5 |
| R11 | the extracted netlist is far slower than the schematic | the measured per-transient time written here: schematic transient at 1.6 GHz in issue 4, extracted transient against the 10 s budget in plan step 4 | open: issue 4 (partly), plan step 4 |
| R12 | the sensitivity search costs a third of the run | the search test of R8 counts its transients (5 to 7 a point) | open: plan steps 4 and 5 |
| R13 | a step cannot close inside an issue if every iteration is a full make test | the issue's closing run, after iterating with `signoff sim` and `signoff run --only spec` | open: issue 4 |
| R14 | the strong-latch fault may have nothing to break | the latch-ratio sweep and sensitivity curves (1.6 to 2.08 GHz) for the chosen design and the fault in the datasheet draft (docs/cmldiv2.md) | open: plan steps 4 and 5 |

## Rules from the second review of the plan (issue 6)

| case | rule | test or run that shows it | status |
|---|---|---|---|
| 1: the counter passes a divider that misses one toggle | the division counter measures output rising edge k against input rising edge j0 + 2k (a fixed pairing over the window, no reduction modulo the input period) and keeps the 1/8 input period limit | counter tests: one missed toggle at the even alignment (count 24) and at the odd alignment (count 23) both give 0 | not built yet: issue 4; pending row case:issue6-1-missed-toggle |
| 2: mismatch runs only at 2.08 GHz | make mc and the row-5 study also run every sample at 1.6 GHz and fail a sample that fails at either frequency, a project-own check beside the locked row 5; the corner with the least lock margin goes to the specification's owner through signoff/pending | the Monte Carlo runner's run at both frequencies | not built yet: plan step 5; pending row case:issue6-2-mc-low-band |
