# CML divide-by-2 (cmldiv2): datasheet draft

cmldiv2 divides the synthesizer's VCO signal, 1.6 to 2.08 GHz, by two and gives
the I and Q carriers of the reader, after "Design of a Frequency Synthesizer for
UHF RFID Reader Application", section 2.1.2. This draft covers the schematic and the layout.
The layout is drawn in one column a latch and is clean in DRC and LVS. After
extraction it divides at 86 of the 90 points of row 1 at 150 uA a tail, and
its wiring is over the budget of that current, so the tail current is chosen
on the extraction next. The pending list holds what is open.

## Circuit

The block is two CML latches and one bias mirror, all on 1.2 V devices
(sg13_lv_nmos, rppd loads). The master latch senses on clk_p and holds on
clk_n, the slave senses on clk_n and holds on clk_p, and the slave's output
returns to the master inverted. I is the master's output, Q the slave's.

Each latch stacks four levels in the 1.08 V supply: the rppd load, the sense
pair beside the cross-coupled latch pair, the clock pair, and the tail device.
The tail devices are the outputs of one mirror whose diode-connected reference
takes the current at ibias.

The schematic is xschem/cmldiv2.sch with the latch in xschem/cml_latch.sch,
drawn with the kit's symbols. `make views` (or `make sch`) netlists it to
build/sch/cmldiv2.spice.

### Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.2 V nominal, rows 1, 3 and 5 at 1.08 V |
| vss | supply | ground, substrate |
| clk_p, clk_n | in | differential clock, DC-coupled, common mode vicm |
| ibias | in | bias reference current into the mirror's diode |
| i_p, i_n | out | master output (I) |
| q_p, q_n | out | slave output (Q) |

### Devices

Every transistor is sg13_lv_nmos. The pairs and the clock pair have four and
eight fingers, so all fingers are 2 um wide except the latch pair's 2.25 um.

| device | W | L | fingers | note |
|---|---|---|---|---|
| sense pair (MSP, MSN) | 8 um | 0.13 um | 4 | |
| latch pair (MLP, MLN) | 9 um | 0.13 um | 4 | latch ratio 1.125 |
| clock pair (MCS, MCH) | 16 um | 0.13 um | 8 | a switch in triode at the clock's common mode |
| tail (MT) | 16 um | 0.3 um | 8 | four units of the reference |
| reference (MREF) | 4 um | 0.3 um | 2 | one per block |
| load (RP1, RP2, RN1, RN2) | 1 um | 5.27 um a bar | | two rppd bars in series, 2848 ohm at the typical sheet |

The loads were four 2.5 um bars a side before the column layout. In an
operating-point run of the kit's rppd model at res_typ and 27 C, two 5.27 um
bars give 2847.9 ohm against 2849.2 ohm for the four, with half the heads and
a narrower load.

### Bias

Drive ibias with 37.5 uA from a source tied to vdd. The mirror gives each
latch 150 uA nominal. At ss 85 C the tail gives about 132 uA, because the tail
runs at a lower drain voltage than the diode. The benches set the reference
with `.param ibias=37.5u`.

## Sizing

The sizing script prints the design from the tail current, the designed swing
and the load, at one corner and temperature:

    tclsh sizing/cmldiv2.tcl [-itail 150u] [-swing 0.86] [-corner ss] [-temp 85] ...

It reads sizing/nmos_table.txt, a characterisation of one 2 um finger of
sg13_lv_nmos at tt, ss and ff, -40, 27 and 85 C, L 0.13 and 0.3 um. `make char`
runs benches/char/nmos.sp and writes that table again.

| step | rule |
|---|---|
| load | R = swing / (2 itail), the swing being the full-steering differential swing |
| sense pair | the least width whose gm R reaches 1.55 at balance (each pair device at itail/4) |
| latch pair | the least width whose gm R reaches 1.63 at balance |
| clock pair | the least width that holds the tail node at 0.27 V and still steers 0.65 of the tail at the clock's 100 mV peak |
| tail | the least number of 4 um units whose saturation edge (vdsat95) sits 60 mV under the tail node |
| headroom | a swing is refused when the on device of either pair, gate at vdd and drain at vdd - itail R, falls below its saturation edge |

The gain targets come from simulation. Designs with sense gains of 0.75 and
1.12 did not toggle at all at 200 mVpp. The latch sets where the lock range sits
in the band: an 8 um latch locked 1.6 GHz at 100 mVpp in only 4 of the 15 row-1
corners, a 10 um latch lost 2.08 GHz at 200 mVpp once 8 fF of wiring was added,
and the 9 um latch held both. Those figures are from probe runs on a scratch
netlist of the same devices with each load as one rppd bar, kept only as the
reason for the targets. The latch-ratio sweep of the plan comes in a later step.

At its default point (ss 85 C, 1.08 V, vicm 0.88 V, 150 uA, 860 mVpp) the script
prints load 2866.7 ohm, sense 8 um, latch 9 um, clock 16 um, tail 16 um, tail
node 0.272 V and a headroom limit of 872.4 mVpp, the widths of the schematic.

The script sizes at that point. To see the design at another corner, give
all four widths, and the script checks them there instead of sizing:

    tclsh sizing/cmldiv2.tcl -corner tt -temp 27 -sense_w 8 -latch_w 9 -clock_w 16 -tail_w 16

It prints the same figures, `rules_broken` among them, and names each broken
rule on stderr. With the schematic's widths at 1.08 V it breaks none at ss
85 C. At tt 27 C, ff -40 C and ff 27 C it breaks the headroom rule, at tt 85 C
and ff 85 C also both gain targets, at tt -40 C the tail-node floor, and at ss
-40 C and ss 27 C the tail-node floor and the tail margin. These rules are
conservative away from ss 85 C. The headroom rule assumes full steering, while
a 200 mVpp clock steers only about two thirds of the tail, and the schematic
divides at every one of those corners (Results).

The script also estimates the free-running frequency, `f_free_ghz`. In the
half circuit at balance the two latch outputs turn in quadrature at
gm_sense / C. The large swing of the real oscillation lowers the mean gm, so
the script scales that figure by 0.725, the ratio that matches the schematic
at ss 85 C. Against free-running transients of the schematic with 150 uA tails
(ibias 42.5 uA, typical rppd, clock amplitude 0, run here on the committed
netlist with a copy of the divide deck):

| corner | script | simulation | ratio |
|---|---|---|---|
| ss 85 C | 1.073 GHz | 1.073 GHz | 1.00, the fitted point |
| ss -40 C | 1.236 GHz | 1.050 GHz | 1.18 |
| tt 27 C | 1.103 GHz | 1.058 GHz | 1.04 |
| ff 85 C | 1.000 GHz | 1.062 GHz | 0.94 |
| ff -40 C | 1.136 GHz | 1.024 GHz | 1.11 |

The estimate follows the simulation within 18 %, but it does not follow its
trend over temperature, which is almost flat in simulation.

### Comparison with the schematic

`tclsh sizing/check.tcl` runs the script at its default point, checks that the
netlist's widths are the script's, and simulates one cml_latch from
build/sch/cmldiv2.spice at the same point (benches/char/latch_dc.sp, tail set to
150 uA). Every figure must lie within 10 % of the script's, and tests/sizing.test
runs it. Result at commit 502f639:

| figure | script | simulation | ratio |
|---|---|---|---|
| load_ohm | 2866.7 | 2862.5 | 0.999 |
| swing_mvpp | 860 | 858.2 | 0.998 |
| sense gain gm R | 1.591 | 1.573 | 0.989 |
| latch gain gm R | 1.650 | 1.706 | 1.034 |
| clock steering at the clock peak | 0.668 | 0.667 | 0.999 |
| tail node, V | 0.272 | 0.274 | 1.008 |
| pair source, V | 0.325 | 0.326 | 1.005 |

The gains stand for the pair widths: with the sense width doubled, the check
fails on the widths and on the sense gain (ratio 1.34).

## Benches

benches/divide.sp, idd.sp and swing.sp drive the block with a differential
sine around vicm, 20 fF on each output and 37.5 uA at ibias. Each transient runs
68 input periods, one thread: 8 output periods to settle, 24 measured and 2
spare. The step and ngspice's solver come from benches/solver.spi, which every
bench includes (Simulation cost, below). The step is 10 ps since commit
602dac2 and was 5 ps for every figure of this datasheet that names an
earlier commit. The deck writes the differential clock, I, Q and the
supply current of each point to the run folder, and benches/meas/post.tcl
prints the figures.

| bench | points | figure |
|---|---|---|
| divide | 1.6, 1.84, 2.08 GHz at 200 and 800 mVpp | ratio, one a point |
| swing | 2.08 GHz at 200 and 800 mVpp | swing_mvpp, one a point |
| idd | 2.08 GHz at 200 mVpp | idd_ua |
| sens | 2.08 GHz, amplitude searched | vmin_mvpp |
| mc | 2.08 GHz at 200 mVpp, one mismatch sample a run, or 1.6 GHz for the project's row | ratio, swing_mvpp |
| iq | 2.08 GHz at 200 mVpp, one mismatch sample a run | err_deg |
| free | no clock, 32.7 ns | free_ghz |

The ratio follows the locked rule of the specification. Output rising edge k
is paired with input rising edge j0 + 2k, and each delay must stay within 1/8
input period of the first. The figure is 0 if any delay drifts past that, if
the run ends before input edge j0 + 48, or if fewer than 24 output edges
follow the settling time. It is the worse of I and Q. The swing is the smaller
of the I and Q peak-to-peak swings over the window. The supply current is the
mean over the window. A point that cannot be measured prints ratio 0, swing 0
or 9999 uA with its reason, and never stops the run.

tests/divider_meas.test runs this code on synthetic waveforms built at test
time from tests/cases/meas/divider/cases.txt. It covers a locked output at
fin/2, a locked output 0.9 output period late in a run of exactly 68 input
periods, one missed toggle at either alignment, a dropped pulse, 1.01 x fin/2,
input and output swapped, flat outputs, a run cut at 70 % of the window,
delay drift just inside and just past 1/8 period, swing of 299 and 301 mVpp on
I and Q in both orders, supply current around 750 uA, and missing or garbled
files.

The sensitivity bench, benches/sens.sp, searches by count for the least
differential amplitude that divides at 2.08 GHz. It tries 200 mVpp first. If
that divides, four halvings between 0 and 200 mVpp follow, which gives a
12.5 mVpp resolution. If not, it tries 400 and then 800 mVpp, and halves four
times below the first that divides. It prints 999 when nothing up to 800 mVpp
divides. So a point costs 5, 6 or 7 transients, or 3 when nothing divides, and
the deck prints the count. Each step is judged by the same division counter
as the divide bench (benches/meas/step.tcl), and the search itself lives in
benches/meas/search.ngs, which the CACE datasheet shares. A step that cannot be
measured counts as not dividing, so a broken step never reads as a pass.

tests/sens_search.test runs the search on a behavioural stand-in divider
(tests/cases/sens/, test-only) with known thresholds. The stand-in locks from
190, 210 or 520 mVpp, follows the clock at fin, stays flat, or runs free from
60 mVpp and locks only from 130 mVpp. Each gives its figure within one step
and with its count of transients, and the free-running stand-in reads 137.5,
not the 60 mVpp where it starts toggling.

The I/Q phase error is 360 (tQ - tI) / Tout - 90 degrees, from each rising
crossing of I to the next rising crossing of Q, averaged over the 24 output
periods after settling. It is positive when Q lags I by more than a quarter
period, and 999 when either output does not divide. The free-running
frequency counts the rising crossings of I over the last two thirds of a run
with no clock, and reads 0 when fewer than four follow.

`.param cwire` adds a wiring estimate to each output in the decks. It stays 0
at sign-off, where the extraction carries the wiring.

## Results at schematic level

Commands run at commit 502f639, on build/sch/cmldiv2.spice:

    signoff sim signoff/cmldiv2.toml divide --schematic
    signoff sim signoff/cmldiv2.toml swing --schematic
    signoff sim signoff/cmldiv2.toml idd --schematic

| row | condition | result | limit |
|---|---|---|---|
| 1 divides | 5 corners at 1.08 V, -40, 27 and 85 C, 1.6, 1.84 and 2.08 GHz, 200 and 800 mVpp | ratio 2.0000 in all 90 points, delay spread 0.0 ps | 1.99 to 2.01 |
| 2 supply current | tt, 1.2 V, 27 C, 2.08 GHz, 200 mVpp | 333.1 uA, reference included | at most 750 uA |
| 3 swing | ss, 1.08 V, rppd bcs and wcs, -40 and 85 C, 2.08 GHz | least 482.9 mVpp | at least 300 mVpp |

Swing at each point, mVpp:

| corner | temp | 200 mVpp in | 800 mVpp in |
|---|---|---|---|
| ss_1v08_rlo | -40 C | 490.8 | 612.6 |
| ss_1v08_rlo | 85 C | 482.9 | 629.3 |
| ss_1v08_rhi | -40 C | 557.3 | 686.0 |
| ss_1v08_rhi | 85 C | 557.2 | 711.2 |

The low-sheet rppd at 85 C gives the least swing, as the specification's row 5
condition assumes.

### Sensitivity (row 4)

From `signoff sim signoff/cmldiv2.toml sens --schematic` at commit e49230a,
5 transients at each point, 62 s on eight cores. The limit is 200 mVpp.

| corner | -40 C | 27 C | 85 C | margin |
|---|---|---|---|---|
| tt_1v20 | 25 | 25 | 25 | 175 mVpp |
| tt_1v08 | 25 | 25 | 25 | 175 mVpp |
| ss_1v08_rlo | 37.5 | 37.5 | 50 | 150 mVpp |
| ss_1v08_rhi | 25 | 25 | 25 | 175 mVpp |
| ff_1v08_rlo | 25 | 50 | 62.5 | 137.5 mVpp |
| ff_1v08_rhi | 50 | 37.5 | 37.5 | 150 mVpp |

Figures are in mVpp, with the 12.5 mVpp resolution of the search. The worst
point, ff_1v08_rlo at 85 C, needs 62.5 mVpp. This agrees with the margin study
below, where 50 mVpp at 2.08 GHz locked 14 of 15 corners.

The curves run the same search from 0.5 to 4 GHz at tt_1v08, 27 C and at the
worst corner. They come from `make sens-curve` (benches/char/sens_curve.py) at
commit e49230a, and their table is doc/cmldiv2_sens.csv.

![Least input amplitude against input frequency](cmldiv2_sens.png)

| input | tt_1v08, 27 C | ff_1v08_rlo, 85 C |
|---|---|---|
| 0.5 GHz | 275 | 375 |
| 1.0 GHz | 200 | 275 |
| 1.6 GHz | 100 | 162.5 |
| 1.84 GHz | 62.5 | 112.5 |
| 2.08 GHz | 25 | 62.5 |
| 2.25 GHz | 25 | 25 |
| 3.0 GHz | 225 | 200 |
| 3.5 GHz | 650 | 500 |
| 4.0 GHz | none up to 800 | none up to 800 |

The curve has its floor near twice the free-running frequency, about 2.1 to
2.3 GHz, as an injection-locked divider does. Within the band, the bottom
needs the most input. At 1.6 GHz the worst corner needs 162.5 mVpp, which
leaves 37.5 mVpp against the 200 mVpp of row 1, against 137.5 mVpp at the
2.08 GHz point that row 4 judges. signoff/pending carries this for the
specification's owner.

### Mismatch (row 5 and the low band)

From `signoff sim signoff/cmldiv2.toml mc --schematic` at commit 260db12, 50
fixed-seed samples for each condition, 150 transients in 102 s on eight cores.

| row | condition | ratio | swing, least / greatest | limit |
|---|---|---|---|---|
| mc_divides, mc_swing (row 5) | ss_1v08_rlo, 85 C, 2.08 GHz, 200 mVpp | 2.0000 in all 50 | 430.6 / 529.9 mVpp, sigma 23.0 | 1.99 to 2.01, at least 300 mVpp |
| mc_divides_low_band (project) | ff_1v08_rlo, 85 C, 1.6 GHz, 200 mVpp | 2.0000 in all 50 | 500.9 / 625.1 mVpp | 1.99 to 2.01 |
| mc_divides_low_band (project) | ss_1v08_rlo, 85 C, 1.6 GHz, 200 mVpp | 2.0000 in all 50 | 457.5 / 572.7 mVpp | 1.99 to 2.01 |

The project's own row runs the same seeds at 1.6 GHz, where the divider needs
the most pull from its free-running frequency. Its first corner is where the
sensitivity at 1.6 GHz has the least margin. `signoff sim signoff/cmldiv2.toml
sens --schematic --at fin=1.6e9` gave 162.5 mVpp at ff_1v08_rlo 85 C, the
greatest of the 18 points (50 to 162.5 mVpp). Its second is row 5's own
condition, which needs 137.5 mVpp there, the second least margin. No sample
loses lock at either. The least swing of row 5, 430.6 mVpp at seed 38, equals
the figure of the CACE run below at the same seeds.

### I/Q phase (stretch)

From `signoff sim signoff/cmldiv2.toml iq --schematic` at commit 260db12, 50
samples at tt_1v08, 27 C, 2.08 GHz and 200 mVpp:

| row | figure | limit | status |
|---|---|---|---|
| iq_phase_each | -4.35 to 4.15 degrees, 8 of 50 outside | -3 to 3 degrees | missed |
| iq_phase_3sigma | 6.07 degrees (sigma 1.94) | at most 3 degrees | missed |

Without mismatch the error is 0.00 degrees. The spread comes from the clock
pairs. A clock-pair offset moves the instant at which a latch turns
transparent by the offset over the clock's slope, 2 pi f x 100 mV, or
1.31 mV/ps. Each 16 um x 0.13 um device draws 2.70 mV of threshold, 0.31 mV of
mobility and 1.86 mV of its 2 nm length term (the kit's mismatch model, as in
the fk sample-cell guide), so a pair has 4.65 mV and moves its latch by
3.56 ps. Two independent latches give 5.03 ps, or 1.88 degrees of the
961.5 ps output period, against 1.94 simulated.

The error falls with the clock amplitude. At 800 mVpp the same offsets would
give a quarter of it, about 0.5 degrees. A wider clock pair helps less,
because the length term does not shrink with area. These rows are stretch
rows and gate nothing. They stay on signoff/pending.

tests/iq_delay.test checks the sign and scale of the figure on the
schematic. 20 ps of ideal delay added to Q must add 7.49 degrees within
0.3 degrees, so a swapped sign or a factor of 2 fails.

### Latch-ratio study

`make latch-study` (benches/char/latch_study.py) redraws the latch pair at
0.4 to 1.2 times the 8 um sense pair in copies of the schematic's netlist and
runs, at ss_1v08_rlo 85 C and at ff_1v08_rlo -40 C, the sensitivity search
from 0.5 to 4 GHz, the free-running bench and the swing bench. The run at
commit 260db12 took 8 min 14 s on eight cores. Its table is doc/cmldiv2_latch.csv.

![Least input amplitude against input frequency for six latch ratios](cmldiv2_latch.png)

| latch / sense | free-running, ss 85 C / ff -40 C | swing at 200 mVpp, ss 85 C | least input at 1.6 / 2.08 GHz, ss 85 C | the same, ff -40 C |
|---|---|---|---|---|
| 0.4 | none / none | 0 mVpp | none up to 800 / 775 mVpp | 575 / 500 mVpp |
| 0.6 | none / 1.970 GHz | 0 mVpp | 425 / 337.5 mVpp | 312.5 / 237.5 mVpp |
| 0.8 | 1.595 / 1.461 GHz | 446.9 mVpp | 250 / 175 mVpp | 187.5 / 125 mVpp |
| 1.0 | 1.292 / 1.220 GHz | 478.0 mVpp | 162.5 / 87.5 mVpp | 125 / 62.5 mVpp |
| 1.125 (design) | 1.176 / 1.120 GHz | 482.9 mVpp | 137.5 / 50 mVpp | 100 / 25 mVpp |
| 1.2 | 1.120 / 1.070 GHz | 483.7 mVpp | 112.5 / 37.5 mVpp | 87.5 / 25 mVpp |

A weak latch cannot hold its state: at 0.4 nothing oscillates and the block
needs most of a volt to toggle, and at 0.6 the output stays flat at 200 mVpp
and ss 85 C. From 0.8 up the block free-runs, and a stronger latch lowers the
free-running frequency. That moves the floor of the curve down in frequency,
which helps the bottom of the band and costs margin above 3 GHz, outside it.
0.8 misses row 1 at 1.6 GHz (250 mVpp at ss 85 C). From 1.0 up every ratio
meets rows 1, 3 and 4 at both corners.

The design keeps 1.125. At the worst corner of the band, ff_1v08_rlo at 85 C,
a short run of the same search at 1.6, 1.84 and 2.08 GHz gave 162.5, 112.5 and
62.5 mVpp for 1.125, 137.5, 87.5 and 37.5 mVpp for 1.2, and 200, 162.5 and
112.5 mVpp for 1.0. So 1.2 would add 25 mVpp at the weakest point of the
band. Its 9.6 um latch lies off the sizing script's 1 um grid, so the change
waits for the script and the schematic to move together, and the pending list
holds it as design:latch-ratio-1.2.

### Planted faults on the schematic

| fault | patch | row it must break | result on the schematic |
|---|---|---|---|
| tail device width halved | tests/faults/tail_w_halved.patch, 8 um in place of 16 um | swing and mc_swing | caught: swing 0 to 219.9 mVpp, Monte Carlo swing 0.8 to 12 mVpp |
| latch as strong as the sense pair | tests/faults/strong_latch.patch, 8 um in place of 9 um | divides or sensitivity | not caught, a listed miss |

The tail fault ran through `signoff run signoff/cmldiv2.toml --only faults`,
which judges the rows on the schematic while the block has no layout. The
strong-latch fault makes this latch weaker, ratio 1.0 in place of 1.125, and
signoff sim of its patched netlist meets every row: ratio 2.0000 at all 90
points of row 1, least swing 478 mVpp, and at most 112.5 mVpp in row 4 (at
ff_1v08_rlo 85 C). The sweep above shows that only a ratio of 0.8 or less
breaks a row, so the fault has no [[fault]] entry and stays on the pending
list with this as its reason. The design is not weakened to make it visible.

### CACE

`make cace CACE_JOBS=6` ran the CACE datasheet (CACE 2.13.0) at commit
746f589 on the same schematic netlist, 239 transients in about 3 min on six
cores. Rows 1 to 4 give the figures of the signoff runs above.

| row | worst | limit | runs |
|---|---|---|---|
| divides | 2.0000 | 1.99 to 2.01 | 90 |
| supply_current | 333.1 uA | at most 750 uA | 1 |
| swing | 482.9 mVpp, ss_1v08_rlo 85 C | at least 300 mVpp | 8 |
| sensitivity | 62.5 mVpp, ff_1v08_rlo 85 C | at most 200 mVpp | 18 |
| mc_divides | 2.0000 | 1.99 to 2.01 | 50 |
| mc_swing | 430.6 mVpp, seed 38 | at least 300 mVpp | 50 |

The Monte Carlo rows use the kit's mos_ss_mismatch and res_bcs_mismatch
sections with seeds 1 to 50 at ss_1v08_rlo, 85 C. They stand unchecked against
a second simulation until the Monte Carlo bench of signoff exists.

tests/cace.test compares CACE with the plain benches on the same netlist and
models at tt, and requires agreement within 1 %. Both sides measure with the
same Tcl procedures.

| figure | point | CACE | plain bench |
|---|---|---|---|
| supply current | tt_1v20, 27 C, 2.08 GHz, 200 mVpp | 333.12 uA | 333.12 uA |
| ratio | tt_1v08, 27 C, 2.08 GHz, 200 mVpp | 2.0000 | 2.0000 |
| swing | tt_1v08, 27 C, 2.08 GHz, 200 mVpp | 548.5 mVpp | 548.5 mVpp |

### With a wiring estimate

The plan estimates 6 to 10 fF of wiring on each latch output from the
extracted fk samples. With `--at cwire=8e-15` on the same commit, row 1 again reads 2.0000 in all 90
points, and the least swing is 450.6 mVpp (ss_1v08_rlo, 85 C, 200 mVpp).

### Margin at the bottom of the band

A copy of benches/divide.sp with the amplitude loop set to 100 and 50 mVpp
ran through `signoff sim --schematic` on the same commit (15 corners, the three
frequencies). The block locks at 100 mVpp in 15 of 15 corners at 2.08 GHz, 14
at 1.84 GHz and 9 at 1.6 GHz. At 1.6 GHz it needs between 100 and 200 mVpp at
ss and ff with low-sheet rppd at 27 and 85 C, at ff with high-sheet rppd at
85 C, and at tt 85 C. The weakest corner is ff_1v08_rlo at 85 C, which also
misses 1.84 GHz at 100 mVpp. The bottom of the band, not the top, holds the
least margin, so the mismatch run at 1.6 GHz of the plan belongs at that
corner. signoff/pending carries this for the specification's owner.

With no clock the block free-runs, as an injection-locked divider of this
kind does. A copy of the divide deck with the clock amplitude at 0, run on the
same netlist, gave these output frequencies, counted from 10 ns to the end of the 32.7 ns run:

| corner | temp | free-running output |
|---|---|---|
| ss, wcs, 1.08 V | -40 C | 0.972 GHz |
| tt, 1.08 V | 27 C | 1.062 GHz |
| tt, 1.2 V | 27 C | 1.063 GHz |
| ff, bcs, 1.08 V | -40 C | 1.120 GHz |
| ff, bcs, 1.08 V | 85 C | 1.169 GHz |
| ss, bcs, 1.08 V | 85 C | 1.176 GHz |

The band's outputs run from 0.8 to 1.04 GHz, so the clock must pull the block
down by up to a third at 1.6 GHz. That is why the bottom of the band needs the
most amplitude. At 2.08 GHz a clock of 50 mVpp locked 14 of the 15 corners.

### Crossings study

The specification's ranges allow corners that its locked rows do not hold.
signoff/cmldiv2_crossings.toml names them, and `make crossings` runs the divide
and swing benches there on the schematic, outside CI. Results at commit
c5777cd:

| corner | process | vdd | temp | rppd | divide, 6 points | least swing, 200 / 800 mVpp in |
|---|---|---|---|---|---|---|
| tt_1v20 | tt | 1.2 V | 27 C | typical | 2.0000 at all | 591.2 / 747.9 mVpp |
| tt_1v08_rlo | tt | 1.08 V | 27 C | bcs | 2.0000 at all | 508.9 / 653.9 mVpp |
| tt_1v08_rhi | tt | 1.08 V | 27 C | wcs | 2.0000 at all | 580.4 / 734.2 mVpp |
| ss_1v20_hot | ss | 1.2 V | 85 C | typical | 2.0000 at all | 567.9 / 724.1 mVpp |
| ff_1v20_cold | ff | 1.2 V | -40 C | typical | 2.0000 at all | 618.3 / 773.0 mVpp |

The six points are those of the divide bench: 1.6, 1.84 and 2.08 GHz at 200
and 800 mVpp. No crossing needs a row of its own.

### Simulation time

One schematic transient at 1.6 GHz (42.5 ns at 5 ps, one thread, tt, 1.08 V,
27 C, 200 mVpp) took 3.6 to 4.2 s wall in three runs of ngspice-45 here. The
whole divide bench on the schematic, 90 transients on eight cores, took 48 s.
With the layout's dummies and the KLU solver the same point takes 7.6 s at
5 ps and 3.4 s at 10 ps (Simulation cost, below).

## Layout

gen/cmldiv2.tcl draws the block from the fk primitives in one column a latch.
Each latch is one cell, drawn once and placed twice. The slave is the master
turned about a vertical axis, so that I and Q see the same wiring and the two
sense pairs face each other across the gap between the columns.

![Layout of cmldiv2](cmldiv2_layout.png)

### Floorplan

From the top down, a column holds the load pair, one row with the latch and
sense pairs, the clock pair and, shared by both columns, the bias mirror.

- The loads are two rppd resistors of two 1 um by 5.27 um bars each,
  interleaved with a dummy bar at each end (fk::resload -heads). Their output
  pins end at the heads of the last bars, one bar wide on one strap, so that
  no output strap runs the width of the load.
- The latch pair (left) and the sense pair (right) stand in one row, turned
  over so that their gate straps face the load and their drain straps face the
  clock pair. The two drain straps of each output join across the 0.6 um gap
  between the pairs on metal2. The latch pair's 2.25 um fingers put its drain
  straps 0.25 um farther from its gates than the sense pair's, so it sits
  0.25 um higher and the drain straps line up.
- Each output runs on one vertical metal3 track from its load head through
  the latch pair's gate strap to the drain straps. The two tracks stand
  1.4 um apart with a vss track between them, which ties the latch pair's
  bulk strap to the load's.
- The clock pair sits centred under the row. One short metal3 wire a node
  joins its drains to the sources of the sense and latch pairs.
- One fk::mirror row under both clock pairs holds both tails, split either
  side of the reference (fk::mirror -split), so that each tail's drain strap
  serves only its own column and reaches its clock pair by one metal3 wire.
  A two-strap bus between the clock pairs and the mirror carries clk_p and
  clk_n.
- The outputs cross between the columns on four metal2 straps in the sense
  pairs' row, in the order i_p, q_p, i_n, q_n, so that no output runs beside
  its complement. Each column's outputs rise to their straps and the straps
  rise on to the other column's sense gates, on tracks that alternate a
  column's own outputs with the other's, 1 um from each complement.
- No output runs on a bus across the block. The load straps, the clock pairs'
  bulk straps and the mirror's bulk each reach the ring by their own vss stub.

| cell | size | holds |
|---|---|---|
| cmldiv2 | 26.82 x 34.47 um, 928.17 um2 | the core inside its ring |
| latch | 11.80 x 23.84 um | loads, latch and sense pairs, clock pair |
| bias | 14.64 x 6.05 um | the 1:4:4 mirror, 18 fingers and a dummy at each end |

The area meets the specification's 10,000 um2.

### Checks

From `make layout-checks` at commit aff10be:

| check | result |
|---|---|
| drc, the kit's KLayout deck | no violation |
| lvs against the xschem netlist | 41 devices and 9 ports match |
| pex, Magic with wire resistance | 144.6 fF and 770 resistors of wiring (217.3 fF and 836 on the first layout) |
| ring check | 96 transistors inside one closed ptap loop, contacted, its metal on vss |
| wiring | no node within its target, see below |

The schematic carries the layout's dummies as shorted devices, one finger
each, so that both netlists hold the same devices.

### Wiring budget

The divider locks by injection, and wiring on its inner nodes slows it.
`make wiring-budget` (benches/char/wiring_budget.py) measures, on the
schematic at 150 uA a tail, the wiring it tolerates with every node loaded
together. In copies of the netlist it adds grounded capacitors inside each
latch, k x 25 fF on q_p and on q_n, k x 20 fF on the tail and k x 14 fF on
each clock-pair drain (sense and hold), the proportions of the earlier
single-node sweeps. The benches' 20 fF output loads stay in place. A grounded
capacitor stands for the effective wiring, the capacitance to everything else
plus twice that to the complementary output. Each k runs the divide bench at
all 15 row-1 conditions and passes when all 90 points divide. The run on the
two-bar loads (the schematic of commit 47fb501) gave doc/cmldiv2_wiring_budget.csv:

| k | output / tail / clock-pair drain | points that fail |
|---|---|---|
| 0.4 | 10 / 8 / 5.6 fF | none |
| 0.5 | 12.5 / 10 / 7 fF | none |
| 0.55 | 13.75 / 11 / 7.7 fF | none |
| 0.6 | 15 / 12 / 8.4 fF | ff_1v08_rhi, 85 C, 2.08 GHz, 200 mVpp |

| node, each latch | tolerated | target (80 %) |
|---|---|---|
| output, q_p and q_n (effective) | 13.75 fF | 11.0 fF |
| tail | 11.0 fF | 8.8 fF |
| clock-pair drain, sense and hold | 7.7 fF | 6.2 fF |

These are about half of what the single-node sweeps at tt and ss 85 C had
suggested (25, 20 and 14 fF). The high-sheet rppd corners at the top of the
band set the limit. At k = 0.55 the sensitivity search (`python3
benches/char/wiring_budget.py --margins 0.55`) needs 200 mVpp at
ff_1v08_rhi, 85 C, 150 to 162.5 mVpp at the other ff_1v08_rhi temperatures
and at ss_1v08_rhi, 85 C, and 87.5 to 100 mVpp at tt, all at 2.08 GHz, and at
most 87.5 mVpp at 1.6 GHz. Loading one kind of node alone at ff_1v08_rhi,
85 C, 25 fF on the outputs fails at 1.84 and 2.08 GHz, while 20 fF on the
tails or 14 fF on the clock-pair drains alone still divides, so the output
nodes bind first. The same search on the four-bar loads of the first layout
reached k = 0.6.

benches/cmldiv2_wiring.txt holds the targets, and `make wiring` judges each
node against them.

### Wiring per node

From `make wiring` at commit aff10be, capacitance-only extraction, in fF:

| node | to everything | to its complement | effective | target |
|---|---|---|---|---|
| i_p | 16.69 | 2.50 | 19.19 | 11.0 |
| i_n | 16.42 | 2.50 | 18.91 | 11.0 |
| q_p | 16.56 | 2.53 | 19.08 | 11.0 |
| q_n | 16.65 | 2.53 | 19.17 | 11.0 |
| xm_tail | 15.71 | | 15.71 | 8.8 |
| xs_tail | 15.02 | | 15.02 | 8.8 |
| xm_sense | 13.05 | | 13.05 | 6.2 |
| xm_hold | 13.21 | | 13.21 | 6.2 |
| xs_sense | 13.05 | | 13.05 | 6.2 |
| xs_hold | 13.21 | | 13.21 | 6.2 |

The first layout carried 49 fF effective on each output, 18.6 and 20.5 fF on
the tails and 13.8 fF on the clock-pair drains. Summed apart from the
script, with awk over the Cw lines of build/wiring/cmldiv2.spice, the 15
capacitors on i_p give 16.693 fF, 2.496 fF of it to i_n, 19.188 fF effective,
as the script prints. The largest shares of i_p are 5.6 fF to vss (the substrate and the vss
metal), 3.4 and 2.8 fF to the master's hold and sense nodes, the source
fingers beside its drain fingers, 2.5 fF to i_n and 0.9 fF to each of q_p and
q_n.

No node meets its target, and at 150 uA none can. Extracted alone, the clock
pair of 2 um fingers puts 6.2 fF on each of its drains and the sense pair 6.2
fF on its sources, 12.4 of the sense node's 13.05 fF before any wire and twice
its 6.2 fF target. A trial extraction of the same pairs in 4 um fingers (the
clock pair with four fingers a device, the sense pair with two) cut a
clock-pair drain's share of the clock pair from 6.2 to 4.3 fF, the tail node's
from 11.4 to 8.6 fF, and a sense drain and gate from 3.3 and 3.0 to 2.4 and
1.8 fF. The sizing table describes 2 um fingers only, and a wider finger
carries more current per um (1.2 to 1.4 times at 6 um, benches/char/nmos.sp),
so wider fingers change the devices and wait for the sizing at the tail
current chosen on the extraction. The pending list holds the miss as
layout:cmldiv2-wiring.

### After extraction

From `signoff sim signoff/cmldiv2.toml divide -D divider_layout=build/gds/{cell}.gds`
at commit aff10be, row 1 on Magic's extraction with wire resistance at all
five row-1 corners, 90 transients:

| corner | temp | 1.6 GHz, 200 mVpp | 1.6 GHz, 800 mVpp | 1.84 GHz, 200 mVpp | 1.84 GHz, 800 mVpp | 2.08 GHz, 200 mVpp | 2.08 GHz, 800 mVpp |
|---|---|---|---|---|---|---|---|
| tt_1v08 | -40 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 |
| tt_1v08 | 27 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 |
| tt_1v08 | 85 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 |
| ss_1v08_rlo | -40 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 |
| ss_1v08_rlo | 27 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 |
| ss_1v08_rlo | 85 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 |
| ss_1v08_rhi | -40 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 |
| ss_1v08_rhi | 27 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 |
| ss_1v08_rhi | 85 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | **0** | 2.0000 |
| ff_1v08_rlo | -40 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 |
| ff_1v08_rlo | 27 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 |
| ff_1v08_rlo | 85 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | 2.0000 |
| ff_1v08_rhi | -40 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | **0** | 2.0000 |
| ff_1v08_rhi | 27 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | **0** | 2.0000 |
| ff_1v08_rhi | 85 C | 2.0000 | 2.0000 | 2.0000 | 2.0000 | **0** | 2.0000 |

86 of the 90 points divide. 2.08 GHz at 200 mVpp fails at ff_1v08_rhi at all
three temperatures and at ss_1v08_rhi at 85 C, where 19 to 21 output edges
follow the settling time in place of 24, so the outputs run at about 0.76 to
0.84 GHz against the 1.04 GHz they must reach. Every point at 800 mVpp and
every point at 1.6 and 1.84 GHz divides. The first layout did not divide at
tt_1v08, 27 C at any of the three frequencies. The failing points are those
that the wiring budget names first, the high-sheet rppd corners at the top of
the band, which fits the outputs' 19 fF against the 13.75 fF tolerated.

### Simulation cost

Every divider bench and both CACE templates include benches/solver.spi, which
sets ngspice's KLU solver (`.option klu`) and the transient step. Every `tran`
line and the sensitivity search read that step as their step and their
largest internal step. signoff inlines the file into each run deck, CACE
reads it through CACE{root}, and benches/ngspice.tcl copies it beside the
decks the tests run, so signoff, CACE and the plan's make mc all run with the
same solver and step. Change them only in this file. tests/solver.test fails
when a deck or template stops reading it.

`make solver-step` (benches/char/solver_step.py, outside CI) compares KLU
with the default solver (Sparse 1.3) and a 10 ps step with 5 ps, and writes
doc/cmldiv2_solver_step.csv. It extracts the layout once and simulates that
one netlist in every run, because signoff's rc extraction gives a slightly
different netlist on each run of the same GDS (the pending list holds this as
tool:cmldiv2-extraction-order). Its run at commit aff10be, 70 runs three at a
time on a busy machine, gave:

| comparison | points | result |
|---|---|---|
| KLU against the default solver, extraction | 1.84 GHz, 200 mVpp at tt_1v08 27 C, ss_1v08_rlo 85 C and ff_1v08_rlo -40 C; Monte Carlo samples 1 and 2 at ss_1v08_rlo 85 C | the same ratio and swing at every point; iout and qout differ by at most 0.0084 mV over the run |
| KLU against the default solver, schematic | the same points | the same ratio and swing; the waveforms differ by at most 2.3e-5 mV |
| 10 ps against 5 ps, schematic | 1.6, 1.84 and 2.08 GHz at ff_1v08_rlo 85 C | 15 of 15 criteria hold: the same ratio, swings within 0.2 mVpp, the same least amplitude (162.5, 125, 75 mVpp), I/Q errors within 0.01 degree |
| 10 ps against 5 ps, extraction | the same points | 15 of 15 hold: swings within 0.3 mVpp, the same least amplitude (50, 37.5, 125 mVpp), I/Q errors within 0.01 degree |
| 10 ps against 5 ps, extraction | 1.6, 1.84 and 2.08 GHz at ff_1v08_rhi 85 C, where the extraction fails first | 13 of 13 measurable criteria hold: the same ratio (0 at 2.08 GHz at both steps), swings within 0.4 mVpp, the same least amplitude (62.5, 175, 325 mVpp), I/Q errors equal at 1.6 and 1.84 GHz |

The criteria are those of the plan: the same ratio, a swing within 1 %, a
least amplitude within one search step (12.5 mVpp) and an I/Q error within
0.1 degree. At ff_1v08_rhi, 85 C and 2.08 GHz the I/Q error has no figure at
either step, because neither divides at 200 mVpp there, so that one criterion
is not compared. It is to be compared again once the divider divides there,
and the pending list holds it. Every other criterion holds at every point, so
the benches run at 10 ps since commit 602dac2.

The least amplitudes of the step comparison are also row 4's figure at two
corners after extraction: at 2.08 GHz the extracted divider needs 125 mVpp at
ff_1v08_rlo 85 C and 325 mVpp at ff_1v08_rhi 85 C, against row 4's 200 mVpp.

One extracted transient on one core, timed on an otherwise idle machine with
`taskset -c 7` and ngspice-45: the divide bench's point at 1.6 GHz and
200 mVpp (68 input periods, 42.5 ns, the longest of the band), tt_1v08 and
27 C, on signoff's rc extraction of commit aff10be (108 devices, 782
resistors and 484 capacitors in its netlist; the layout of commit 602dac2 is the same):

| netlist | solver, step | time | against 5 ps and KLU |
|---|---|---|---|
| schematic | KLU, 5 ps | 7.6 s | |
| schematic | KLU, 10 ps | 3.4 s | |
| extraction | default, 5 ps | 334 s | 8.3 times |
| extraction | KLU, 5 ps | 40.4 s | 1 |
| extraction | KLU, 10 ps | 20.7 s | 0.51 |

The budget of one transient is what CI's 60 minutes on two cores leave after
everything else, over the plan's count of about 330 transient units (every
row, the project's own rows and the faults that re-run rows, at their shares
of the two cores). The timed clean-clone run of commit 06495a0 (.ci/run under
`taskset -c 0,1`, 18 min 31 s in all) spent 5 min 7 s outside the divider's
rows and faults: installs, views, unit tests, rings, the layout checks and
fk_cells. The whole run on the extraction adds its own drc, lvs and pex and
the layout faults' builds and checks, about 2 minutes more, so about
53 minutes are left for the transients, 9.6 s a unit. One extracted
transient at 10 ps takes 20.7 s at 1.6 GHz, about 2.2 times that target, so
signoff/cmldiv2.toml still names no layout by default, and the pending list
holds the gap as budget:extracted-transient.

Fewer and wider fingers, the next remedy of the plan, wait for the sizing at
the chosen tail current (Wiring per node, above). A merged-finger extraction
given to signoff with `extracted =` is not used, so every figure on the
extraction is on Magic's full one.

## Not done yet

- The tail current chosen on the extraction, with the wiring targets and the
  finger width measured again at that current, and the sensitivity of the
  extracted netlist.
- The whole run on the extraction, within CI's 60 minutes on two cores.
- Monte Carlo with make mc N=500 and the CACE datasheet on the extracted
  netlist.
