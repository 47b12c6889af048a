# CML divide-by-2 (cmldiv2): datasheet draft

cmldiv2 divides the synthesizer's VCO signal, 1.6 to 2.08 GHz, by two and gives
the I and Q carriers of the reader, after "Design of a Frequency Synthesizer for
UHF RFID Reader Application", section 2.1.2. This draft covers the schematic,
the layout and its extraction. The block runs 225 uA a tail, the least
current whose extraction divides at every point of row 1 and needs at most
137.5 mVpp at either band edge. The layout is drawn in one column a latch, is
clean in DRC and LVS, and keeps every node's wiring within its target. The
full sign-off run judges every row and fault on the extraction of that
layout, with each device's fingers merged, meets every row of the
specification and catches every planted fault, and ends SIGNOFF PASS. The
I/Q stretch rows, which gate nothing, are missed. The pending list holds what
is open.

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
| clk_p, clk_n | in | differential clock, DC-coupled, common mode vdd - 0.2 V (0.88 V at 1.08 V, 1.0 V at 1.2 V) |
| ibias | in | bias reference current into the mirror's diode |
| i_p, i_n | out | master output (I) |
| q_p, q_n | out | slave output (Q) |

Every figure of this datasheet holds at that common mode alone. Its
tolerance has not been measured, and the block fails to divide when the
common mode lies nearer vdd, as a CML buffer's does at 200 mVpp, or at half
the supply, as an LC VCO's does.

Every figure holds with 20 fF on each of i_p, i_n, q_p and q_n. The block
needs that load to lock at the bottom of the band, and with much lighter
loads it fails to divide at 1.6 GHz at ff with low-sheet rppd and 85 C.

### Devices

Every transistor is sg13_lv_nmos, drawn in fingers near 4 um wide, the finger
of the sizing table. Each pair device has four fingers (ABBA) or eight.

| device | W | L | fingers | note |
|---|---|---|---|---|
| sense pair (MSP, MSN) | 14 um | 0.13 um | 4 of 3.5 um | |
| latch pair (MLP, MLN) | 14 um | 0.13 um | 4 of 3.5 um | latch ratio 1.0 |
| clock pair (MCS, MCH) | 28 um | 0.13 um | 8 of 3.5 um | a switch in triode at the clock's common mode |
| tail (MT) | 21 um | 0.3 um | 6 of 3.5 um | three units of the reference |
| reference (MREF) | 7 um | 0.3 um | 2 of 3.5 um | one per block |
| load (RP1, RN1) | 1 um | 7.0 um | | one rppd bar, 1868.5 ohm at the typical sheet |

The design runs 225 uA a tail, the least current whose extraction divides
across the band with at most 150 mVpp at each band edge (The tail current,
below). Until commit 26b8f52 it ran 150 uA with 2 um fingers (sense 8 um,
latch 9 um, clock 16 um, tail 16 um, two 5.27 um bars a load), and that
design divided at only 86 of the 90 points of row 1 after extraction.

### Bias

Drive ibias with 75 uA from a source tied to vdd. The mirror (1:3:3) gives
each latch 225 uA nominal. The benches set the reference with
`.param ibias=75u`.

## Sizing

The sizing script prints the design from the tail current, the designed swing
and the load, at one corner and temperature:

    tclsh sizing/cmldiv2.tcl [-itail 225u] [-swing 0.84] [-corner ss] [-temp 85] ...

It reads sizing/nmos_table.txt, a characterisation of one 4 um finger of
sg13_lv_nmos at tt, ss and ff, -40, 27 and 85 C, L 0.13 and 0.3 um. `make char`
runs benches/char/nmos.sp and writes that table again. The per-um figures hold
for that finger only. At ss 85 C a 3.5 um finger carries 4 % less current per
um and a 4.5 um finger 4 % more, so a drawn finger may lie 0.5 um either side
of 4 um.

| step | rule |
|---|---|
| load | R = swing / (2 itail), the swing being the full-steering differential swing |
| sense pair | the least width whose gm R reaches 1.55 at balance (each pair device at itail/4) |
| latch pair | the least width whose gm R reaches 1.63 at balance |
| clock pair | the least width that holds the tail node at 0.29 V and still steers 0.65 of the tail at the clock's 100 mV peak |
| fingers | each pair width rounds up to the least that splits into a multiple of four fingers of 3.5 to 4.5 um |
| tail | itail / ibias units of the reference, each a multiple of two fingers; the least such width whose saturation edge (vdsat95) sits 60 mV under the tail node |
| headroom | a swing is refused when the on device of either pair, gate at vdd and drain at vdd - itail R, falls below its saturation edge |

The gain targets come from simulation of the 150 uA design with 2 um fingers.
Designs with sense gains of 0.75 and 1.12 did not toggle at all at 200 mVpp.
The latch sets where the lock range sits in the band: an 8 um latch locked
1.6 GHz at 100 mVpp in only 4 of the 15 row-1 corners, a 10 um latch lost
2.08 GHz at 200 mVpp once 8 fF of wiring was added, and the 9 um latch held
both. Those figures are from probe runs on a scratch netlist of the same
devices with each load as one rppd bar, kept only as the reason for the
targets.

At its default point (ss 85 C, 1.08 V, vicm 0.88 V, 225 uA, 840 mVpp, ibias
75 uA) the script prints load 1866.7 ohm, sense 14 um, latch 14 um, clock
28 um, tail 21 um, tail node 0.296 V and a headroom limit of 842.0 mVpp, the
widths of the schematic. The tail-node floor was 0.27 V for the 150 uA
design. At 225 uA that floor gives a 16 um clock pair, whose tail node falls
to 0.217 V at ss -40 C and leaves the tail 24 mV short of its margin there.
At 0.29 V the pair is 28 um, the tail node 0.239 V at ss -40 C and the tail
2 mV short, and the pair still steers 0.69 of the tail.

The script sizes at that point. To see the design at another corner, give
all four widths, and the script checks them there instead of sizing:

    tclsh sizing/cmldiv2.tcl -corner tt -temp 27 -sense_w 14 -latch_w 14 -clock_w 28 -tail_w 21

It prints the same figures, `rules_broken` among them, and names each broken
rule on stderr. With the schematic's widths at 1.08 V it breaks none at ss
85 C. At tt 27 C, ff -40 C and ff 27 C it breaks the headroom rule, at tt
85 C also the latch gain target and at ff 85 C both gain targets, at ss 27 C
and tt -40 C the tail-node floor, and at ss -40 C the tail-node floor and the
tail margin. These rules are conservative away from ss 85 C. The headroom rule assumes full steering,
while a 200 mVpp clock steers only about two thirds of the tail, and the
extraction divides at every one of those corners (The tail current).

The script also estimates the free-running frequency, `f_free_ghz`. In the
half circuit at balance the two latch outputs turn in quadrature at
gm_sense / C. The large swing of the real oscillation lowers the mean gm, so
the script scales that figure by 0.725, the ratio that matched the 150 uA
schematic at ss 85 C. The script takes the typical sheet, so it is compared
with the mean of the low-sheet and high-sheet corners. Free-running output
frequency of the 225 uA schematic, clock amplitude 0 (`signoff sim
signoff/cmldiv2.toml free --schematic` at commit e3e63cb):

| corner | script | simulation, low sheet | simulation, high sheet | script over the mean |
|---|---|---|---|---|
| ss 85 C | 1.203 GHz | 1.391 GHz | 1.182 GHz | 0.93 |
| ss -40 C | 1.395 GHz | 1.363 GHz | 1.174 GHz | 1.10 |
| tt 27 C | 1.221 GHz | 1.264 GHz (typical sheet) | | 0.97 |
| ff 85 C | 1.118 GHz | 1.385 GHz | 1.167 GHz | 0.88 |
| ff -40 C | 1.267 GHz | 1.334 GHz | 1.134 GHz | 1.03 |

The estimate follows the simulation within 13 %, and not its trend over
temperature, which is almost flat in simulation. The schematic free-runs at
1.13 to 1.39 GHz at its output, above the 0.8 to 1.04 GHz it must lock to.
With the layout's wiring it free-runs lower, at about half the frequency
where the extracted sensitivity curves have their floor (The tail current,
below), so with no clock the block puts out a signal within or next to the
output band.

### Comparison with the schematic

`tclsh sizing/check.tcl` runs the script at its default point, checks that the
netlist's widths and finger counts are the script's, and simulates one
cml_latch from build/sch/cmldiv2.spice at the same point
(benches/char/latch_dc.sp, tail set to 225 uA). Every figure must lie within
10 % of the script's, and tests/sizing.test runs it. Result at commit e3e63cb:

| figure | script | simulation | ratio |
|---|---|---|---|
| load_ohm | 1866.7 | 1884.7 | 1.010 |
| swing_mvpp | 840 | 847.6 | 1.009 |
| sense gain gm R | 1.650 | 1.687 | 1.022 |
| latch gain gm R | 1.650 | 1.687 | 1.022 |
| clock steering at the clock peak | 0.691 | 0.691 | 1.000 |
| tail node, V | 0.296 | 0.294 | 0.994 |
| pair source, V | 0.349 | 0.346 | 0.991 |

The gains stand for the pair widths: with the sense width doubled, the check
fails on the widths and on the sense gain.

## Benches

benches/divide.sp, idd.sp and swing.sp drive the block with a differential
sine around the clock common mode of the Pins table (`.param vicm`), the
output loads of that section and 75 uA at ibias. Each transient runs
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

The design is chosen on its extraction (Layout, below), and the schematic
carries none of the layout's wiring, about 20 fF effective on each output.
Without it the block free-runs faster, at 1.13 to 1.39 GHz, and the bottom of
the band is harder to reach on the schematic than on the extraction. The full
run judges the rows on the extraction (Sign-off on the extraction, below).
The figures here are the schematic's own, for comparison.

From `signoff run signoff/cmldiv2.toml --only spec` at commit e3e63cb, on
build/sch/cmldiv2.spice:

| row | condition | result | limit |
|---|---|---|---|
| 1 divides | 5 corners at 1.08 V, -40, 27 and 85 C, 1.6, 1.84 and 2.08 GHz, 200 and 800 mVpp | ratio 2.0000 at 89 of 90 points; 0 at 1.6 GHz, 200 mVpp, ff_1v08_rlo, 85 C | 1.99 to 2.01 |
| 2 supply current | tt, 1.2 V, 27 C, 2.08 GHz, 200 mVpp | 523.4 uA, reference included | at most 750 uA |
| 3 swing | ss, 1.08 V, rppd bcs and wcs, -40 and 85 C, 2.08 GHz | least 489.7 mVpp | at least 300 mVpp |

The point that fails is the one the extraction's wiring brings into reach: at
ff_1v08_rlo, 85 C the schematic free-runs at 1.39 GHz at its output and
cannot be pulled down to 0.8 GHz with 200 mVpp, while the extraction divides
there (After extraction, below).

Swing at each point, mVpp:

| corner | temp | 200 mVpp in | 800 mVpp in |
|---|---|---|---|
| ss_1v08_rlo | -40 C | 498.2 | 618.8 |
| ss_1v08_rlo | 85 C | 489.7 | 632.3 |
| ss_1v08_rhi | -40 C | 583.6 | 711.0 |
| ss_1v08_rhi | 85 C | 585.2 | 735.9 |

The low-sheet rppd at 85 C gives the least swing, as the specification's row 5
condition assumes.

### Sensitivity (row 4)

From the same run, in mVpp at 2.08 GHz, with the 12.5 mVpp resolution of the
search. The limit is 200 mVpp.

| corner | -40 C | 27 C | 85 C | margin |
|---|---|---|---|---|
| tt_1v20 | 62.5 | 87.5 | 100 | 100 mVpp |
| tt_1v08 | 62.5 | 75 | 100 | 100 mVpp |
| ss_1v08_rlo | 75 | 87.5 | 112.5 | 87.5 mVpp |
| ss_1v08_rhi | 37.5 | 50 | 62.5 | 137.5 mVpp |
| ff_1v08_rlo | 87.5 | 100 | 137.5 | 62.5 mVpp |
| ff_1v08_rhi | 37.5 | 50 | 75 | 125 mVpp |

On the schematic 2.08 GHz lies well below twice the free-running frequency,
so the low-sheet corners need the most. On the extraction the same row needs
at most 100 mVpp, at ff_1v08_rhi (The tail current, below).

The curves below are those of the 150 uA design with 2 um fingers. They run
the same search from 0.5 to 4 GHz at tt_1v08, 27 C and at that design's
worst corner, and come from `make sens-curve` (benches/char/sens_curve.py) at
commit e49230a. Their table is doc/cmldiv2_sens.csv. The extraction's curves
of the 225 uA design are in The tail current, below.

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
2.08 GHz point that row 4 judges. The specification keeps rows 4 and 5 at
2.08 GHz, and the project's own Monte Carlo rows at 1.6 GHz cover the bottom
of the band at the corners the extraction shows weakest (Monte Carlo at the
band edges, below).

### Mismatch (row 5 and the band edges)

From the same run, 50 fixed-seed samples for each condition:

| row | condition | ratio | swing, least / greatest | limit |
|---|---|---|---|---|
| mc_divides, mc_swing (row 5) | ss_1v08_rlo, 85 C, 2.08 GHz, 200 mVpp | 2.0000 in all 50 | 448.1 / 515.8 mVpp | 1.99 to 2.01, at least 300 mVpp |
| mc_divides_low_band (project) | ff_1v08_rlo, 85 C, 1.6 GHz, 200 mVpp | 0 in 37 of 50 | | 1.99 to 2.01 |
| mc_divides_low_band (project) | ss_1v08_rlo, 85 C, 1.6 GHz, 200 mVpp | 2.0000 in all 50 | | 1.99 to 2.01 |
| mc_divides_high_band (project) | ff_1v08_rhi, 85 C, 2.08 GHz, 200 mVpp | 2.0000 in all 50 | | 1.99 to 2.01 |

The project's rows run at the worst corner of each band edge on the
extraction (Monte Carlo at the band edges, below). On the schematic the
samples at ff_1v08_rlo lose lock for the reason that row 1 fails there, and
on the extraction all of them divide.

### I/Q phase (stretch)

From the same run, 50 samples at tt_1v08, 27 C, 2.08 GHz and 200 mVpp:

| row | figure | limit | status |
|---|---|---|---|
| iq_phase_each | -4.33 to 4.39 degrees, 7 of 50 outside | -3 to 3 degrees | missed |
| iq_phase_3sigma | 6.42 degrees (mean -0.07, sigma 2.16) | at most 3 degrees | missed |

Without mismatch the error is 0.00 degrees. The clock pairs account for most
of the spread. A clock-pair offset moves the instant at which a latch turns
transparent by the offset over the clock's slope, 2 pi f x 100 mV, or
1.31 mV/ps. For the 150 uA design each 16 um x 0.13 um device drew 2.70 mV of
threshold, 0.31 mV of mobility and 1.86 mV of its 2 nm length term (the kit's
mismatch model, as in the fk sample-cell guide), 1.88 degrees in all against
1.94 simulated at commit 260db12. The 28 um devices of this design scale the
first two by the square root of 16/28, to 2.04 and 0.23 mV, and keep the
length term, so a pair has 3.92 mV and moves its latch by 3.00 ps. Two
independent latches give 4.24 ps, or 1.59 degrees of the 961.5 ps output
period. The run gives 2.16 degrees, so the clock pairs explain a little over
half of the variance at 225 uA, and the rest, likely the 14 um sense and
latch pairs, has not been broken down.

The error falls with the clock amplitude. At 800 mVpp the clock-pair share
would be a quarter of it. These rows are stretch rows and gate nothing. They
stay on signoff/pending. On the merged extraction the same 50 samples give
-5.26 to 4.59 degrees, 6 of them outside 3 degrees, and 5.71 degrees for the
mean plus 3 sigma (mean -0.49, sigma 2.06), against the hand estimate of
1.59 degrees sigma for the clock pairs alone (Sign-off on the extraction,
below).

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

That sweep ran on the 150 uA schematic, whose design kept 1.125. At its
worst corner, ff_1v08_rlo at 85 C, a short run of the same search at 1.6,
1.84 and 2.08 GHz gave 162.5, 112.5 and 62.5 mVpp for 1.125, 137.5, 87.5 and
37.5 mVpp for 1.2, and 200, 162.5 and 112.5 mVpp for 1.0.

The ratio was decided again on the extraction, together with the tail
current, each trial drawn, checked in LVS and extracted with wire
resistance, and searched with the sensitivity bench at 85 C:

| design | ff_1v08_rlo, 1.6 GHz | ss_1v08_rlo, 1.6 GHz | ff_1v08_rlo, 2.08 GHz | ff_1v08_rhi, 2.08 GHz |
|---|---|---|---|---|
| 300 uA, ratio 1.125 (16 and 18 um) | 162.5 mVpp | 137.5 mVpp | 62.5 mVpp | 37.5 mVpp |
| 300 uA, ratio 1.2 (15 and 18 um) | 162.5 mVpp | 137.5 mVpp | 50 mVpp | not run |
| 225 uA, ratio 1.0 (14 and 14 um, the design) | 137.5 mVpp | 112.5 mVpp | 25 mVpp | 100 mVpp |
| 225 uA, ratio 1.21 (14 and 17 um, 840 mVpp swing lowered to 820) | 75 mVpp | 62.5 mVpp | 62.5 mVpp | 200 mVpp |

At 300 uA a ratio of 1.2 in place of 1.125 left the bottom of the band where
it was. At 225 uA a ratio of 1.21 moves the lock range down, as on the
schematic: it halves the least input at 1.6 GHz but doubles it at 2.08 GHz
at ff_1v08_rhi, where it reaches 200 mVpp, over the 150 mVpp that each band
edge is held to. The 17 um latch also needs the swing lowered to 820 mVpp to
keep its headroom. The design therefore keeps the sizing script's ratio of
1.0, whose worst band edge needs 137.5 mVpp. The 300 uA trials ran on drafts of
the change after commit 26b8f52 that were not committed, the 225 uA ones on
the layout of commit e3e63cb and on a copy of it with the wider latch.

### Planted faults on the schematic

Before the layout was named, the faults ran on the schematic:

| fault | patch | row it must break | result on the schematic |
|---|---|---|---|
| tail device width halved | tests/faults/tail_w_halved.patch, 10.5 um in place of 21 um | swing and mc_swing | caught: swing 72.3 to 327.3 mVpp, 7 of 8 points under 300 mVpp |
| latch stronger than the design's | tests/faults/strong_latch.patch, 17 um in place of 14 um | sensitivity | not caught |

The tail fault's swing comes from `signoff sim signoff/cmldiv2.toml swing
--schematic` on a copy with the patch applied, on the sources of commit
e3e63cb.

The plan's fault draws the latch as strong as the sense pair, and this
design's latch already is, at a ratio of 1.0. The patch therefore draws it
at 17 um, a ratio of 1.21. With it the schematic meets every row: ratio
2.0000 at all 90 points of row 1, least swing 497.9 mVpp, and at most
62.5 mVpp in row 4 (`signoff sim signoff/cmldiv2.toml divide sens swing
--schematic` on the patched copy). On the extraction the same latch, with the
swing lowered to 820 mVpp, needed 200 mVpp at 2.08 GHz at ff_1v08_rhi 85 C
(Latch-ratio study, above), so its [[fault]] entry is on row 4. The whole run
judges every fault on the extraction, where this one is caught (Sign-off on
the extraction, below).

### CACE

The CACE datasheet (CACE 2.13.0) runs rows 1 to 5 and both I/Q stretch rows.
`make cace CACE_NETLIST=build/merged/cmldiv2.spice CACE_JOBS=2` at commit
addb5bf ran it on the merged extraction that signoff simulates, 289
transients in 750 s on two cores:

| row | worst | where | limit | runs |
|---|---|---|---|---|
| divides | 2.0000 | every point | 1.99 to 2.01 | 90 |
| supply_current | 515.2 uA | tt_1v20, 27 C | at most 750 uA | 1 |
| swing | 448.0 mVpp | ss_1v08_rlo, 85 C, 200 mVpp | at least 300 mVpp | 8 |
| sensitivity | 100 mVpp | ff_1v08_rhi, 85 C | at most 200 mVpp | 18 |
| mc_divides | 2.0000 | all 50 seeds | 1.99 to 2.01 | 50 |
| mc_swing | 418.3 mVpp | seed 1 | at least 300 mVpp | 50 |
| iq_phase_each (stretch) | -5.26 degrees, 6 of 50 outside | seed 14 | -3 to 3 degrees | 50 |
| iq_phase_3sigma (stretch) | 5.71 degrees, mean -0.49, sigma 2.06 | the same seeds | at most 3 degrees | 50 |

Every figure is the whole run's on the same netlist (Sign-off on the
extraction, below). CACE forms no 3 sigma figure, so cace/run.py forms it as
signoff does, the mean plus 3 times the sample sigma, with the mean minus
3 sigma, -6.68 degrees, printed beside it.

tests/cace.test compares CACE with the plain benches on the same netlist and
models at tt, and requires agreement within 1 %. Both sides measure with the
same Tcl procedures. On the sources of commit addb5bf:

| figure | point | schematic, CACE / plain bench | merged extraction, CACE / plain bench |
|---|---|---|---|
| supply current | tt_1v20, 27 C, 2.08 GHz, 200 mVpp | 523.35 / 523.35 uA | 515.18 / 515.18 uA |
| ratio | tt_1v08, 27 C, 2.08 GHz, 200 mVpp | 2.0000 / 2.0000 | 2.0000 / 2.0000 |
| swing | tt_1v08, 27 C, 2.08 GHz, 200 mVpp | 563.1 / 563.1 mVpp | 505.2 / 505.2 mVpp |
| I/Q error, seed 2 | tt_1v08, 27 C, 2.08 GHz, 200 mVpp | 1.66 / 1.66 degrees | not run |

The Monte Carlo rows use the kit's mismatch sections with seeds 1 to 50,
which draw the same samples as signoff's.

### With a wiring estimate

The plan estimates 6 to 10 fF of wiring on each latch output from the
extracted fk samples. On the 150 uA design, with `--at cwire=8e-15` at commit
746f589, row 1 again read 2.0000 in all 90 points, and the least swing was
450.6 mVpp (ss_1v08_rlo, 85 C, 200 mVpp). The wiring of the layout is larger,
and the extraction now carries it (Layout, below).

### Margin at the bottom of the band

This study ran on the 150 uA design at commit 746f589. A copy of
benches/divide.sp with the amplitude loop set to 100 and 50 mVpp ran through
`signoff sim --schematic` (15 corners, the three frequencies). The block locks at 100 mVpp in 15 of 15 corners at 2.08 GHz, 14
at 1.84 GHz and 9 at 1.6 GHz. At 1.6 GHz it needs between 100 and 200 mVpp at
ss and ff with low-sheet rppd at 27 and 85 C, at ff with high-sheet rppd at
85 C, and at tt 85 C. The weakest corner is ff_1v08_rlo at 85 C, which also
misses 1.84 GHz at 100 mVpp. The bottom of the band, not the top, holds the
least margin, so the mismatch run at 1.6 GHz of the plan belongs at that
corner. The specification keeps its rows at 2.08 GHz, and the project's own
rows cover the bottom of the band.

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
e3e63cb:

| corner | process | vdd | temp | rppd | divide, 6 points | least swing, 200 / 800 mVpp in |
|---|---|---|---|---|---|---|
| tt_1v20 | tt | 1.2 V | 27 C | typical | 2.0000 at all | 602.6 / 757.9 mVpp |
| tt_1v08_rlo | tt | 1.08 V | 27 C | bcs | 2.0000 at all | 513.6 / 655.1 mVpp |
| tt_1v08_rhi | tt | 1.08 V | 27 C | wcs | 2.0000 at all | 605.2 / 756.6 mVpp |
| ss_1v20_hot | ss | 1.2 V | 85 C | typical | 2.0000 at all | 581.4 / 735.4 mVpp |
| ff_1v20_cold | ff | 1.2 V | -40 C | typical | 2.0000 at all | 628.5 / 782.7 mVpp |

The six points are those of the divide bench: 1.6, 1.84 and 2.08 GHz at 200
and 800 mVpp. No crossing needs a row of its own.

### Simulation time

On the 150 uA design, one schematic transient at 1.6 GHz (42.5 ns at 5 ps,
one thread, tt, 1.08 V, 27 C, 200 mVpp) took 3.6 to 4.2 s wall in three runs
of ngspice-45 here. The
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

- The loads are two rppd bars of 1 um by 7.0 um, side by side with a dummy
  bar at each end (fk::resload -segments 1 -heads). The load is turned over
  so that its output pins, which end at the bars' heads one bar wide, face
  the latch pair below and no output strap runs the width of the load. It
  stands right of the latch pair's left edge, so that its vss strap reaches
  over the sense pair.
- The latch pair (left) and the sense pair (right) stand in one row, turned
  over so that their gate straps face the load and their drain straps face the
  clock pair. The two drain straps of each output join across the 0.6 um gap
  between the pairs on metal2. Both pairs have 3.5 um fingers, so their
  drain straps line up without a lift.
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
| cmldiv2 | 26.88 x 39.39 um, 1058.8 um2 | the core inside its ring |
| latch | 11.80 x 27.20 um | loads, latch and sense pairs, clock pair |
| bias | 11.92 x 7.55 um | the 1:3:3 mirror, 14 fingers and a dummy at each end |

The area meets the specification's 10,000 um2.

### Checks

From `make layout-checks` at commit e3e63cb:

| check | result |
|---|---|
| drc, the kit's KLayout deck | no violation |
| lvs against the xschem netlist | 37 devices and 9 ports match |
| pex, Magic with wire resistance | 153.8 fF and 749 resistors of wiring (144.6 fF and 770 on the 150 uA layout) |
| ring check | 92 transistors inside one closed ptap loop, contacted, its metal on vss |
| wiring | every node within its target, see below |

The schematic carries the layout's dummies as shorted devices, one finger
each, so that both netlists hold the same devices. Since commit 50d2da9 pex
judges the merged netlist of `make extracted`, which holds the same 153.8 fF
and 654 of the resistors (The merged netlist, below).

### Wiring budget

The divider locks by injection, and wiring on its inner nodes slows it.
`make wiring-budget` (benches/char/wiring_budget.py) measures, on the
schematic, the wiring it tolerates with every node loaded together. In copies
of the netlist it adds grounded capacitors inside each latch, k x 25 fF on
q_p and on q_n, k x 20 fF on the tail and k x 14 fF on each clock-pair drain
(sense and hold), the proportions of the earlier single-node sweeps. The
benches' 20 fF output loads stay in place. A grounded capacitor stands for
the effective wiring, the capacitance to everything else plus twice that to
the complementary output. Each k runs the divide bench at all 15 row-1
conditions and passes when all 90 points divide. It climbs a grid of k to
its first failing k and then halves twice, and `BUDGET_ARGS="--grid ..."`
sets another grid. The run at 225 uA a tail (`make wiring-budget
BUDGET_ARGS="--grid 0.8,1.2,1.6,2.0,2.4"` on the schematic of commit
e3e63cb) gave doc/cmldiv2_wiring_budget.csv:

| k | output / tail / clock-pair drain | points that fail |
|---|---|---|
| 0.8 | 20 / 16 / 11.2 fF | none |
| 1.2 | 30 / 24 / 16.8 fF | none |
| 1.4 | 35 / 28 / 19.6 fF | none |
| 1.5 | 37.5 / 30 / 21 fF | none |
| 1.6 | 40 / 32 / 22.4 fF | ff_1v08_rhi, 85 C, 2.08 GHz, 200 mVpp |

| node, each latch | tolerated | target (80 %) |
|---|---|---|
| output, q_p and q_n (effective) | 37.5 fF | 30.0 fF |
| tail | 30 fF | 24.0 fF |
| clock-pair drain, sense and hold | 21 fF | 16.8 fF |

The same search tolerated k = 0.55 at 150 uA with 2 um fingers (13.75, 11
and 7.7 fF, on the schematic of commit 47fb501) and k = 2.2 at 300 uA (55, 44
and 30.8 fF, first failing at 2.3, on a draft of this change), so the
tolerance grows faster than the current. At every current the first point to
fail is 2.08 GHz at 200 mVpp with high-sheet rppd. Like the row-1 check, this
search asks only that every point divide, and the least input at each band
edge is judged on the extraction itself (The tail current, below).

benches/cmldiv2_wiring.txt holds the targets, and `make wiring` judges each
node against them.

### Wiring per node

From `make layout-checks` at commit e3e63cb, capacitance-only extraction,
in fF:

| node | to everything | to its complement | effective | target |
|---|---|---|---|---|
| i_p | 17.95 | 2.60 | 20.55 | 30.0 |
| i_n | 17.05 | 2.60 | 19.65 | 30.0 |
| q_p | 17.35 | 2.65 | 20.01 | 30.0 |
| q_n | 17.79 | 2.65 | 20.44 | 30.0 |
| xm_tail | 18.96 | | 18.96 | 24.0 |
| xs_tail | 18.47 | | 18.47 | 24.0 |
| xm_sense | 16.52 | | 16.52 | 16.8 |
| xm_hold | 16.32 | | 16.32 | 16.8 |
| xs_sense | 16.51 | | 16.51 | 16.8 |
| xs_hold | 16.32 | | 16.32 | 16.8 |

Every node is within its target. The clock-pair drains have the least room,
0.3 to 0.5 fF, and most of their capacitance is the 28 um clock pair's own
drain fingers and the pairs' source fingers. Summed apart from the script,
with awk over the capacitor lines of build/wiring/cmldiv2.spice, the 12
capacitors on i_p give 17.954 fF, 2.599 fF of it to i_n, 20.553 fF
effective, as the script prints. The largest shares of i_p are 5.6 fF to vss
(the substrate and the vss metal), 4.1 and 3.5 fF to the master's hold and
sense nodes, the source fingers beside its drain fingers, 2.6 fF to i_n and
1.2 and 0.7 fF to q_n and q_p.

The 150 uA layout with 2 um fingers carried 19.2 fF effective on each output,
15.7 fF on each tail and 13.1 fF on each clock-pair drain, against targets of
11.0, 8.8 and 6.2 fF at that current, and the first layout 49 fF on each
output.

### After extraction

This section and the next two give figures on Magic's full extraction, from
runs made before signoff/cmldiv2.toml named the layout. The same commands
now simulate the merged netlist, and take `-D divider_extracted=` for the
full one. The whole run's figures are in Sign-off on the extraction, below.

`signoff sim signoff/cmldiv2.toml divide sens -D divider_layout=build/gds/{cell}.gds`
at commit 08c1fe6, on the layout of commit e3e63cb and Magic's extraction
with wire resistance, meets rows 1 and 4 at every corner. Row 1 divides at
all 90 points, ratio 2.0000 with a delay spread of 0.0 ps, at 200 and
800 mVpp, at 1.6, 1.84 and 2.08 GHz, at the five row-1 corners and -40, 27
and 85 C. An earlier run of row 1 on the same sources gave the same. Row 4
needs, at 2.08 GHz:

| corner | -40 C | 27 C | 85 C | margin |
|---|---|---|---|---|
| tt_1v20 | 37.5 | 37.5 | 37.5 | 162.5 mVpp |
| tt_1v08 | 37.5 | 37.5 | 37.5 | 162.5 mVpp |
| ss_1v08_rlo | 25 | 25 | 25 | 175 mVpp |
| ss_1v08_rhi | 50 | 62.5 | 87.5 | 112.5 mVpp |
| ff_1v08_rlo | 25 | 25 | 25 | 175 mVpp |
| ff_1v08_rhi | 75 | 87.5 | 100 | 100 mVpp |

The 150 uA layout divided at 86 of those 90 points. 2.08 GHz at 200 mVpp
failed at ff_1v08_rhi at all three temperatures and at ss_1v08_rhi at 85 C,
where its outputs ran at about 0.76 to 0.84 GHz, and the first layout did not
divide at tt_1v08, 27 C at any of the three frequencies.

### The tail current

The tail current is the least whose extraction divides at every row-1 point
and needs at most 150 mVpp at 1.6 GHz and at 2.08 GHz, each at its own worst
corner, so that the extracted block keeps 50 mVpp to row 4's 200 mVpp at both
band edges. Each tail is a whole number of 75 uA mirror units, so the
candidates are 150, 225 and 300 uA. Each was sized by the script, drawn,
checked in LVS, extracted with wire resistance, and run through the divide
bench at all 90 points and the sensitivity search at all 15 row-1 conditions:

| tail | design | row 1 on the extraction | worst at 1.6 GHz | worst at 2.08 GHz | rule |
|---|---|---|---|---|---|
| 150 uA | 2 um fingers, latch ratio 1.125, layout of commit 26b8f52 (row 1 at commit aff10be) | 86 of 90 | 62.5 mVpp, ff_1v08_rhi 27 C | 325 mVpp, ff_1v08_rhi 85 C | missed at 2.08 GHz, and rows 1 and 4 missed |
| 225 uA | 4 um fingers, latch ratio 1.0, layout of commit e3e63cb | 90 of 90 | 137.5 mVpp, ff_1v08_rlo 85 C | 100 mVpp, ff_1v08_rhi 85 C | met |
| 300 uA | 4 um fingers, latch ratio 1.125, a draft of this change | 90 of 90 | 162.5 mVpp, ff_1v08_rlo 85 C | 62.5 mVpp, ff_1v08_rlo 85 C | missed at 1.6 GHz |

The design runs 225 uA. The current sets where the lock range sits in the
band. At 150 uA the wiring slows the block, its lock range sits low and the
top of the band fails first, at high-sheet rppd. At 300 uA the block is fast
and free-runs high, so the bottom of the band fails first, at low-sheet rppd.
225 uA holds both edges, with 12.5 mVpp of room at the bottom and 50 mVpp at
the top, and draws 523.4 uA at row 2's condition on the schematic, against
its 750 uA.

The least dividing input of the extraction at every row-1 condition, in mVpp,
from `make sens-extracted` at commit 08c1fe6 on the layout of commit e3e63cb
(doc/cmldiv2_sens_extracted.csv). It runs `signoff sim signoff/cmldiv2.toml
sens -D divider_layout=build/gds/{cell}.gds` at the five row-1 corners, at
-40, 27 and 85 C and at 1.6, 1.84 and 2.08 GHz, 45 searches on a fresh
extraction each time. Two earlier runs of the same searches on the same
layout, one at commit e3e63cb and one on the sources of that commit before
it was made, gave the same 45 figures.

| corner | temp | 1.6 GHz | 1.84 GHz | 2.08 GHz |
|---|---|---|---|---|
| tt_1v08 | -40 C | 62.5 | 25 | 37.5 |
| tt_1v08 | 27 C | 87.5 | 37.5 | 37.5 |
| tt_1v08 | 85 C | 100 | 37.5 | 37.5 |
| ss_1v08_rlo | -40 C | 75 | 50 | 25 |
| ss_1v08_rlo | 27 C | 100 | 50 | 25 |
| ss_1v08_rlo | 85 C | 112.5 | 62.5 | 25 |
| ss_1v08_rhi | -40 C | 50 | 25 | 50 |
| ss_1v08_rhi | 27 C | 50 | 25 | 62.5 |
| ss_1v08_rhi | 85 C | 62.5 | 25 | 87.5 |
| ff_1v08_rlo | -40 C | 87.5 | 50 | 25 |
| ff_1v08_rlo | 27 C | 112.5 | 62.5 | 25 |
| ff_1v08_rlo | 85 C | 137.5 | 87.5 | 25 |
| ff_1v08_rhi | -40 C | 50 | 25 | 75 |
| ff_1v08_rhi | 27 C | 62.5 | 25 | 87.5 |
| ff_1v08_rhi | 85 C | 75 | 25 | 100 |

The bottom of the band is weakest at low-sheet rppd and high temperature,
ff_1v08_rlo and ss_1v08_rlo at 85 C, where the load is lowest and the block
free-runs fastest. The top of the band is weakest at high-sheet rppd,
ff_1v08_rhi and ss_1v08_rhi at 85 C. Typical tt_1v08 needs at most 100 mVpp.
On the schematic of the 150 uA design the bottom of the band was weakest at
ff_1v08_rlo 85 C too. Its study with lumped wiring had put the top edge's
least margin at tt and ss 85 C, and on the extraction it lies at
ff_1v08_rhi.

`make sens-extracted` then runs the search from 1.4 to 2.3 GHz at the worst
condition of each band edge (doc/cmldiv2_sens_extracted_curves.csv):

![Least input against input frequency on the extraction at the worst condition of each band edge](cmldiv2_sens_extracted.png)

| input | ff_1v08_rlo, 85 C | ff_1v08_rhi, 85 C |
|---|---|---|
| 1.4 GHz | 187.5 | 137.5 |
| 1.5 GHz | 162.5 | 112.5 |
| 1.6 GHz | 137.5 | 75 |
| 1.72 GHz | 112.5 | 37.5 |
| 1.84 GHz | 87.5 | 25 |
| 1.96 GHz | 50 | 50 |
| 2.08 GHz | 25 | 100 |
| 2.2 GHz | 25 | 150 |
| 2.3 GHz | 37.5 | 187.5 |

Each curve has its floor near twice the block's free-running frequency with
its wiring, about 2.1 to 2.2 GHz at ff_1v08_rlo and 1.84 GHz at
ff_1v08_rhi, and the band lies between the two floors, so each corner sets
one band edge. Past each edge the least input rises by 25 to 50 mVpp for
each 0.1 GHz, and both curves stay under row 4's 200 mVpp from 1.4 to
2.3 GHz.

### Monte Carlo at the band edges

The project's own Monte Carlo rows run at the worst corner of each band edge
in the table above, beside row 5's own condition: mc_divides_low_band at
ff_1v08_rlo, 85 C (137.5 mVpp at 1.6 GHz) and at ss_1v08_rlo, 85 C (row 5's
condition, 112.5 mVpp at 1.6 GHz), and mc_divides_high_band at ff_1v08_rhi,
85 C (100 mVpp at 2.08 GHz). Row 5 itself stays at ss_1v08_rlo, 85 C and
2.08 GHz, where the specification puts it. On the extraction, from `signoff
sim signoff/cmldiv2.toml mc -D divider_layout=build/gds/{cell}.gds` on the
layout of commit e3e63cb, the same 50 seeds at each condition, 200
transients:

| row | condition | divides | swing, least / mean / sigma |
|---|---|---|---|
| mc_divides, mc_swing (row 5) | ss_1v08_rlo, 85 C, 2.08 GHz | 50 of 50 | 421.9 mVpp (sample 7) / 443.6 / 14.5 mVpp |
| mc_divides_low_band | ff_1v08_rlo, 85 C, 1.6 GHz | 50 of 50 | |
| mc_divides_low_band | ss_1v08_rlo, 85 C, 1.6 GHz | 50 of 50 | |
| mc_divides_high_band | ff_1v08_rhi, 85 C, 2.08 GHz | 50 of 50 | |

Every sample divides at both band edges. The extraction's wiring lowers row
5's swing by about 40 mVpp against the schematic's 486.2 mVpp mean, and
leaves 122 mVpp over the 300 mVpp limit at the least sample.

### Monte Carlo with make mc

`make mc N=500 JOBS=6` ran 500 mismatch samples at each condition of the
Monte Carlo rows and the I/Q rows on the merged extraction at commit addb5bf,
2500 transients in about 39 min on six cores, seeds 1 to 500 (README, Monte
Carlo). Seed k draws signoff's sample k, so the first 50 are the whole run's.

| condition | rows | divide | swing, least / mean / sigma |
|---|---|---|---|
| ss_1v08_rlo, 85 C, 2.08 GHz | mc_divides, mc_swing (row 5) | 500 of 500 | 405.1 mVpp (sample 415) / 443.4 / 15.3 mVpp |
| ff_1v08_rlo, 85 C, 1.6 GHz | mc_divides_low_band | 500 of 500 | 483.7 mVpp (sample 58) / 531.7 / 17.6 mVpp |
| ss_1v08_rlo, 85 C, 1.6 GHz | mc_divides_low_band | 500 of 500 | 448.2 mVpp (sample 359) / 493.9 / 16.5 mVpp |
| ff_1v08_rhi, 85 C, 2.08 GHz | mc_divides_high_band | 500 of 500 | 475.2 mVpp (sample 415) / 522.6 / 16.7 mVpp |

| condition | rows | mean | sigma | 3 sigma | range | outside 3 degrees |
|---|---|---|---|---|---|---|
| tt_1v08, 27 C, 2.08 GHz | iq_phase_each, iq_phase_3sigma | -0.80 degrees | 2.09 degrees | 6.28 degrees | -7.32 (sample 173) to 5.05 degrees (sample 348) | 85 of 500 |

No sample failed. Every sample divides at every condition, and row 5's least
swing over 500 samples, 405.1 mVpp, keeps 105 mVpp over its limit, about
2.5 sigma below the mean. The mean plus 3 sigma, the figure signoff judges,
is 5.48 degrees.

The I/Q sigma of 500 samples, 2.09 degrees, agrees with the 2.06 degrees of
signoff's 50, within the spread of a sigma from 50 samples, about 0.2
degrees. The hand estimate of the clock pairs alone is 1.59 degrees (I/Q
phase, above), so the clock pairs give about 58 % of the variance, and the
rest has not been broken down.

![Swing of row 5 in 500 samples](cmldiv2_mc_swing.png)

![I/Q phase error in 500 samples](cmldiv2_mc_iq.png)

### Sign-off on the extraction

signoff/cmldiv2.toml names build/gds/cmldiv2.gds, so the whole run judges
drc, lvs and pex on the layout that make has just drawn, and every row and
fault on its extraction. It simulates the merged-finger netlist that `make
extracted` writes from Magic's extraction with wire resistance (The merged
netlist, below). From the whole run of `make signoff` in the clean-clone
.ci/run of commit 50d2da9, with the schematic's figures of commit e3e63cb
beside it (the circuit is the same):

| row | condition | extraction, worst | where | schematic |
|---|---|---|---|---|
| 1 divides | 5 corners, -40, 27 and 85 C, 1.6, 1.84 and 2.08 GHz, 200 and 800 mVpp | ratio 2.0000 at all 90 points | | 89 of 90, 0 at 1.6 GHz, 200 mVpp, ff_1v08_rlo, 85 C |
| 2 supply current | tt_1v20, 27 C, 2.08 GHz | 515.2 uA | | 523.4 uA |
| 3 swing | ss, -40 and 85 C, 2.08 GHz, 200 and 800 mVpp | 448.0 mVpp | ss_1v08_rlo, 85 C, 200 mVpp | 489.7 mVpp, same point |
| 4 sensitivity | 6 corners, -40, 27 and 85 C, 2.08 GHz | 100 mVpp | ff_1v08_rhi, 85 C | 137.5 mVpp, ff_1v08_rlo, 85 C |
| 5 mc_divides | 50 samples, ss_1v08_rlo, 85 C, 2.08 GHz | 2.0000 in all 50 | | all 50 |
| 5 mc_swing | the same samples | 418.3 mVpp | sample 1 | 448.1 mVpp, sample 13 |
| 6 area | layout | 1058.8 um2 | | |
| mc_divides_low_band (project) | 50 samples at ff_1v08_rlo and at ss_1v08_rlo, 85 C, 1.6 GHz | 2.0000 in all 100 | | 63 of 100, 37 lose lock at ff_1v08_rlo |
| mc_divides_high_band (project) | 50 samples, ff_1v08_rhi, 85 C, 2.08 GHz | 2.0000 in all 50 | | all 50 |
| iq_phase_each (stretch) | 50 samples, tt_1v08, 27 C, 2.08 GHz | -5.26 to 4.59 degrees, 6 outside 3 | sample 14 | -4.33 to 4.39, 7 outside |
| iq_phase_3sigma (stretch) | the same samples | 5.71 degrees, mean -0.49, sigma 2.06 | | 6.42 degrees, mean -0.07, sigma 2.16 |

Every row of the specification and both of the project's rows are met after
extraction. Row 4 at each condition, in mVpp:

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt_1v20 | 25 | 37.5 | 37.5 |
| tt_1v08 | 25 | 37.5 | 37.5 |
| ss_1v08_rlo | 25 | 25 | 25 |
| ss_1v08_rhi | 50 | 62.5 | 75 |
| ff_1v08_rlo | 25 | 25 | 25 |
| ff_1v08_rhi | 75 | 87.5 | 100 |

Against Magic's full extraction (After extraction, above) two conditions
moved by one search step, tt_1v20 at -40 C and ss_1v08_rhi at 85 C, each
12.5 mVpp lower. Row 3's swing at each point, mVpp:

| corner | temp | 200 mVpp in | 800 mVpp in |
|---|---|---|---|
| ss_1v08_rlo | -40 C | 468.9 | 561.8 |
| ss_1v08_rlo | 85 C | 448.0 | 568.0 |
| ss_1v08_rhi | -40 C | 520.8 | 614.6 |
| ss_1v08_rhi | 85 C | 498.2 | 625.5 |

The extraction's wiring lowers the swing by about 40 mVpp against the
schematic, as it does row 5's, and leaves 148 mVpp over the limit at the
least point.

The faults check runs each planted fault on a patched copy, whose build
draws the layout and merges its extraction again:

| fault | patch | check it must fail | result |
|---|---|---|---|
| tail device width halved | tests/faults/tail_w_halved.patch | spec:swing | caught: 0.6 to 241.3 mVpp, all 8 points under 300 mVpp |
| tail device width halved | the same | spec:mc_swing | caught: 0.4 to 9.1 mVpp, all 50 samples under 300 mVpp |
| latch stronger than the design's | tests/faults/strong_latch.patch | spec:sensitivity | caught: 225 mVpp at ff_1v08_rhi, 85 C, against at most 200 |
| tail source left open | tests/faults/tail_source_open.patch | lvs | caught: three tail-source nets unmatched |
| guard ring too close to a pair | tests/faults/divider_ring_spacing.patch | drc | caught: pSD.d, 2 places |
| guard ring segment deleted | tests/faults/ring_segment_deleted.patch | make check-ring | caught: ring open |

On the extraction the halved tail's swing falls to 0.6 to 241.3 mVpp, far
below the schematic's 72.3 to 327.3 mVpp, since the wiring's load leaves the
weaker latch almost no swing. The strong latch,
which the schematic does not notice, needs 225 mVpp at the top of the band
at the corner where the design needs 100 mVpp.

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
with the default solver (Sparse 1.3), a 10 ps step with 5 ps, and the merged
netlist with Magic's full extraction, and writes doc/cmldiv2_solver_step.csv.
It extracts the layout once and simulates that one netlist in every run,
because signoff's rc extraction gives a slightly different netlist on each
run of the same GDS (the pending list holds this as
tool:cmldiv2-extraction-order), and it merges that same netlist for the
merge comparison. Its run at commit 097067f on the 225 uA design, 88 runs
four at a time (`--jobs 4`), gave:

| comparison | points | result |
|---|---|---|
| KLU against the default solver, extraction | 1.84 GHz, 200 mVpp at tt_1v08 27 C, ss_1v08_rlo 85 C and ff_1v08_rlo -40 C; Monte Carlo samples 1 and 2 at ss_1v08_rlo 85 C | 10 of 10 criteria hold: the same ratio and swing at every point; iout and qout differ by at most 4.7e-5 mV over the run |
| KLU against the default solver, schematic | the same points | 10 of 10 hold; the waveforms differ by at most 7.4e-5 mV |
| 10 ps against 5 ps, extraction | 1.6, 1.84 and 2.08 GHz at ff_1v08_rlo and ff_1v08_rhi, 85 C | 30 of 30 hold: the same ratio, swings within 0.2 mVpp, the same least amplitude (137.5, 87.5, 25 and 75, 25, 100 mVpp), I/Q errors within 0.01 degree |
| 10 ps against 5 ps, schematic | 1.6, 1.84 and 2.08 GHz at ff_1v08_rlo 85 C | 13 of 15 hold: the same ratio, swings within 1.9 mVpp, the same least amplitude (212.5, 175, 137.5 mVpp), I/Q errors within 0.01 degree at 1.84 and 2.08 GHz |
| merged against full extraction, 10 ps | 1.6, 1.84 and 2.08 GHz at ff_1v08_rlo and ff_1v08_rhi, 85 C | 18 of 18 hold: the same ratio, swings within 1.0 mVpp (0.21 %), the same least amplitude at all six points; iout and qout differ by at most 1.6 mV over the run |

The criteria are those of the plan: the same ratio, a swing within 1 %, a
least amplitude within one search step (12.5 mVpp) and an I/Q error within
0.1 degree. The two criteria without a figure are the schematic's I/Q error
at 1.6 GHz at ff_1v08_rlo, 85 C, where the schematic divides at neither step
at 200 mVpp, the point that row 1 misses on the schematic alone. On the
extraction every criterion holds at both worst corners, the I/Q error at
2.08 GHz at ff_1v08_rhi included, which the 150 uA design's run at commit
aff10be could not compare. The benches therefore keep 10 ps.

The merge comparison runs the same two I/Q mismatch samples on both netlists
and shows them unjudged. Seed k draws other mismatch on a netlist with other
devices, one draw a finger on the full extraction and one a merged device on
the merged netlist, so sample k of one is no sample of the other (Mismatch
follows the device, in The merged netlist, below). The whole run's 50 I/Q
samples on the merged netlist give a sigma of 2.06 degrees against 2.16 on
the schematic, whose devices draw their mismatch the same way.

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
53 minutes are left for the transients, 9.6 s a unit. One transient of
Magic's full extraction at 10 ps took 20.7 s at 1.6 GHz, about 2.2 times that
target.

Fewer and wider fingers, the fourth remedy of the plan, came with the 225 uA
design: its fingers are 3.5 um wide in place of 2 um, and its rc extraction
holds 100 devices, 757 resistors and 390 capacitors, against 108 devices,
782 resistors and 484 capacitors at 150 uA. Timed in one session on signoff's
run deck of the layout of commit e3e63cb cut to that one point, with
`taskset -c 7`, the 225 uA extraction took 30.7 and 31.5 s and the 150 uA
one 32.2 s, against 5.1 s for the schematic. The wider fingers of the larger
devices kept the extraction's cost where it was, about six times the
schematic's.

### The merged netlist

ngspice spent its time on the extraction's size: a profile of that point on
the same deck (`rusage all`) gave 691 circuit equations, 13.1 s of device
loading and 12.3 s of matrix factoring in 27.5 s. Each of the 92 transistor fingers was
its own device with its own terminal nodes in the wire network. The last
remedy of the plan is therefore in: `make extracted` writes
build/merged/cmldiv2.spice from Magic's extraction with gen/merge_fingers.py
(README, The extracted netlist), and signoff simulates it through
`extracted =`. The fingers of each device become one device with m fingers,
and their terminals join into one node for each terminal. Every wire and
capacitor between nodes that stay apart is kept. The 92 fingers become 22
devices, 654 of the 757 wires stay, and all 390 capacitors stay whole, since
no capacitor lies inside a joined node. The netlist has 271 circuit
equations.

Mismatch follows the device, as on the schematic. The kit's model draws the
threshold and mobility terms with a sigma over the square root of m x W x L,
so a merged device of m fingers draws them as the whole device does. It
draws the width and length terms once an instance, so the merged device
draws one length for all its fingers, as the schematic's device with ng
fingers does, where Magic's full extraction would draw one a finger and
average them. The merged netlist's Monte Carlo therefore keeps the
schematic's length term, 1.86 mV of each clock pair's offset (I/Q phase,
above).

Before the Makefile keeps the netlist, gen/merge_check.py compares each node
of the wiring targets in both netlists. From `make extracted` at commit
50d2da9, in fF:

| node | total | coupling to signal nets | to its complement |
|---|---|---|---|
| i_p | 17.954 | 12.363 | 2.599 |
| i_n | 17.051 | 12.249 | 2.599 |
| q_p | 17.352 | 12.063 | 2.654 |
| q_n | 17.789 | 12.748 | 2.654 |
| xm_tail | 18.963 | 15.369 | |
| xs_tail | 18.469 | 14.797 | |
| xm_sense | 16.517 | 15.557 | |
| xm_hold | 16.321 | 15.160 | |
| xs_sense | 16.508 | 15.550 | |
| xs_hold | 16.321 | 15.160 | |

Every figure is the same in both netlists, against the 5 % that the check
allows. The total and the complement give each output's effective wiring,
20.55 fF on i_p, within the 19.7 to 20.6 fF that the wiring script reads from
the extraction with capacitance alone (Wiring per node, above).

One transient at the same point, 1.6 GHz and 200 mVpp at tt_1v08 and 27 C,
on one core of an otherwise idle machine (`taskset -c 7`, ngspice-45, KLU,
10 ps), twice each in one session, on the netlists of commit 50d2da9:

| netlist | devices, wires, capacitors | time |
|---|---|---|
| schematic | 37 devices | 3.3 and 3.1 s |
| Magic's full extraction | 100, 757, 390 | 20.3 and 24.3 s |
| merged extraction | 30, 654, 390 | 6.4 and 6.6 s |

The merged extraction runs about 3.4 times as fast as the full one and about
twice as long as the schematic, within the target of about 9.6 s a transient
unit.

With the layout named, .ci/run on a clean clone with an empty HOME took
40 min 11 s, 40 min 28 s and 40 min 30 s at commit 50d2da9, in three runs
started together, each on two cores of its own (taskset -c 0,1, 2,3 and 4,5).
In the first, the divider's rows took 1509 s, its six faults 505 s, and the
installs, unit tests, rings, layout checks and fk_cells 6 min 37 s. A fourth
run, at commit 097067f under taskset -c 0,1 while the other six cores ran
make solver-step and make mc, took 38 min 41 s, and one at commit 735ff86
under taskset -c 0,1 on an otherwise idle machine, with make mc N=2 added to
make test, took 38 min 5 s. Each is within the specification's 60 minutes
for CI.

## Not done yet

- The I/Q stretch rows are missed: 85 of 500 samples lie outside 3 degrees
  (Monte Carlo with make mc). They gate nothing, and no change of the design
  for them has been tried.
