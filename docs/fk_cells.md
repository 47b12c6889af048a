# fk sample cells: benches and limits

The sample cells of the fk_cells configuration are the diff pair primitive inside its guard
ring, with the bulk on the ring's port (design review, finding R3). Ports, in this order:
`da db ga gb s b`.

| cell | device | W (total) | L | fingers | dummies | ring |
|---|---|---|---|---|---|---|
| dp_clk_gr | sg13_lv_nmos | 4 um | 0.13 um | 4 (ABBA, drain-sharing pairs) | 1 each end | ptap, p-substrate |
| dp_p_gr | sg13_lv_pmos | 8 um | 0.13 um | 4 | 1 each end | ntap, nwell = b |
| dp_l05_gr | sg13_lv_nmos | 4 um | 0.5 um | 4 | 2 each end | ptap, p-substrate |

The LVS references are written from this description, apart from the generator (tests/cases/fk_cells/), flat,
with each dummy as its own device (w = finger width, ng = 1, both diffusions on s, gate on b).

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
