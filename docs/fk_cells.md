# fk sample cells: benches and limits

The sample cells of the fk_cells configuration are the fk primitives, each inside its guard
ring with the bulk on the ring's port (design review, finding R3).

| cell | primitive | device | size | ring | ports |
|---|---|---|---|---|---|
| dp_clk_gr | fk::diffpair | sg13_lv_nmos | W 4 um, L 0.13 um, 4 fingers (ABBA), 1 dummy each end | ptap | da db ga gb s b |
| dp_p_gr | fk::diffpair | sg13_lv_pmos | W 8 um, L 0.13 um, 4 fingers, 1 dummy each end | ntap, nwell = b | da db ga gb s b |
| dp_l05_gr | fk::diffpair | sg13_lv_nmos | W 4 um, L 0.5 um, 4 fingers, 2 dummies each end | ptap | da db ga gb s b |
| tail_gr | fk::mirror | sg13_lv_nmos | 1:4, unit W 2 um, L 0.3 um, 2 fingers, O O R O O, 1 dummy each end | ptap | dr do s b |
| rl_gr | fk::resload | rppd | 4 bars of 1 um x 2 um a resistor, D A B A B A B A B D | ptap | pa na pb nb b |

The LVS references are written from this description, apart from the generator (tests/cases/fk_cells/), flat,
with each dummy as its own device (both terminals on s and the gate on b for a transistor, both ends on b
for an rppd bar).

The sections below up to "Offset limits from Pelgrom's law" are about the three pairs; the mirror, the
loads and the ring check follow after them.

## Layout

gen/fk_cells.tcl draws each pair with fk::diffpair and puts it in its ring
with fk::guardring (-space 0.5 um). In the row, each letter of the pattern is
two fingers around a shared drain, so every A/B junction is the source and both
devices have -nf/2 drain regions between two of their own fingers (ABBA, -nf 4:
D AA BB BB AA D). Terminals leave on metal2 straps: da, s, db above the row,
ga, b, gb below it. The drain columns of A and of B all run out to the outer
drain strap, and the gate columns to the outer gate strap, so that A and B
cross the same straps; each matched strap has the source (or b) strap as its
neighbour on one side.

Figures of the sign-off run of commit "fk_cells: benches, cbal and offset rows from
Pelgrom's law" (`signoff run signoff/fk_cells.toml`, SIGNOFF PASS):
dp_clk_gr 50.4 um2, dp_p_gr 67.8 um2, dp_l05_gr 87.7 um2 (area, ring included);
drc, lvs and pex pass on all three.

Seen in that extraction and left as it is:
- each drain carries about 2.8 fF of wiring, 2.2 fF of it to the source net (the
  source columns run beside the drain columns up to the middle strap), about as
  much as the device's own drain capacitance; a block that needs a lighter
  drain can ask for fewer, wider fingers;
- dp_p_gr has no substrate tap (its ring is an ntap in the NWell), so the
  NWell's junction capacitance goes to a substrate node that Magic names
  untied_substrate and that only capacitors reach; it loads nothing that the
  benches measure. A block ties its substrate with its own ptap ring.

## Benches

One ngspice deck per cell (benches/fk/CELL.sp), one thread, no seed of its own. Bias as in use:
a bench tail current source of 100 uA, bench loads of 4 kohm, gates at vdd - 0.2 V for the
n-type pairs (drains at vdd - 0.2 V, so vdg = 0 and both devices are saturated) and the mirror of
that for the p-type pair (loads to ground, gates and drains at 0.2 V, nwell at vdd).

- `ca_ff`, `cb_ff`, `cbal_pct`: AC at 1 MHz, one drain at a time. The driven drain gets 1 V AC
  through a 1 mF coupling capacitor; the other drain (1 mF to an AC-zero source), the tail node
  (1 F), the gates and the bulk are AC-grounded; DC comes from the loads and the tail alone.
  C = Im(I/V)/(2 pi f), with V the AC voltage that reaches the drain, so the coupling capacitor's
  own reactance drops out. cbal = 100*|Ca-Cb|/((Ca+Cb)/2); 999 if no capacitance is found.
  Two traps met while writing it: with a 1 F coupling capacitor the drain current is lost in
  rounding (the capacitor's admittance is 1e14 times the node's; Ca read 2.37 fF where the parts
  of the current summed to 2.56 fF); and with a 1 uF tail capacitor the residual AC voltage at
  the tail, times gm, read as 0.6 fF more drain capacitance.
- `vos_mv`: DC sweep of the differential input (split evenly about the common mode) over
  +-100 mV in 1 mV steps; the crossing of v(da) and v(db) by linear interpolation, in a loop of
  the control language. No crossing prints 999; nothing in the deck can error (a deck with
  device A's gate tied to s printed vos_mv = 999 and cbal_pct = 16.4, and ngspice exited 0).

## Drain capacitance against a hand estimate

Hand estimate for one device at the bench's tt bias (reverse junction bias 1.0 V), from the kit's
lv MOS model card: overlap = eps_ox/tox_ov * lov * W; junction = bottom (drain area W * 0.19 um
for the shared drains of ng = 4), STI-side and gate-side edges, each graded as
(1 + V/Vbi)^-p; outer fringe as the card's cfrw gives.

| device | overlap | junction | fringe | hand total | simulated Ca (tt) |
|---|---|---|---|---|---|
| nmos W 4 um, L 0.13 um, ng 4 | 1.81 fF | 0.69 fF | 0.20 fF | 2.70 fF | 2.56 fF |
| nmos W 4 um, L 0.5 um, ng 4 | 1.81 fF | 0.69 fF | 0.20 fF | 2.70 fF | 2.59 fF |
| pmos W 8 um, L 0.13 um, ng 4 | 3.54 fF | 1.17 fF | 0.10 fF | 4.81 fF | 4.41 fF |

The hand figure is 4 to 9 % high. The simulated Ca of dp_clk_gr splits, by the AC currents
returning through each terminal, into 1.84 fF to the gate, 0.70 fF to the bulk and 0.02 fF to
the source: the junction agrees, and the gate side is 0.17 fF under the hand's 2.01 fF (overlap
at its oxide value plus fringe), where the model's overlap charge depends on the gate-drain bias. No factor of 2. Over the corners Ca moves by under 1 % (2.56 / 2.57 / 2.57 fF at
tt / ss / ff for dp_clk_gr). A reference written with one device per finger (ng = 1, the model's
own diffusion areas) reads 3.7 fF, because each finger then gets an unshared drain and its own fringe; an extracted
netlist carries the drawn areas, so Ca after extraction should stay near the ng = 4 figure plus
wiring.

### After extraction

The same benches on Magic's extraction (signoff's, parasitics "c") of the layouts of
gen/fk_cells.tcl, first in a scratch copy (`signoff sim signoff/fk_cells.toml BENCH`), then in
the sign-off run of commit "fk_cells: benches, cbal and offset rows from Pelgrom's law"
(`signoff run signoff/fk_cells.toml`, SIGNOFF PASS), which gave the same cbal figures to the
last digit and the same 30-sample offsets (6.40 / 3.71 / 4.70 mV):

| cell | Ca | Cb | cbal (tt / ss / ff) | wiring on da / db | of it, to s |
|---|---|---|---|---|---|
| dp_clk_gr | 5.46 fF | 5.40 fF | 1.18 / 1.17 / 1.18 % | 2.81 / 2.75 fF | 2.27 / 2.15 fF |
| dp_p_gr | 7.28 fF | 7.23 fF | 0.58 / 0.57 / 0.58 % | 3.32 / 3.28 fF | 2.79 / 2.64 fF |
| dp_l05_gr | 6.21 fF | 6.12 fF | 1.42 / 1.41 / 1.42 % | 3.53 / 3.44 fF | 2.66 / 2.46 fF |

Here the hand estimate (2.70 fF for the nmos devices) is off by a factor of 2, and the wiring
capacitance accounts for it: the extraction lists one device per finger (pre_layout = 0,
so less overlap, but the card's fringe cfrw = 2e-16/ng then counts four times), about 2.6 fF
for the devices of dp_clk_gr, and 2.8 fF of wiring on each drain, 2.2 fF of it to the source
net. The balance comes from the wiring too (to b: 0.24 against 0.43 fF; to s: 2.27 against
2.15 fF). All three are within 5 %, at about a quarter of the limit.

## Offset limits from Pelgrom's law

The kit's mismatch model (the lv MOS mismatch library, used by the mos_*_mismatch sections of
the lv MOS corner library) draws, per device instance and at one sigma:

| parameter | sg13_lv_nmos | sg13_lv_pmos | scaling |
|---|---|---|---|
| delvto (threshold shift) | 3.9 mV um | 2.2 mV um | / sqrt(W*L), W the total width |
| factuo (mobility factor) | 0.5 % um | 0.33 % um | / sqrt(W*L) |
| dl (length) | 2 nm | 2 nm | none |
| dw (width) | 4 nm | 4 nm | none |

The first two are Pelgrom's law. The last two are absolute and do not shrink with area. For a
pair, Vos is the difference of two devices, so with all sensitivities taken at the bench's tt
bias (Id = 50 uA, vdg = 0, source at the tail voltage):

    sigma(Vos)^2 = 2 [ sVT^2 + (Id/gm * sbeta)^2 + (dVgs/dL * 2 nm)^2 + (dVgs/dW * 4 nm)^2 ]

Id/gm, dVgs/dL and dVgs/dW come from ngspice operating points of one diode-connected device at
that bias, with l stepped by 2 nm and w by 4 nm (no mismatch sampling). The form of the netlist
matters for the non-Pelgrom terms: one device of ng = 4 (the reference) draws one dl and one dw;
one device per finger (what a finger-by-finger extraction gives) draws four, which average, so
the dl term falls by 2 and the dw term (now relative to a 1/4 width) rises by 2. The limit takes
the larger of the two predictions.

| pair | W*L | Id/gm | dVgs/dL | sVT | beta | dL | dW | Pelgrom (VT, beta) | full, ng 4 | full, per finger | sigma_p |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dp_clk_gr | 0.52 um2 | 87.9 mV | -0.93 mV/nm | 5.41 | 0.61 | 1.86 | 0.11 | 7.70 mV | 8.14 mV | 7.82 mV | 8.14 mV |
| dp_p_gr | 1.04 um2 | 82.3 mV | 1.00 mV/nm | 2.16 | 0.27 | 2.00 | 0.04 | 3.07 mV | 4.18 mV | 3.39 mV | 4.18 mV |
| dp_l05_gr | 2.00 um2 | 112.6 mV | 0.067 mV/nm | 2.76 | 0.40 | 0.13 | 0.12 | 3.94 mV | 3.95 mV | 3.96 mV | 3.96 mV |

(sVT, beta, dL, dW: one device's contribution in mV. dVgs/dL is of |Vgs| at fixed current: at
L = 0.13 um a longer nmos needs less Vgs (reverse short-channel effect), a longer pmos more.)

The row is the sample standard deviation of 30 fixed-seed samples (statistic "sigma"). For a
pair exactly as predicted, 29 s^2 / sigma_p^2 follows chi-square with 29 degrees of freedom; the
limit is the bound that such a pair exceeds with probability 1 %:

    limit = sigma_p * sqrt(chi2_0.99(29) / 29) = sigma_p * sqrt(49.588 / 29) = 1.3076 sigma_p

| pair | sigma_p | limit |
|---|---|---|
| dp_clk_gr | 8.14 mV | 10.64 mV |
| dp_p_gr | 4.18 mV | 5.46 mV |
| dp_l05_gr | 3.955 mV | 5.17 mV |

These limits were set before any Monte Carlo run.

### Against the Monte Carlo

signoff sim on the reference netlists (schematic), tt, seeds 1..N:

| pair | sigma_p | 30 samples | 300 samples | 300 samples, one device per finger (prediction) |
|---|---|---|---|---|
| dp_clk_gr | 8.14 mV | 7.09 mV | 8.42 mV | 8.07 mV (7.82) |
| dp_p_gr | 4.18 mV | 3.27 mV | 4.13 mV | 3.62 mV (3.39) |
| dp_l05_gr | 3.96 mV | 3.27 mV | 4.04 mV | 4.14 mV (3.96) |

At 300 samples (an estimate good to about 4 % at one sigma) the full prediction holds to within
4 % for the ng = 4 form and 7 % for the per-finger form. Pelgrom's law alone (VT and beta) would
predict 3.07 mV for the p-type pair, 26 % under its 300-sample figure: the kit's 2 nm dl term, at
1.0 mV/nm, is as large as the VT term for 8 um x 0.13 um. For the 0.13 um nmos it adds 6 %, for
L = 0.5 um nothing.

The 30-sample figures on the references are all low (0.78 to 0.87 of sigma_p). They are not three independent
draws: signoff gives every bench the same seeds, and the devices draw in the same order, so the
offsets of dp_clk_gr and dp_l05_gr over seeds 1..30 correlate at 0.93 (and dp_p_gr at -0.35). The
0.78 of dp_p_gr is at the 5 % lower bound of a 30-sample estimate. None of this moved a limit.

On the extraction of the layouts (one device per finger, the second form above), the
same seeds gave 6.40 / 3.71 / 4.70 mV at 30 samples and 8.32 / 3.66 / 4.34 mV at 300 samples
(dp_clk_gr / dp_p_gr / dp_l05_gr). The 4.70 mV of dp_l05_gr is 1.19 sigma_p, 9 % under its
limit; 1,000 more samples of dp_l05_gr in plain ngspice (seeds 5001..6000, one thread a run, the
deck's DC sweep alone) gave 3.88 mV on that extraction, 4.02 mV on a reference with one device
per finger and 4.06 mV on the ng = 4 reference, against 3.96 / 3.96 / 3.95 mV predicted: the
prediction holds to 3 %, and the higher figures of seeds 1..300 are that seed set's.
The extraction has no resistance (parasitics "c"), so without mismatch its vos_mv is the
schematic's (under 1e-5 mV at every corner): a systematic offset cannot show after extraction,
which is why the row judges the spread ("sigma") and not the mean.

Runs: a scratch copy of the fk_cells configuration (kind analog, the three corners, schematic
= the references, and the entries of the bench draft), signoff 1.6c, ngspice-45:
`signoff sim signoff/fk_cells.toml pair_clk --schematic` (likewise pair_p, pair_l05),
`... --corner tt --samples 30`, `... --corner tt --samples 300`, and
`signoff run signoff/fk_cells.toml --only spec -v` (every row met on the schematic; each fails
as "no layout yet" until the layouts exist).
The extraction runs used the same scratch copy with `layout = "build/gds/{cell}.gds"` and a copy
of the GDS: `signoff sim signoff/fk_cells.toml BENCH` (the rows' corners and 30 samples), the
same with `--samples 0`, and with `--corner tt --samples 300`. The 1,000-sample checks ran the deck's DC sweep with the mos_tt_mismatch
section and `.option seed=N`, four one-thread ngspice runs at a time (xargs -P 4).

## The tail mirror (tail_gr)

fk::mirror draws the 1:4 mirror in one row of ten fingers and one dummy at each end:
D AAAA RR AAAA D, so the reference sits at the centroid of the output. The reference is
diode-connected by a metal1 column at the row's left end, from the gate strap below the row
to the reference drain strap above it. Drains and the source come out on metal2 straps
above the row, the gates and the dummy gates below it. The cell is extracted with wire
resistance (parasitics "rc"), so the ratio row also judges the source strap's drop.

The bench (benches/fk/tail_gr.sp) feeds 37.5 uA into dr and holds do at the voltage of dr
with a bench voltage source, so both sides see the same drain voltage. It prints
`ratio` = output current / reference current, 0 when no reference current flows.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| tail_ratio | 3.92 to 4.08 (4 within 2 %) | 4.0029 | 4.0025 | 4.0033 |

The ratio reads exactly 4 on the reference netlist and with capacitance only; the 0.07 to
0.08 % above 4 come from the wiring resistance of the source and drain straps.

### Spread limit from the kit's mismatch model

With the reference current fixed, the ratio moves by the difference of the two devices'
relative current errors at the common Vgs. Each device's error is its threshold shift times
gm/Id, its mobility factor, and its dl and dw terms (same model and figures as the pairs
above). At the bench's tt bias (18.75 uA a um, Vgs 0.523 V, from ngspice operating points of
one unit): gm/Id = 9.35 /V; a 2 nm longer L gives +0.105 % of current (reverse short-channel
effect), a 4 nm wider W +0.217 % for the 2 um unit and +0.434 % for one 1 um finger.

| term | reference (W 2 um) | output (W 8 um) |
|---|---|---|
| sVT x gm/Id | 5.035 mV x 9.35 = 4.708 % | 2.517 mV x 9.35 = 2.354 % |
| mobility | 0.645 % | 0.323 % |
| dl, one device / per finger | 0.105 % / 0.074 % | 0.105 % / 0.037 % |
| dw, one device / per finger | 0.217 % / 0.307 % | 0.054 % / 0.153 % |

The sum of squares gives 5.320 % for the form with one device each and 5.325 % for one device
per finger, so the predicted sigma of the ratio is 4 x 5.325 % = 0.2130, and the limit with the
same 99 % chi-square factor as the pairs is 0.2130 x 1.3076 = 0.2785.

| run | samples | sigma of the ratio |
|---|---|---|
| prediction | | 0.2130 |
| signoff sim, reference netlist | 30 / 300 | 0.182 / 0.214 |
| signoff sim, extraction (rc) | 300 | 0.198 |
| sign-off run, extraction (rc), row tail_ratio_spread | 30 | 0.2157 |

The prediction holds to 1 % on the reference netlist at 300 samples and to 7 % on the
extraction.

## The load pair (rl_gr)

fk::resload draws the two resistors as ten parallel rppd bars at a pitch of w + 0.40 um, so
that the SalBlocks of neighbouring bars just meet (Sal.c). Each head has one row of contacts
0.20 um from the body (Rppd.c), drawn as single cuts ('bar 0', CntB.h1). Segment k of a
resistor joins segment k + 1 on metal2 above the row for odd k and below it for even k,
each jump on its own track, so one resistor's jumpers never cross the other's heads on
metal1. The dummy bars have both heads on b. rl is 14.0 um x 7.9 um.

The bench (benches/fk/rl_gr.sp) holds each resistor 0.25 V below vdd at its n end, with the
body at 0 V, and prints `ra_ohm`, `rb_ohm` and `rmis_pct` = 100 (Ra - Rb) / mean.

### Value against the kit's sheet-resistance corners

The limits are the drawn value at the kit's low and high sheet resistance, from the same
deck on the reference netlist with the kit's res_bcs and res_wcs sections at 27 C: 2129.8 and
2540.9 ohm. A hand figure from the rppd model (rsh l / (w + 6 nm) per bar, plus 35 ohm um / w
at each end) gives 4 x (516.9 + 70) = 2347.6 ohm typical against 2335.3 simulated, and
2140.9 and 2554.4 ohm at the corners against 2129.8 and 2540.9: within 0.6 %.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| rl_ra | 2129.8 to 2540.9 ohm | 2419.9 | 2429.5 | 2415.7 |
| rl_rb | 2129.8 to 2540.9 ohm | 2422.2 | 2431.8 | 2418.0 |

The extraction reads 85 ohm (3.6 %) above the reference netlist: the extracted rppd carry
postsim = 1, which takes the contact part out of the model's end resistance, and Magic adds the
heads, contacts and jumpers as wiring. B reads 0.09 % above A at every corner, from its longer
jumpers. Over temperature the value moves by under 0.5 %, because the body's positive and the
contacts' negative temperature coefficients nearly cancel. The rows run with typical
resistors at every corner (the configuration sets no res corner), since their limits are the
resistor corners themselves.

### Mismatch limit from the kit's model

The kit's rppd model draws per bar a relative sheet-resistance error of 1.5 % um / sqrt(L W),
a width error of 0.01 um^1.5 / sqrt(L) and a length error of 0.01 um^1.5 / sqrt(W). For a 1 um
x 2 um bar that is 1.058 %, 0.703 % and 0.499 % of the body, 1.364 % in all. The body is 88 %
of a bar's value, so a bar varies by 1.201 %, a resistor of four bars by 0.601 %, and the
difference of two by 0.849 %. The limit is 0.849 % x 1.3076 = 1.111 %.

| run | samples | sigma of rmis_pct |
|---|---|---|
| prediction | | 0.849 % |
| signoff sim, reference netlist | 30 / 300 | 0.890 % / 0.867 % |
| signoff sim, extraction (rc) | 300 | 0.792 % |
| sign-off run, extraction (rc), row rl_mismatch | 30 | 0.636 % |

The extraction reads 7 % under the prediction at 300 samples: part of each resistor is now
wiring that has no mismatch. The 30-sample figure is the lowest, 0.75 of the prediction, about
two standard errors of a 30-sample estimate under it.

### EXTBlock

Magic's GDS of this kit has no EXTBlock (111/0) over the rppd bodies, although the kit's
cifout rules name the layer. Without it the kit's DRC deck does not see a resistor at all (a
clean DRC means nothing), and Magic, reading the GDS back for LVS, extracts no rppd (signoff's
LVS fails with "rppd: 0 in the layout"). make gds therefore runs gen/extblock.py (KLayout
Python) after Magic: it draws EXTBlock in the cell that holds the bars, over each body as wide
as its SalBlock and over each head as wide as its pSD, and closes gaps under EXTB.b. A second
run adds nothing. With the block shrunk by 0.1 um the kit's DRC reports 26 Rppd.d errors, so
the resistor rules do run on it. tests/extblock.test covers the case: Magic's GDS of four bars
with no EXTBlock extracts no rppd; after the step it extracts four.

A second trap came with it: a second `gds write` in one Magic run drops the pSD over an rppd
in a subcell already written. gen/gds.tcl therefore writes one cell a run, and
gen/extblock.py refuses rppd bodies without pSD.

## The ring check

`make check-ring CELL=x PORT=b TAP=ptap` (fk/ringcheck.tcl, run in Magic batch mode) flattens
the cell and reads it as rectangles with its own strict reader. It passes when every
transistor of the layout lies inside one closed loop of tap diffusion, no point of the loop
lies more than 6 um from a contact (LU.d1 for ptap, LU.d for ntap: two contacts on a straight
side may be 12 um apart), and the loop's contacts reach the top cell's port through metal1,
via1 and metal2. It prints "ring open" before any other fault, and exits 1 on a fault, a
missing file or a garbled .mag. `make check-rings`, run by make test, passes on dp_clk_gr,
dp_p_gr (ntap), dp_l05_gr and tail_gr. rl_gr holds no transistor, so the check refuses it.

Its tests (tests/ring.test, inputs in tests/cases/ring/) fail each of these with its own
message: one ring side removed, a 5 nm cut, a ring closed only at a corner, a contact gap of
12.005 um (12.0 um passes), a device outside the ring, the ring's metal cut from the port, a
missing file and a garbled file.

It checks one kind of ring: a cell with nmos in a ptap ring and pmos in an ntap ring passes
neither check, since every transistor must lie in the ring of the asked kind.

## Planted faults

Two patches in tests/faults/ run as [[fault]] entries of the fk_cells configuration, on every
run. In the sign-off run of this section both were caught:

| fault | patch | caught by |
|---|---|---|
| ring_segment_deleted | fk/guardring.tcl draws no right side | `make check-ring CELL=dp_clk_gr PORT=b`, exit 2, "ring open" |
| ring_spacing | gen/fk_cells.tcl draws dp_clk_gr's ring 0.05 um outside the pair | drc:dp_clk_gr (Act.b, pSD.d and M1.b) |

Figures of this part come from `signoff run signoff/fk_cells.toml` on the commit that adds
fk::mirror, fk::resload and the ring check (SIGNOFF PASS: drc, lvs, pex, spec with 12 rows,
faults 2 of 2; areas tail_gr 68.8 um2, rl_gr 152.8 um2), and from `signoff sim` runs of the
same configuration for the 300-sample figures.
