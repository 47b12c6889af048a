=============
Design review
=============

This table keeps every finding of the design reviews of fukuro-cells: R1 to
R13 from the first round on the plan, R14 from schematic probes after it, S1
and S2 from the second review, R15 to R19 from the review of the changed
plan, R20 to R29 from the review after the first layout and the review of
the plan that followed it, and R30 from a report on the divider's datasheet.
R24 joins the table with the step that covers it, the gm cell. Severity is
high for a wrong sign-off verdict or a row missed in silicon, medium for a
budget or a flow broken, and low for cost or clarity. A row closes only when
the test or run named beside it exists and passes.
What is still open also stands on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 27 10

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - R1
     - The crossing count passes a divider that free-runs near fin/2
       without locking: 64 input and 32 output crossings read 2.00.
     - high
     - Each output edge's delay after its input edge stays within 1/8 input
       period over the window, else the ratio is 0. The sensitivity search
       uses the same counter.
     - tests/divider_meas.test: fast-1p01 (1.01 x fin/2 counts 48/24 and
       gives 0), rule-hand-fast, exact-1600, exact-2080 (2.0000)
     - done
   * - R2
     - CI cannot finish on two cores: the first table implied about 850
       transients of up to 30 s.
     - medium
     - Row 5 at 50 samples, search by count, 5 ps step, 8 + 24 output
       periods. The budget is stated as transients times seconds.
     - .ci/run timed on two cores (taskset -c 0,1), see the timing
       paragraph below
     - done: 40 min 11 s, 40 min 28 s and 40 min 30 s at commit 50d2da9
       with every row and fault on the extraction
   * - R3
     - A lone primitive cannot pass the kit's DRC or LVS: N+ diffusion past
       the LU.b distance from a tap, and a floating bulk pin.
     - medium
     - Each sample cell is its primitive inside an fk::guardring, with the
       bulk on the ring's port.
     - ``signoff run signoff/fk_cells.toml`` ends SIGNOFF PASS on
       dp_clk_gr, dp_p_gr, dp_l05_gr, tail_gr and rl_gr
     - done
   * - R4
     - An either/or fault cannot be written: the strong latch may break
       row 1 at 1.6 GHz while row 4 passes.
     - medium
     - One [[fault]] entry, on the row the schematic study shows the fault
       breaking, with that evidence in the divider's datasheet.
     - the latch-ratio study in the divider's datasheet names row 4, and
       the fault strong_latch of signoff/cmldiv2.toml fails spec:sensitivity
       on the extraction (R23)
     - done
   * - R5
     - ``make gds drc lvs pex cace`` on a clean clone judges missing or
       stale views.
     - high
     - drc, lvs, pex and the simulations depend on the views, with file
       prerequisites on fk/\*.tcl, gen/\*.tcl and xschem/\*.sch.
     - tests/make.test: r5-fresh-lvs, r5-rebuild-on-change. make cace
       depends on the views in the same way
     - done
   * - R6
     - Magic exits 0 when its script fails, so a refused argument leaves
       the old views for signoff to judge.
     - high
     - Every Magic script runs inside catch with exit 1, stdin from
       /dev/null. The Makefile deletes each target first and fails if it is
       not written again.
     - tests/make.test: r6-tcl-error, r6-refused-argument,
       r6-view-not-written. tests/fk_refuse.test and tests/fk_mirror.test:
       each refusal errors and writes nothing. tests/ring.test: a missing or
       garbled file fails ``make check-ring``
     - done
   * - R7
     - A transient that stops early still reads ratio 2 and a passing swing
       (38/19 = 2.00 at 35 of 46 ns).
     - high
     - The window must end inside the data with the full count of periods,
       else ratio 0. The Monte Carlo summary counts an aborted run as a
       fail.
     - tests/divider_meas.test: cut-70-ratio, cut-70-swing, cut-70-idd
       (0, 0 and 9999 uA), and mc-cut for the Monte Carlo bench (ratio 0,
       swing 0). tests/mc.test for the summary of make mc
     - done
   * - R8
     - A measurement that errors voids signoff's run, so a search step where
       the latch does not toggle fails a good design.
     - high
     - Measurements never error. They print failing values (ratio 0,
       swing 0, vmin 999) with the reason.
     - tests/divider_meas.test: flat-zero, flat-high, missing-one-point,
       garbled-text, order-empty-folder. tests/sens_search.test:
       search-flat and search-follows-clock (999 with no ngspice error),
       search-no-counter (a counter that cannot run fails every step),
       step-missing-data, step-garbled-data
     - done
   * - R9
     - The ring check tests the generator's own list and the wrong metal,
       so a latch device outside the ring passes.
     - high
     - The devices to enclose come from the flattened layout. The check
       follows metal1, via1 and metal2 to the top cell's port, and reports
       "ring open" first.
     - tests/ring.test (inputs in tests/cases/ring/): a device outside the
       ring fails, the ring's metal cut from the port fails. Fault
       ring_segment_deleted of the sample cells is caught with "ring open".
       ``make layout-checks`` runs the check on cmldiv2 (96 transistors in
       one ptap loop, metal on vss), and the fault
       divider_ring_segment_deleted is caught there
     - done
   * - R10
     - The Monte Carlo fault runs serially on one core, 100 minutes with a
       200-sample row 5.
     - medium
     - Row 5 has 50 samples, as the specification says, and the budget
       counts this serial term.
     - the timed CI run of R2, with the fault tail_w_halved_mc_swing
       (50 samples) among the 338 s of the divider's faults
     - done on the schematic
   * - R11
     - The extracted netlist is far slower than the schematic: 25 s a
       transient at 5 ps with each finger its own device.
     - medium
     - Budget of 10 s a transient. If over, fewer and wider fingers, then a
       merged-finger extraction given with ``extracted =``. No row, corner
       or fault is dropped.
     - one extracted transient at 1.6 GHz timed on one core, the divider's
       datasheet, sections Simulation cost and The merged netlist: 178 and
       192 s on the first layout, 20.7 s on the column layout at 10 ps with
       KLU, 6.4 and 6.6 s on the merged extraction of the 225 uA layout
     - done with the merged extraction (R22, R25)
   * - R12
     - The sensitivity search costs a third of the run: 162 bisection
       transients, again in its fault.
     - medium
     - Search by count: 200 mVpp first, four halvings below if it divides,
       else 400 and 800 mVpp.
     - tests/sens_search.test: each stand-in divider gives its figure
       within one step after 5, 6 or 7 transients (3 when nothing divides).
       Row 4 on the schematic ran 5 transients at each of its 18 points
     - done
   * - R13
     - A step cannot close inside an issue if every iteration is a full
       make test of 2 to 4 hours.
     - low
     - Iterate with ``signoff sim`` and ``signoff run --only spec`` on the
       rows touched. The full run ends the step.
     - the divider's schematic study: divide 48 s, swing 8 s, idd 4 s on
       eight cores, ``--only spec`` 54 s, then one full run
     - done
   * - R14
     - The strong-latch fault may have nothing to break: a latch as wide as
       the sense pair moves the design toward its better point.
     - medium
     - Sweep the latch ratio with sensitivity curves (1.6 to 2.08 GHz) for
       the design and for the fault. The entry targets the row that breaks,
       or the fault stays listed with the sweep as its reason.
     - ``make latch-study``: ratios 0.4 to 1.2 at ss_1v08_rlo 85 C and
       ff_1v08_rlo -40 C, with curves, free-running frequency and swing, in
       the divider's datasheet. The fault's ratio 1.0 meets rows 1, 3 and 4,
       as the finding feared
     - done
   * - S1
     - The division counter passes a divider that misses one toggle: the
       count still reads 48/24 and a delay taken modulo the input period
       stays constant.
     - high
     - Fixed pairing: output edge k against input edge j0 + 2k, no modulo,
       the 1/8 period bound kept.
     - tests/divider_meas.test: missed-toggle-even and missed-toggle-odd
       both count 48/24 and give 0
     - done
   * - S2
     - Mismatch runs only at 2.08 GHz, but lock was lost lower in the band.
     - high
     - A project-own row runs the same 50 samples at 1.6 GHz, and a sample
       that fails at either frequency fails. The corner with the least lock
       margin goes to the specification's owner.
     - the row mc_divides_low_band of signoff/cmldiv2.toml, 50 samples at
       1.6 GHz at two corners, in the whole run on the extraction, where all
       100 divide
     - done. The specification keeps rows 4 and 5 at 2.08 GHz, and the
       project's rows cover the least margin at the corners found on the
       extraction (R26)
   * - R15
     - The transient ends before the counting window does: 40 ns at
       1.6 GHz is exactly 32 output periods, so a late output reads 0.
     - high
     - 34 output periods (68 input periods), pairing up to input edge
       j0 + 48.
     - tests/divider_meas.test: late-0p9 (0.9 output period late, in a run
       of exactly the bench's length, reads 2.0000) and bench-length.
       tests/sens_search.test: length-sens (the sensitivity deck runs the
       same 68 input periods)
     - done
   * - R16
     - The project's 1.6 GHz Monte Carlo row ran at the corner needing the
       least pull.
     - high
     - The row runs at the corner the sensitivity curves show with the
       least margin at 1.6 GHz, and at row 5's condition if a weak latch
       loses state there.
     - the divider's datasheet, section on mismatch: at 1.6 GHz
       ff_1v08_rlo, 85 C needs 162.5 mVpp, the most of 18 points, and
       row 5's condition 137.5 mVpp. The row runs at both, on the
       extraction in the whole run
     - done
   * - R17
     - CI was budgeted against the platform's 120 minutes, but the
       specification says 60.
     - medium
     - The budget is 60 minutes on two cores. Extraction remedies come
       first if over. Nothing is dropped.
     - .ci/run timed on two cores, see the timing paragraph below
     - done: at most 40 min 30 s in three runs at commit 50d2da9, with the
       whole run on the extraction
   * - R18
     - The crossings study re-ran points that row 1 already holds.
     - low
     - The study keeps tt at 1.08 V with each rppd extreme, and ss 85 C and
       ff -40 C at 1.2 V.
     - the crossings table in the divider's datasheet
       (signoff/cmldiv2_crossings.toml, ``make crossings``)
     - done on the schematic
   * - R19
     - The review table was not where or in the form the specification
       names.
     - low
     - One table in this file, with failing case, severity, fix or reason,
       test or run, and status.
     - this table
     - done
   * - R20
     - The output wiring breaks row 1 after extraction: the first layout put
       35 fF of wiring on each output node, 13.6 fF of it to its complement
       (49 fF effective), and at tt_1v08, 27 C, 1.84 GHz and 200 mVpp the
       extracted block ran at 0.58 GHz.
     - high
     - The column floorplan: no output bus, the load's output pins end at
       the resistor heads, outputs 1 um from their complements or with vss
       between, each node against 80 % of what the block tolerates with every
       node loaded together (R27). The tail current is chosen on the
       extraction in the next step.
     - ``make layout-checks`` (the wiring table) and ``signoff sim
       signoff/cmldiv2.toml divide -D divider_layout=build/gds/{cell}.gds``
       at all five row-1 corners, both in the divider's datasheet, section
       After extraction
     - done at 225 uA a tail (commit e3e63cb): every node within its
       target (outputs 19.7 to 20.6 fF effective against 30.0 fF), and all 90
       row-1 points divide on the extraction (150 uA: 19 fF against 11.0 fF
       and 86 of 90)
   * - R21
     - The whole run judged no layout: signoff/cmldiv2.toml set it to ""
       unless make passed -D, so CI judged every row on the schematic and
       skipped drc, lvs and pex.
     - high
     - signoff/cmldiv2.toml names build/gds/cmldiv2.gds and the merged
       extraction with no empty default. Rows missed after extraction stay
       on the pending list with their figure.
     - the whole run of ``make signoff`` in .ci/run, which lists drc, lvs
       and pex as passed on the layout just built and prints each row's
       figure on the extraction (the divider's datasheet, section Sign-off
       on the extraction)
     - done at commit 50d2da9: every row of the specification met after
       extraction
   * - R22
     - One extracted transient costs many times its budget: 119 s with the
       default solver on the first layout, 37 s with KLU.
     - medium
     - The compact floorplan, KLU set once in benches/solver.spi, a 10 ps
       step only where it agrees with 5 ps, fewer and wider fingers, then a
       merged-finger extraction (R25), in that order.
     - the timed extracted transient and ``make solver-step`` in the
       divider's datasheet, sections Simulation cost and The merged netlist
     - done: the merged extraction takes 6.4 and 6.6 s a transient against
       20.3 and 24.3 s for Magic's full one and 3.1 to 3.3 s for the
       schematic, in one session on an idle machine, within the target of
       about 9.6 s
   * - R23
     - A named fault had no [[fault]] entry: the strong-latch patch existed,
       but only a project row listed it, so no run showed the miss.
     - medium
     - A [[fault]] entry on the row the latch-ratio study names, row 4,
       listed as a miss under signoff's key if it breaks nothing.
     - the fault strong_latch of signoff/cmldiv2.toml in the whole run's
       faults check
     - done: on the extraction the 17 um latch needs 225 mVpp at
       ff_1v08_rhi, 85 C, over row 4's 200 mVpp, so the fault is caught and
       needs no pending row
   * - R25
     - A merged-finger extraction could drop half the wiring and still pass
       signoff, which asks for half of Magic's capacitance.
     - high
     - If ``extracted =`` is ever used, every output, tail and clock-drain
       node keeps its total and coupling capacitance within 5 % of Magic's
       full extraction, checked by a test written with that netlist.
     - gen/merge_check.py, run by ``make extracted`` before the merged
       netlist is kept, with tests/merge.test (a total 5.17 % low or high
       fails and 4.83 % passes, a complement coupling 5.3 % low fails, a
       missing node, file or garbled target fails), and the merge
       comparison of ``make solver-step`` at the least-margin corners
     - done: every node's total, coupling and complement coupling equal in
       both netlists (make extracted at commit 50d2da9), and 18 of 18
       criteria of the merge comparison hold at ff_1v08_rlo and ff_1v08_rhi,
       85 C (make solver-step at commit 097067f)
   * - R26
     - After extraction 2.08 GHz is weakest at tt, where no gated mismatch
       runs, and the current rule looked at one corner for both band edges.
     - high
     - Sensitivity curves of the extraction at all 15 row-1 conditions, the
       tail current chosen so that each band edge needs at most 150 mVpp at
       its own worst corner, and the project's Monte Carlo rows at those
       corners beside row 5's condition.
     - ``make sens-extracted`` (doc/cmldiv2_sens_extracted.csv), the tail
       current's attempts and the rows mc_divides_low_band and
       mc_divides_high_band, all in the divider's datasheet, sections The
       tail current and Monte Carlo at the band edges
     - done at 225 uA a tail (make sens-extracted at commit 08c1fe6): worst
       137.5 mVpp at 1.6 GHz (ff_1v08_rlo, 85 C) and 100 mVpp at 2.08 GHz
       (ff_1v08_rhi, 85 C), where the project's rows run and divide in
       every sample on the extraction
   * - R27
     - The wiring targets had no margin and did not scale with current.
     - medium
     - Each node's target is 80 % of what the block tolerates with every
       node loaded together, measured again at any new current.
     - ``make wiring-budget`` (doc/cmldiv2_wiring_budget.csv) and
       benches/cmldiv2_wiring.txt, with tests/wiring.test for the script
     - done at 225 uA a tail (commit e3e63cb): 37.5, 30 and 21 fF
       tolerated, targets 30.0, 24.0 and 16.8 fF (13.75, 11 and 7.7 fF at
       150 uA)
   * - R28
     - The CI budget left out terms, and naming the layout before the
       speed-up would make CI run for hours.
     - medium
     - Every term budgeted and the per-transient target taken from what is
       left. The layout is named in the same change that brings the
       transient within it.
     - the budget paragraph below, from the timed clean-clone runs
     - done: the layout is named in commit 50d2da9 with the merged
       extraction at 6.4 to 6.6 s a transient against about 9.6 s, and
       .ci/run took 40 min 11 s to 40 min 30 s in three runs
   * - R29
     - KLU only in signoff's options would leave make mc and CACE on the
       slow solver.
     - medium
     - KLU in benches/solver.spi, which every divider deck and CACE template
       includes, compared once with the default solver at each process
       corner and on one Monte Carlo seed.
     - tests/solver.test and ``make solver-step`` (doc/cmldiv2_solver_step.csv)
     - done
   * - R30
     - The datasheet gave neither the clock common mode nor the output load
       that row 1 needs.
     - high
     - Both stated under the Pins table, the layout's lower free-running
       frequency in Sizing.
     - the divider's datasheet, Pins
     - done

Arithmetic behind S1
====================

Take 48 input rising edges, 0 to 47. The output rises at 0, 2, ..., 20,
misses one toggle, and rises again at 23, 25, ..., 47: 11 + 13 = 24 edges, so
the count reads 48/24 = 2.00, and each delay taken modulo the input period is
still the same. With the fixed pairing, output edge 11 at input edge 23 is
measured against input edge 22, one whole period off, and the counter prints
0. At the other alignment (1, 3, ..., 21, then 24, ..., 46) the count gives
48/23, and the pairing again finds edge 11 one period off.

Arithmetic behind S2
====================

A divider is pulled from its free-running frequency to fin/2. One that
free-runs at 1.25 GHz needs a pull of (1.25 - 1.04) / 1.25 = 17 % at 2.08 GHz
in and (1.25 - 0.80) / 1.25 = 36 % at 1.6 GHz, about twice as much at the
bottom of the band. Mismatch moves the free-running frequency sample by
sample, so samples can lose lock at 1.6 GHz while all 50 lock at 2.08 GHz.
The row at 1.6 GHz adds 50 transients, about 4 minutes on two cores at the
10 s budget. On the schematic the least lock margin is indeed at 1.6 GHz,
lowest at ff 1.08 V with low-sheet rppd at 85 C.

Timing behind R2, R11 and R17
=============================

One schematic transient of the divider at 1.6 GHz (42.5 ns at 5 ps, one
thread) takes 3.6 to 4.2 s. On a clean clone under taskset -c 0,1, .ci/run
took 2 min 19 s with the sample cells only (five cells, 12 rows, 2 faults),
5 min 0 s with the divider's rows 1 to 3 on its schematic (99 transients),
9 min with row 4 and the CACE comparison, and 20 min 14 s at commit fe0f3ee
with every divider row on the schematic (about 440 transients, the Monte
Carlo rows among them) and the two tail faults, 240 s of it in the faults.
With the layout checks, the layout's dummies in the schematic and five
divider faults, it took 30 min 25 s at commit 0008537 on an otherwise idle
machine: 1133 s in the divider's rows and 338 s in its faults. One extracted
transient at 1.6 GHz takes 178 to 192 s on one core (27 s with capacitance
only), so the roughly 390 transients of the rows would take about 10 hours
on two cores after extraction. The full run therefore judges the rows on the
schematic, and the 60 minutes hold only for that run.

Timing behind R22 and R28
=========================

The column layout's extraction with wire resistance holds 108 devices and 782
resistors in its netlist, against 116 and 856 on the first layout. One
transient at 1.6 GHz on one core of an otherwise idle machine takes 40.4 s at
5 ps with KLU, 334 s with the default solver and 20.7 s at 10 ps with KLU,
the step the benches use since the step comparison of the divider's
datasheet. On a clean clone under taskset -c 0,1, .ci/run took 18 min 31 s
at commit 06495a0, with every divider row on the schematic, the layout and
wiring checks and five divider faults: 644 s in the divider's rows, 160 s in
its faults and 5 min 7 s in everything else. An earlier run at commit 602dac2
took 23 min 18 s (847 s in the rows) and failed on one fault,
tail_source_open, whose check stopped at the wiring extraction before lvs
printed its verdict, and the Makefile's layout-checks was mended after it.
The whole run on the extraction will add its own drc, lvs and pex and the
layout faults' builds, about 2 minutes, which leaves about 53 minutes for
about 330 transient units, or 9.6 s a unit.

The 225 uA layout of commit e3e63cb, in 4 um fingers, holds 100 devices, 757
resistors and 390 capacitors in its extraction. In one session on an otherwise
idle machine its transient at the same point took 30.7 and 31.5 s, the 150 uA
layout's extraction 32.2 s and the 225 uA schematic 5.1 s, so that machine
ran about 1.5 times slower than in the timing above and the wider fingers
kept the extraction's cost where it was, about twice the 9.6 s target.

The merged extraction of commit 50d2da9 (README, The extracted netlist)
holds 22 transistors with m fingers, 8 rppd bars, 654 resistors and 390
capacitors, 271 circuit equations against 691. In one session on an idle
machine the same transient took 6.4 and 6.6 s on it, 20.3 and 24.3 s on
Magic's full extraction and 3.1 to 3.3 s on the schematic. signoff/cmldiv2.toml
names the layout and this netlist in that commit. Three clean-clone runs of
.ci/run with an empty HOME, started together, each on two cores of its own
(taskset -c 0,1, 2,3 and 4,5), took 40 min 11 s, 40 min 28 s and 40 min 30 s,
all green with SIGNOFF PASS on both configurations. In the first, the
divider's rows took 1509 s, its six faults 505 s and everything else
6 min 37 s. A fourth run, at commit 097067f under taskset -c 0,1 while the
other six cores ran make solver-step and make mc, took 38 min 41 s, and one
at commit 735ff86 under taskset -c 0,1 on an otherwise idle machine, with
make mc N=2 in make test, took 38 min 5 s.
