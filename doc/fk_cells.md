# The fk sample cells

The sample cells show each fk primitive as a block would use it: inside its
guard ring, with its bulk pin on the ring's port. A primitive alone cannot pass
the kit's DRC (its N+ diffusion lies further than LU.b from a substrate tap) or
LVS (its bulk pin floats), so you sign off the wrapped cell. This guide tells
you what each sample is, how to rebuild and sign it off, and what it measures.

## The cells

gen/fk_cells.tcl draws every sample. Each LVS reference in tests/cases/fk_cells/
is written from the table below, apart from the generator. It is flat,
with each dummy as its own device: both diffusion terminals on s and the gate on
b for a transistor, both heads on b for an rppd bar.

| cell | primitive | device | size | ring | ports |
|---|---|---|---|---|---|
| dp_clk_gr | fk::diffpair | sg13_lv_nmos | W 4 um, L 0.13 um, 4 fingers ABBA, 1 dummy each end | ptap | da db ga gb s b |
| dp_p_gr | fk::diffpair | sg13_lv_pmos | W 8 um, L 0.13 um, 4 fingers, 1 dummy each end | ntap, nwell on b | da db ga gb s b |
| dp_l05_gr | fk::diffpair | sg13_lv_nmos | W 4 um, L 0.5 um, 4 fingers, 2 dummies each end | ptap | da db ga gb s b |
| tail_gr | fk::mirror | sg13_lv_nmos | 1:4, unit W 2 um, L 0.3 um, 2 fingers, 1 dummy each end | ptap | dr do s b |
| rl_gr | fk::resload | rppd | 4 bars of 1 x 2 um a resistor, 1 dummy bar each end | ptap | pa na pb nb b |

### Floorplans

In a pair each letter of the pattern is two fingers around a shared drain, so
every A to B junction is the source (ABBA with 4 fingers reads D AA BB BB AA D).
da, s and db leave on metal2 straps above the row, ga, b and gb below it. The
drain columns of A and of B all run to the outer drain strap and the gate
columns to the outer gate strap, so both devices cross the same straps.

The mirror is one row, D AAAA RR AAAA D, with the reference at the output's
centroid. A metal1 column at the row's left end ties the reference's gate strap
to its drain strap.

The load pair is ten parallel rppd bars, D A B A B A B A B D, at a pitch of
w + 0.40 um, so that neighbouring SalBlocks just meet (Sal.c). Each head has one
row of single cuts 0.20 um from the body (Rppd.c, 'bar 0' for CntB.h1). Series
jumpers run on metal2, above the row for odd segments and below for even ones,
each on its own track. The primitive rl is 14.0 x 7.9 um.

## Rebuilding and signing off

Draw the views and sign the samples off from the project's root:

    make views
    signoff run signoff/fk_cells.toml

make views runs gen/fk_cells.tcl in Magic, then writes one GDS a cell
(build/gds/) and adds EXTBlock over the rppd bars (see EXTBlock below). The
configuration runs drc, lvs and pex on every sample, the twelve rows below at
tt, ss and ff, and the two planted faults. `make check-rings` runs the ring
check on the four samples that hold transistors.

To run one bench while you work, on the reference netlists or the extraction:

    signoff sim signoff/fk_cells.toml pair_clk --schematic
    signoff sim signoff/fk_cells.toml pair_clk --corner tt --samples 300

| corner | process | vdd | temperature |
|---|---|---|---|
| tt | tt | 1.2 V | 27 C |
| ss | ss | 1.08 V | 85 C |
| ff | ff | 1.32 V | -40 C |

## Benches

Each cell has one ngspice deck in benches/fk/, one thread, no seed of its own.
The pairs are biased as in use: a 100 uA tail source, 4 kohm loads, and gates
at vdd - 0.2 V for the n-type pairs, so each drain sits at its gate voltage and
both devices are saturated. The p-type pair is the mirror image: loads to
ground, gates and drains at 0.2 V, nwell at vdd.

| figure | bench | how it is measured | failing value |
|---|---|---|---|
| ca_ff, cb_ff, cbal_pct | pairs | AC at 1 MHz, one drain driven at a time through 1 mF, C = Im(I/V)/(2 pi f) with V the AC voltage reaching the drain, cbal = 100 abs(Ca - Cb) / mean | 999 |
| vos_mv | pairs | DC sweep of the differential input over +-100 mV in 1 mV steps, crossing of v(da) and v(db) by interpolation | 999 |
| ratio | tail | output over reference current, 37.5 uA into dr, do held at the voltage of dr | 0 |
| ra_ohm, rb_ohm, rmis_pct | rl | each resistor 0.25 V below vdd at its n end, body at 0 V, rmis = 100 (Ra - Rb) / mean | 0 for an open resistor, rmis 999 |

Two traps shaped the capacitance bench. A 1 F coupling capacitor loses the
drain current in rounding (Ca read 2.37 fF where the parts summed to 2.56 fF),
so use 1 mF. A 1 uF tail capacitor leaves enough AC at the tail that gm turns it
into 0.6 fF of false drain capacitance, so the tail gets 1 F.

## Results

From `signoff run signoff/fk_cells.toml` (signoff 1.6c, ngspice-45) on the
extraction of the layouts, SIGNOFF PASS, with drc, lvs and pex clean on all
five cells and both faults caught. The figures are the same to the last digit
on commit 249560a and after the move of this guide.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| dp_clk_cbal | at most 5 % | 1.175 % | 1.168 % | 1.181 % |
| dp_p_cbal | at most 5 % | 0.576 % | 0.571 % | 0.582 % |
| dp_l05_cbal | at most 5 % | 1.418 % | 1.408 % | 1.423 % |
| dp_clk_offset, sigma of 30 | at most 10.64 mV | 6.400 mV | | |
| dp_p_offset, sigma of 30 | at most 5.46 mV | 3.711 mV | | |
| dp_l05_offset, sigma of 30 | at most 5.17 mV | 4.701 mV | | |
| tail_ratio | 3.92 to 4.08 | 4.0029 | 4.0025 | 4.0033 |
| tail_ratio_spread, sigma of 30 | at most 0.2785 | 0.2157 | | |
| rl_ra | 2129.8 to 2540.9 ohm | 2419.9 | 2429.5 | 2415.7 |
| rl_rb | 2129.8 to 2540.9 ohm | 2422.2 | 2431.8 | 2418.0 |
| rl_mismatch, sigma of 30 | at most 1.111 % | 0.636 % | | |

| cell | area | wiring capacitance | wiring resistors |
|---|---|---|---|
| dp_clk_gr | 50.4 um2 | 10.76 fF | not extracted |
| dp_p_gr | 67.8 um2 | 13.01 fF | not extracted |
| dp_l05_gr | 87.7 um2 | 15.41 fF | not extracted |
| tail_gr | 68.8 um2 | 10.94 fF | 93 |
| rl_gr | 152.8 um2 | 23.86 fF | 55 |

The mirror and the loads are extracted with wire resistance (parasitics "rc").
The 0.07 to 0.08 % of tail_ratio above 4 comes from the strap resistance, since
the ratio reads exactly 4 on the reference and with capacitance only. The
resistor rows use typical rppd at every corner, because their limits are the
kit's resistor corners themselves.

## Checks against hand calculations

### Drain capacitance

The hand estimate takes the kit's lv MOS card at the bench's tt bias (1.0 V of
reverse junction bias): overlap eps_ox/tox_ov x lov x W, bottom and edge
junctions graded as (1 + V/Vbi)^-p, and the card's outer fringe.

| device | overlap | junction | fringe | hand total | Ca on the reference (tt) |
|---|---|---|---|---|---|
| nmos W 4 um, L 0.13 um, ng 4 | 1.81 fF | 0.69 fF | 0.20 fF | 2.70 fF | 2.56 fF |
| nmos W 4 um, L 0.5 um, ng 4 | 1.81 fF | 0.69 fF | 0.20 fF | 2.70 fF | 2.59 fF |
| pmos W 8 um, L 0.13 um, ng 4 | 3.54 fF | 1.17 fF | 0.10 fF | 4.81 fF | 4.41 fF |

The hand figure is 4 to 9 % high. By the AC currents through each terminal, Ca
of dp_clk_gr splits into 1.84 fF to the gate, 0.70 fF to the bulk and 0.02 fF
to the source, so the junction agrees and the gate side is 0.17 fF under the
hand's, where the model's overlap charge follows the gate-drain bias. Over the
corners Ca moves by under 1 %. These figures come from `signoff sim` of the
pair benches on the reference netlists.

On the extraction, from `signoff sim signoff/fk_cells.toml BENCH` at the rows'
corners, each drain carries about twice the device's capacitance:

| cell | Ca | Cb | wiring on da / db | of it, to s |
|---|---|---|---|---|
| dp_clk_gr | 5.46 fF | 5.40 fF | 2.81 / 2.75 fF | 2.27 / 2.15 fF |
| dp_p_gr | 7.28 fF | 7.23 fF | 3.32 / 3.28 fF | 2.79 / 2.64 fF |
| dp_l05_gr | 6.21 fF | 6.12 fF | 3.53 / 3.44 fF | 2.66 / 2.46 fF |

The factor of 2 is the wiring. The source columns run beside the drain columns
up to the middle strap, which puts about 2.2 fF of each drain's 2.8 fF of
wiring on the source net. The imbalance comes from the wiring too (to b 0.24
against 0.43 fF, to s 2.27 against 2.15 fF). If your block needs a lighter
drain, ask for fewer, wider fingers.

### Offset limits from Pelgrom's law

The kit's lv MOS mismatch library draws, per device and at one sigma:

| parameter | sg13_lv_nmos | sg13_lv_pmos | scaling |
|---|---|---|---|
| delvto (threshold) | 3.9 mV um | 2.2 mV um | / sqrt(W L), W the total width |
| factuo (mobility) | 0.5 % um | 0.33 % um | / sqrt(W L) |
| dl (length) | 2 nm | 2 nm | none |
| dw (width) | 4 nm | 4 nm | none |

The first two are Pelgrom's law, and the last two do not shrink with area. The
pair's offset is the difference of two devices:

    sigma(Vos)^2 = 2 [ sVT^2 + (Id/gm sbeta)^2 + (dVgs/dL 2 nm)^2 + (dVgs/dW 4 nm)^2 ]

with Id/gm, dVgs/dL and dVgs/dW from ngspice operating points of one
diode-connected device at Id = 50 uA. One device of ng 4 draws one dl and one
dw, while a per-finger extraction draws four, so the dl term falls by 2 and the
dw term rises by 2. The prediction sigma_p takes the larger form. A pair exactly
as predicted exceeds sigma_p x sqrt(chi2_0.99(29) / 29) = 1.3076 sigma_p with a
probability of 1 % in 30 samples, and that is the limit. The limits were set
before any Monte Carlo run.

| pair | W L | Id/gm | dVgs/dL | sVT | beta | dL | dW | sigma_p | limit |
|---|---|---|---|---|---|---|---|---|---|
| dp_clk_gr | 0.52 um2 | 87.9 mV | -0.93 mV/nm | 5.41 | 0.61 | 1.86 | 0.11 | 8.14 mV | 10.64 mV |
| dp_p_gr | 1.04 um2 | 82.3 mV | 1.00 mV/nm | 2.16 | 0.27 | 2.00 | 0.04 | 4.18 mV | 5.46 mV |
| dp_l05_gr | 2.00 um2 | 112.6 mV | 0.067 mV/nm | 2.76 | 0.40 | 0.13 | 0.12 | 3.955 mV | 5.17 mV |

The four terms are one device's share in mV. At L 0.13 um a longer nmos needs
less Vgs (reverse short-channel effect) and a longer pmos more. Pelgrom's terms
alone would predict 3.07 mV for dp_p_gr, 26 % low, since the kit's 2 nm dl term
is as large as its VT term there.

| pair | sigma_p | reference, 30 / 300 samples | per-finger reference, 300 | extraction, 30 / 300 |
|---|---|---|---|---|
| dp_clk_gr | 8.14 mV | 7.09 / 8.42 mV | 8.07 mV | 6.40 / 8.32 mV |
| dp_p_gr | 4.18 mV | 3.27 / 4.13 mV | 3.62 mV | 3.71 / 3.66 mV |
| dp_l05_gr | 3.96 mV | 3.27 / 4.04 mV | 4.14 mV | 4.70 / 4.34 mV |

These come from `signoff sim` at tt with seeds 1 to N on the references and on
the extraction. At 300 samples the prediction holds within 4 % on the ng 4
reference and 7 % on the per-finger one. The 4.70 mV of dp_l05_gr on the
extraction is 1.19 sigma_p. A further 1,000 samples in plain ngspice (seeds
5001 to 6000, the deck's DC sweep with the mos_tt_mismatch section, one thread
a run) gave 3.88 mV on the extraction and 4.06 mV on the reference, within 3 %
of the prediction. The 30-sample figures are not independent draws, since every
bench gets the same seeds and the devices draw in the same order. The extraction
has capacitance only, so without mismatch its offset is the schematic's, under
1e-5 mV. That is why the rows judge the spread and not the mean.

### Mirror spread

With the reference current fixed, the ratio moves by the difference of the two
devices' relative current errors. At tt, 18.75 uA a um and Vgs 0.523 V, gm/Id is
9.35 /V, 2 nm more L gives +0.105 % of current and 4 nm more W gives +0.217 % for
a 2 um unit.

| term | reference, W 2 um | output, W 8 um |
|---|---|---|
| sVT x gm/Id | 5.035 mV x 9.35 = 4.708 % | 2.517 mV x 9.35 = 2.354 % |
| mobility | 0.645 % | 0.323 % |
| dl, one device / per finger | 0.105 / 0.074 % | 0.105 / 0.037 % |
| dw, one device / per finger | 0.217 / 0.307 % | 0.054 / 0.153 % |

The root sum of squares is 5.325 % (per finger), so sigma of the ratio is
4 x 5.325 % = 0.2130 and the limit 0.2130 x 1.3076 = 0.2785. `signoff sim` gave
0.182 and 0.214 at 30 and 300 samples on the reference and 0.198 at 300 on the
extraction. The prediction holds within 1 % on the reference and 7 % on the
extraction.

### Load value and mismatch

The resistor limits are the drawn value at the kit's low and high sheet
resistance (res_bcs and res_wcs at 27 C on the reference): 2129.8 and 2540.9
ohm. The rppd model's own terms, rsh l / (w + 6 nm) per bar plus 35 ohm um / w
at each head, give 4 x (516.9 + 70) = 2347.6 ohm typical against 2335.3
simulated, and 2140.9 and 2554.4 ohm at the corners, within 0.6 %. The extraction reads 85 ohm (3.6 %)
higher: its rppd carry postsim = 1, which takes the contacts out of the model,
and Magic adds the heads, contacts and jumpers as wiring. B reads 0.09 % above
A from its longer jumpers.

The kit's rppd model draws per bar 1.5 % um / sqrt(L W) of sheet resistance,
0.01 um^1.5 / sqrt(L) of width and 0.01 um^1.5 / sqrt(W) of length. For a
1 x 2 um bar that is 1.364 % of the body, and the body is 88 % of a bar, so a
bar varies by 1.201 %, a resistor of four by 0.601 % and the difference of two
by 0.849 %. The limit is 0.849 % x 1.3076 = 1.111 %. `signoff sim` gave 0.890
and 0.867 % at 30 and 300 samples on the reference and 0.792 % at 300 on the
extraction, where part of each resistor is wiring without mismatch.

## Special cases

### EXTBlock

Magic's GDS of this kit carries no EXTBlock (111/0) over the rppd bodies. Without
it the kit's DRC does not see a resistor, and Magic reading the GDS back for LVS
extracts none ("rppd: 0 in the layout"). make gds therefore runs gen/extblock.py
in KLayout after Magic. It draws EXTBlock over each body as wide as its SalBlock
and over each head as wide as its pSD, closing gaps under EXTB.b. Shrunk by
0.1 um, the block gives 26 Rppd.d errors, so the resistor rules do run on it.
tests/extblock.test covers it: four bars extract no rppd before the step and
four after it.

A second `gds write` in one Magic run drops the pSD over an rppd in a subcell
already written, so gen/gds.tcl writes one cell a run and gen/extblock.py
refuses a body without pSD.

### The ring check

`make check-rings` passes on dp_clk_gr, dp_p_gr (ntap), dp_l05_gr and tail_gr.
rl_gr holds no transistor, so the check refuses it. A cell with nmos in a ptap
ring and pmos in an ntap ring passes neither check, because every transistor
must lie in the ring of the kind you ask for. tests/ring.test fails each of
these with its own message: one side removed, a 5 nm cut, a ring closed only at
a corner, a contact gap of 12.005 um (12.0 um passes), a device outside the
ring, the ring's metal cut from the port, a missing file and a garbled file.

dp_p_gr has no substrate tap, since its ring is an ntap in the nwell. Magic
names the substrate under it untied_substrate, and only the nwell's junction
capacitance reaches it, which loads nothing the benches measure. A block ties
its substrate with its own ptap ring.

### Planted faults

Two patches in tests/faults/ run as faults of the configuration on every run.
Both were caught in the run of the results above.

| fault | patch | caught by |
|---|---|---|
| ring_segment_deleted | fk/guardring.tcl draws no right side | `make check-ring CELL=dp_clk_gr PORT=b TAP=ptap`, exit 2, "ring open" |
| ring_spacing | gen/fk_cells.tcl draws dp_clk_gr's ring 0.05 um outside the pair | drc of dp_clk_gr (pSD.d) |
