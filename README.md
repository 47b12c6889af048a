# fukuro-cells

fukuro-cells is a library of analog layout primitives for the IHP SG13G2 open
process kit (sg13_lv_nmos, sg13_lv_pmos, rppd), written in Magic Tcl, and the
blocks built from it. Its first block is the CML divide-by-2 (cmldiv2) of a
UHF RFID reader's frequency synthesizer: VCO at twice the carrier, a
master-slave CML divider giving I and Q, a 4/5 prescaler and a 20 MHz
reference, after "Design of a Frequency Synthesizer for UHF RFID Reader
Application", section 2.1.2. The divider's specification is locked in
signoff/cmldiv2.limits.toml: it divides by 2 over 1.6 to 2.08 GHz at 200 and
800 mVpp in every corner, draws at most 750 uA at 1.2 V, swings at least
300 mVpp into 20 fF, and holds under mismatch.

## What is built, in order

| step | what |
|---|---|
| 1 | fk core: fk::diffpair and fk::guardring, and sample cells, each primitive inside its ring, DRC and LVS clean (signoff/fk_cells.toml) |
| 2 | fk::mirror, fk::resload (rppd), the guard-ring check with its tests |
| 3 | sizing script, xschem schematics, benches, schematic-level table (divide, idd, swing, sens, mc and iq built, rows 1 to 5 met on the schematic), latch-ratio study |
| 4 | cmldiv2 layout from the primitives in one column a latch (DRC and LVS clean, wiring per node against its budget), the tail current chosen on the extraction, planted faults (signoff/cmldiv2.toml) |
| 5 | the whole run on the merged-finger extraction, every row and fault; Monte Carlo runner (`make mc`) and the CACE datasheet on the extraction (built) |
| 6 | fk::gmcell with CMFB, its sizing script, gm/ro stretch rows |
| next | gm-C biquad channel filter, switched-capacitor variant, 4/5 prescaler, PFD with charge pump |

Whatever is unmet or not built yet stands as a row, with its reason, in
signoff/pending.

## Folders

    fk/             the library (Tcl package fukuro, namespace fk)
    gen/            layout generators (sample cells, the divider), the Magic scripts for GDS and the ring check, the layout picture
    sizing/         sizing scripts (tclsh)
    xschem/         schematics and symbols
    benches/        ngspice decks and their measurement scripts
    signoff/        sign-off configurations, the locked limits copies, pending
    cace/           the CACE datasheet, its templates and corner files
    tests/cases/    inputs the project writes (reference netlists, ring cases, waveforms)
    tests/fixtures/ files taken from elsewhere, each with its source in tests/fixtures/README.md
    tests/faults/   planted patches (each says it is a deliberate test bug)
    doc/            user guides and datasheets (the sample cells, the divider), the design review table
    build/          everything generated, never committed (GDS, extraction, waveforms)

## The library

Inside Magic started with the kit's rc file:

    lappend auto_path fk; package require fukuro
    fk::config -out build/mag
    fk::diffpair dp_clk -w 4 -l min -nf 4 -pattern ABBA -dummies 1 -type n
    fk::mirror tail -ratio 1:4 -w 2 -l 0.3 -nf 2 -dummies 1 -centroid
    fk::resload rl -dev rppd -w 1 -l 2 -segments 4 -matched
    fk::guardring dp_clk_gr -tap ptap -around {dp_clk} -space 0.5

Each proc writes one cell into the output folder: NAME.mag, NAME.pins and
NAME.spice. `fk::config -out DIR` sets that folder, build/mag unless you set
it, and `fk::config -out` returns it. A proc refuses what it cannot draw with
an error naming the argument, and then writes nothing. The rule values it
draws to are in fk/rules.tcl, each citing "SG13G2 Layout Rules" by section and
rule name. No primitive ties its own bulk: its pin b goes to the port of the
fk::guardring around it.

| proc | draws | ports |
|---|---|---|
| fk::diffpair | two devices A and B in one row sharing their source. -w is one device's total width and -nf its fingers. Each letter of -pattern is two fingers around a shared drain. -dummies sets the dummy fingers at each end, gate on b | da db ga gb s b |
| fk::mirror | a diode-connected reference and one or more outputs in unit devices of -w and -nf fingers each. -ratio counts units (1:4, 1:2:2). -centroid mirrors every device about the row's middle and refuses a ratio with two odd counts. -split puts the first of two outputs left of the reference and the second right of it, each drain strap ending at its own device | dr do s b, or dr do1 do2 ... s b |
| fk::resload | two rppd resistors A and B of -segments bars each, -w by -l a bar, interleaved A B A B, series jumpers on metal2. -matched adds a dummy bar at each end, tied to b. -heads ends the pins na and nb at the heads of the bars that end A and B, one bar wide on one shared strap | pa na pb nb b |
| fk::guardring | a closed, contacted ring of ptap or ntap around the cells of -around, -space um outside them. Each enclosed cell's pin b joins the ring | the cells' pins and the ring's port b |

All terminals come out on metal2 straps with port labels, so the level above
can route without knowing the finger order.

### Options

Give options as `-name value` pairs in any order. A proc refuses an option it
does not know, an option given last without its value and a required option
left out. The flags -centroid, -split, -matched and -heads take no value.

| proc | required | defaults |
|---|---|---|
| fk::diffpair | -w | -l min, -nf 4, -pattern ABBA, -dummies 1, -type n |
| fk::mirror | -ratio, -w | -l min, -nf 2, -dummies 1, -type n |
| fk::resload | -w, -l, -segments | -dev rppd |
| fk::guardring | -tap, -around | -space 0.5, -port b, -bulk b |

Lengths are in um on the 5 nm grid, and `-l min` is the kit's least channel
length, 0.13 um. The finger width, -w over -nf, must lie on the grid and be at
least 0.30 um, the least that holds a contact.

### The row of fingers

fk::diffpair and fk::mirror draw one row from a pattern of one capital letter a
finger, left to right, for example D A A B B B B A A D. D is a dummy, any other
letter a device.

- Source and drain regions alternate along a run of one device's fingers,
  starting and ending on the source. A run must be even, so that each drain is
  shared by two fingers of the same device, and an odd run is refused.
- A dummy has both diffusion terminals on the source and its gate on the bulk.
- The nets are s for the source, dX for the drain of device X, gX for its gate
  and b for the dummy gates.
- Gates stand at a pitch of L + 0.38 um and are contacted below the diffusion.
  Regions go to metal2 straps above the row, gates to straps below it.

### The guard ring

The cells of -around must have been written by fk before, all three views of
each in the output folder. fk::guardring places them in a row, 1 um apart, and
draws the ring -space um outside their bounding box.

- The ring is tap diffusion 0.36 um wide with one contact strip along its whole
  length and metal1 over it. An ntap ring lies in an NWell covering the ring and
  all it encloses.
- The ring's metal1 is the port named by -port, labelled on its bottom side.
- The -bulk pin of the first cell joins the ring's left side and that of the
  last cell its right side, each by a metal2 stub and a via1. A cell between
  others that has such a pin is refused, since it cannot reach the ring.
- The other pins of the enclosed cells are labelled in the ring's cell. With
  more than one cell inside, each is prefixed with its cell's name, as in
  dp_clk_da.
- Only a negative -space is refused. A space below the layout rules is left
  for the kit's DRC to find.

In fk::resload, segment k of each resistor joins segment k + 1 above the row
for odd k and below it for even k. The straps pa and pb lie below the row, and
na and nb above it for an odd -segments and below it for an even one.

fk::mirror with -split takes exactly two outputs and refuses -centroid. The
row reads D, the first output's units, the reference's, the second output's
units, D, so that each output's strap serves only the side it feeds.

### The views

Each line of NAME.pins reads `name layer x1 y1 x2 y2`, in um. NAME.spice is a
Netgen-style subckt written from the proc's arguments. It says what the proc
meant to draw and is not the LVS reference: sign-off compares each layout with
a netlist written apart from the generator, in tests/cases/fk_cells/.

### Extending the library

These procs draw into the cell that `fk::begin NAME` has started, in um.

| proc | does | returns |
|---|---|---|
| fk::mos::row TYPE WF L FINGERS X0 Y0 | draws a row of the pattern FINGERS, type n or p, finger width WF, gate length L, lower left diffusion corner at X0 Y0 | a dict of regions `{{x net} ...}`, gates `{{x letter} ...}`, xl and xr (diffusion ends), y0, ytop (diffusion top), ypad (bottom of the gate contact pads), ycap (top of the poly) |
| fk::mos::straps ROW SIDE ORDER NETOF FULL ?ENDS? | draws metal2 straps on SIDE (top or bottom) of ROW for the nets of ORDER from the row outward, and metal1 columns to them with a via1 on each column's own strap. NETOF maps a gate letter to its net (bottom only). The columns of the nets in FULL run out to the outermost strap, so that matched nets cross the same straps. The straps of the nets in ENDS end past their own outer columns in place of running the whole row | a dict of net and strap box `{x1 y1 x2 y2}` |
| fk::write_views PORTS LINES ?SUBCKTS? | saves the cell and writes its .pins and .spice views. PORTS are the subckt's ports in order, LINES its device and instance lines, SUBCKTS the subckt texts of enclosed cells, written before it | the cell's name |
| fk::read_pins NAME | reads a written cell's pins | a list of `{name layer x1 y1 x2 y2}` |

Magic's own commands fail silently when called from inside a Tcl namespace, so
fk calls each of them at the global level through fk::mg.

### Placing and wiring cells

You build a cell from cells fk wrote before by starting it with `fk::begin`,
placing them, wiring their pins and labelling its ports. Then you write its
views as for any other cell:

    fk::diffpair dp -w 4 -nf 4
    fk::mirror tail -ratio 1:4 -w 2 -l 0.3 -nf 2 -dummies 1 -centroid
    fk::begin stage
    fk::place pair dp -at {0 0}
    fk::place bias tail -at {0 -6} -mirror x
    fk::wire tail_net -from pair.s -to bias.do -layer m3
    fk::port tail -from bias.do
    fk::write_views {tail} {}

Draw every cell you place before `fk::begin` of the cell that holds them.
Each primitive starts and writes a cell of its own, which then stays the
current cell, and fk::place, fk::wire and fk::port refuse to add to a cell
whose views are written.

| proc | does | returns |
|---|---|---|
| fk::place INST CELL -at {X Y} ?-mirror none\|x\|y? | places CELL from the output folder with its own origin at X Y. `-mirror x` first turns it about its horizontal axis (y becomes -y), `-mirror y` about its vertical axis (x becomes -x). The Magic instance is named INST, so the extracted netlist shows it | INST |
| fk::inst_pin INST PIN | the first pin named PIN of the placed instance, moved as the instance was | `{layer x1 y1 x2 y2}` |
| fk::inst_pins INST PIN | every pin named PIN, for a cell with several straps of one net | a list of `{layer x1 y1 x2 y2}` |
| fk::inst_bbox INST | the placed instance's bounding box | `{x1 y1 x2 y2}` |
| fk::wire NET -from INST.PIN -to INST.PIN -layer m2\|m3 ?-width W? ?-at X? | a wire between two placed pins, labelled NET on its layer as a plain label, so that the extracted net carries the name | NET |
| fk::port NAME -from INST.PIN | copies the pin's metal into the cell and labels it as port NAME, which fk::write_views then finds | NAME |

Lengths are in um and snapped to the 5 nm grid. fk::wire and fk::port take the
first pin of a name.

#### Wires

- With `-layer m3`, the normal case, the wire is vertical metal3 at x = X.
  Without -at it stands in the middle of the x-range where the two pin boxes
  overlap. Each end gets a via2 on its pin's middle, and a via1 under it where
  the pin is metal1.
- Each via keeps an endcap of 0.05 um (V1.c1, V2.c1) along its pin, so the
  row of vias and its endcaps must lie inside both pins.
- With `-layer m2` the wire is horizontal metal2 between two pins that overlap
  in y, centred on that overlap. A metal1 end gets a via1 inside the pin's end
  facing the other pin.
- -width defaults to the least metal width, 0.20 um (Mn.a). A wider wire gets
  as many vias across its width as fit at the via pitch of 0.41 um (V2.a plus
  V2.b).
- A wire or via pad that stands alone on its metal is lengthened to the least
  metal area, 0.144 um² (Mn.d).

#### What they refuse

Each proc refuses with an error naming the argument, and then draws nothing.

| proc | refuses |
|---|---|
| fk::place | an INST already placed in the cell or not a plain name, a CELL without its .mag or .pins in the output folder, the cell being drawn as CELL, an -at that is not two numbers, a -mirror other than none, x or y, an unknown option, an option given last without its value |
| fk::inst_pin, fk::inst_pins, fk::inst_bbox | an instance not placed in the current cell, a pin the instance does not have |
| fk::wire | an INST.PIN that does not exist, a -layer other than m2 or m3, a pin on a layer other than metal1 or metal2, a -width under the least width, a wire of zero length or with its two via rows closer than one pitch, pins with no common x that a via reaches (m3) or no overlap in y (m2), an -at outside that x-range or not a number, -at on a metal2 wire, a pin too narrow for a via, a NET that is not a plain name |
| fk::port | an INST.PIN that does not exist, a NAME that is not a plain name |

fk::bus NAME -nets {N1 N2 ...} -length L ?-width W? ?-space S? draws one
horizontal metal2 strap a net, from the top down, each a pin, for the nets
that run across a block. -width defaults to the primitives' 0.30 um strap and
-space to their 0.26 um gap, 0.24 um beside a strap wider than 0.39 um. It
refuses a -space under the least space of its straps (Mn.b, or Mn.e beside a
wide strap) or off the 5 nm grid, an empty or repeated net, a -length of 0 or
less and a -width under Mn.a.

### The ring check

    make check-ring CELL=dp_clk_gr PORT=b TAP=ptap

It reads build/mag/CELL.mag (MAG=DIR reads another folder), flattens it in
Magic and passes when every transistor lies inside one closed loop of TAP
diffusion, no point of that loop lies more than 6 um from a contact (LU.d1,
LU.d), and the loop's metal reaches the top cell's port PORT. A ring that is
not closed is reported as "ring open" before anything else. `make
check-rings` runs it on every sample cell that holds transistors.

From Tcl inside Magic the same check reads:

    fk::ringcheck CELL ?-port NAME? ?-tap ptap|ntap? ?-mag DIR? ?-work DIR?

The defaults are -port vss, -tap ptap, -mag the output folder and -work
build/ringcheck, where the flattened copy is written. It returns one line saying
what passed. A fault is an error with one line a fault, "ring open" first, and a
check that cannot run is an error too.

## The divider

cmldiv2 is two CML latches and a bias mirror, drawn in xschem
(xschem/cmldiv2.sch, xschem/cml_latch.sch) with the kit's symbols. `make views`
netlists it to build/sch/cmldiv2.spice for signoff. Its pins are vdd, vss,
clk_p, clk_n, ibias, i_p, i_n, q_p and q_n, and it takes 75 uA at ibias.

gen/cmldiv2.tcl draws the layout from the primitives, one column a latch:
the fk::resload loads on top, the latch and sense pairs (fk::diffpair) in one
row below them, the clock pair under the row, and one fk::mirror -split row
with the reference between both tails at the bottom. The slave column is the
master turned about a vertical axis, and the outputs cross between the two
sense pairs on four short fk::bus straps. Everything is placed and wired with
fk::place and fk::wire inside one fk::guardring. `make views` writes
build/gds/cmldiv2.gds, which signoff/cmldiv2.toml names, so the full run
judges drc, lvs and pex on it and every row on its extraction. `make
layout-checks` runs signoff's drc, lvs and pex, the ring check and the
wiring check:

    signoff run signoff/cmldiv2.toml --only drc,lvs,pex

`make picture` draws doc/cmldiv2_layout.png from the GDS with gen/picture.py.

### The extracted netlist

signoff simulates the rows on build/merged/cmldiv2.spice, which `make
extracted` writes from Magic's extraction with wire resistance. It takes
signoff's own netlist first:

    signoff extract signoff/cmldiv2.toml cmldiv2 -D divider_extracted= --out build/extracted/signoff --to build/extracted

That netlist gives every finger its own device and every finger terminal its
own node of the wire network. gen/merge_fingers.py makes the fingers of each
device one device with m fingers. Fingers belong together when their model,
width, length and other parameters agree and their drain, gate, source and
bulk lie on the same nets. Their terminals join into one node for each
terminal. Each merged device carries the mean drain and source areas and
perimeters of its fingers, so its whole junction area stays as extracted.
Every wire and capacitor between two nodes that stay apart is kept. Only the
wires inside a joined node, the straps between parallel fingers, are
dropped, together with any capacitor inside one. A floating net's tie of
1e15 ohm is no wire. Then gen/merge_check.py compares every node of
benches/cmldiv2_wiring.txt in both netlists:

    python3 gen/merge_check.py build/extracted/cmldiv2.spice build/merged/cmldiv2.spice benches/cmldiv2_wiring.txt

It prints each node's total capacitance, its coupling to the other signal
nets and its coupling to its complement, and it exits 1 when any of them
moves by more than 5 %. The Makefile keeps the merged netlist only when it
passes. signoff requires the netlist to match the schematic and to hold at
least half of Magic's capacitance, and merge_check holds each node to 5 %,
since half of an output's wiring would pass signoff and hide a slow layout.
On the rows, the merged netlist is compared with the full one by `make
solver-step SOLVER_ARGS="--netlist merged"` (Solver and time step, below).

### Wiring

`make wiring` extracts the layout with capacitance alone into
build/wiring/cmldiv2.spice and judges each node of benches/cmldiv2_wiring.txt
against its target:

    tclsh benches/meas/wiring.tcl build/wiring/cmldiv2.spice benches/cmldiv2_wiring.txt

A node's effective wiring is the sum of its capacitors to every other node,
plus its capacitance to its complementary output once more, since the two
outputs of a latch swing in opposite directions. The script exits 1 when a
node is over its target and 2 when it cannot read its inputs. Given the
netlist alone, it prints every node's total without judging it, for design
work. `make layout-checks` runs it too, and lets a node over its target pass
only while signoff/pending lists the miss as layout:cmldiv2-wiring.

Each target is 80 % of what the block tolerates on that node with every node
loaded together. `make wiring-budget` measures that tolerance on the
schematic (benches/char/wiring_budget.py, outside CI) and writes
doc/cmldiv2_wiring_budget.csv. `BUDGET_ARGS="--grid 0.8,1.2,1.6"` gives the
k it climbs, when the block tolerates more than the default grid reaches.

### Solver and time step

Every divider deck and both CACE templates include benches/solver.spi, which
sets ngspice's KLU solver and the transient step, 10 ps. Change them only
there. signoff inlines the file into each run deck, benches/ngspice.tcl copies
it beside the decks the tests run, and tests/solver.test fails when a deck
stops reading it. `make solver-step` compares KLU with the default solver and
a 10 ps step with 5 ps on the schematic and the extraction, and the merged
netlist with Magic's full extraction at 10 ps, outside CI, and writes
doc/cmldiv2_solver_step.csv. All three comparisons simulate one extraction of
the layout. `SOLVER_ARGS="--netlist merged"` runs the merge comparison alone
and writes its table to build/solver_step/table_merged.csv, and
`SOLVER_ARGS="--jobs 4"` runs four signoff runs at a time in place of three.

The benches benches/divide.sp, idd.sp and swing.sp write their transients to
the run folder, and benches/meas/post.tcl prints the figures of the
specification's rows 1 to 3 from them. benches/sens.sp searches for the least
dividing amplitude of row 4, judging each step with the same division counter
through benches/meas/step.tcl. To run one bench on the schematic at every
corner its row names:

    signoff sim signoff/cmldiv2.toml divide --schematic
    signoff sim signoff/cmldiv2.toml sens --schematic

benches/mc.sp runs one mismatch sample a run for row 5 and for the project's
own rows at both band edges, and benches/iq.sp gives the I/Q phase error of the
stretch rows. benches/free.sp runs the divider with no clock and prints its
free-running frequency.

`make sens-curve` runs the same search from 0.5 to 4 GHz at two corners and
draws the datasheet's sensitivity curves (doc/cmldiv2_sens.png). `make
latch-study` sweeps the latch-to-sense width ratio from 0.4 to 1.2 with the
same curves, the free-running frequency and the swing
(doc/cmldiv2_latch.png). Both install matplotlib 3.9.2 into a venv in
build/plot-venv first.

`make sens-extracted` runs the sensitivity search on the extracted divider
at every row-1 corner and temperature at 1.6, 1.84 and 2.08 GHz. It writes
doc/cmldiv2_sens_extracted.csv and prints the worst condition at each band
edge against 150 and 200 mVpp. It then draws the curve at those conditions
from 1.4 to 2.3 GHz (doc/cmldiv2_sens_extracted.png).
`SENS_ARGS="--from build/sens_extracted/table.txt"` reuses a saved run.

### Monte Carlo

`make mc` runs the mismatch samples of the Monte Carlo rows with plain
ngspice, outside signoff, and summarizes them:

    make mc N=500

It takes the conditions from signoff/cmldiv2.toml and the locked file. Each
row whose figure comes from the mc bench gives its corners, temperatures and
input frequency, and the I/Q stretch rows give the condition of the iq bench.
The rows give five conditions today:

| bench | condition | rows |
|---|---|---|
| mc | ss_1v08_rlo, 85 C, 2.08 GHz | mc_divides, mc_swing (row 5) |
| mc | ff_1v08_rlo, 85 C, 1.6 GHz | mc_divides_low_band |
| mc | ss_1v08_rlo, 85 C, 1.6 GHz | mc_divides_low_band |
| mc | ff_1v08_rhi, 85 C, 2.08 GHz | mc_divides_high_band |
| iq | tt_1v08, 27 C, 2.08 GHz | iq_phase_each, iq_phase_3sigma |

Sample k of a condition runs with seed k in its own folder,
build/mc/CONDITION/sample_k. Its deck is benches/mc.sp or benches/iq.sp
written as signoff writes a sample, with the kit's mismatch sections of the
corner, `.option seed=k`, the temperature and the corner's vdd, vicm and fin.
The kit's .spiceinit and benches/solver.spi lie beside it. Seed k gives the
same sample as signoff's sample k. Every deck reads one copy of the netlist,
build/mc/cmldiv2.spice, and a `make extracted` during the run changes no
sample. GNU parallel runs JOBS samples at a time, one thread each, and shows
its progress bar, or one line a sample when the output goes to a log.
benches/meas/post.tcl measures each sample.

| variable | sets | default |
|---|---|---|
| N | samples at each condition, seeds 1 to N | 500 |
| JOBS | parallel ngspice runs on each host, or a share of its cores such as 100% | nproc |
| SCHEMATIC | 1 runs build/sch/cmldiv2.spice in place of build/merged/cmldiv2.spice | none |
| MC_PARALLEL_ARGS | more options of GNU parallel, such as `--sshloginfile hosts.txt` | none |

benches/mc/summary.py writes its results to build/mc/, each naming the
commit, N and the netlist:

| file | holds |
|---|---|
| summary.md | the tables of every condition and the failed samples |
| summary.csv | one line a condition: how many samples divide and failed, the least swing with its sample, the swing's mean and sigma, and at the iq condition the mean, sigma, 3 sigma and range of the I/Q error |
| samples.csv | each sample's figures or its failure |
| swing_CONDITION.png, error_CONDITION.png | histograms with the rows' limits dashed |

A sample divides when its ratio lies within 1.99 to 2.01. A sample fails when
ngspice exits non-zero or prints an error, when one of its files is missing
or garbled, or when post.tcl gives no figure, as for a run that ends early. A
failed sample counts among the N samples and never among those that divide.
It enters the least swing as 0 mVpp and the range of the I/Q error as 999
degrees, post.tcl's failing values. The means and sigmas cover the measured
samples. To summarize a finished run again:

    build/plot-venv/bin/python benches/mc/summary.py

make mc exits non-zero when it cannot run: without ngspice, GNU parallel
(Debian package parallel), tclsh, the kit under PDK_ROOT or the netlist, or
when parallel reports a job that could not record its sample. A sample that
fails is counted in the summary and is no error of the runner. The run is
bounded by its count of samples, never by a time limit. One sample of the
extraction takes 6 to 9 s on one core, so N=500 at five conditions, 2500
runs, should take about 40 min on eight cores. make test runs it with N=2
on every CI run, outside the sign-off.

#### On several machines

GNU parallel runs the same jobs on other hosts over ssh. List the hosts in a
file, one a line, such as `user@host` or `8/host` for a host with eight
cores, and `:` for this machine. Give the file to make mc, with a path from
the project's root:

    make mc N=500 JOBS=100% MC_PARALLEL_ARGS="--sshloginfile hosts.txt"

JOBS=100% runs one sample a core on each host. Each host needs

- this tree at the same path, on a shared file system, since every job reads
  its deck and writes its results in place,
- the kit at the same PDK_ROOT,
- ngspice 45, tclsh 8.6 and GNU parallel on its PATH,
- ssh from this machine without a password.

The project builds no scheduler. GNU parallel hands out the jobs, and another
engine, such as a Slurm array, can run the same list, build/mc/jobs.txt, one
line a sample given to benches/mc/sample.sh.

### The CACE datasheet

cace/cmldiv2.yaml is the divider's datasheet for CACE 2.13.0 (the pip package
cace, with its dependencies pinned in cace/requirements.txt). It holds rows 1
to 5 of the locked specification and its two I/Q stretch rows, with the
locked limits and conditions. Run it on the schematic with

    make cace

This builds the views, installs CACE into a venv in build/cace/venv the first
time, runs every row on build/sch/cmldiv2.spice and prints one line a row.
To run it on the merged extraction that signoff simulates, name that
netlist, which make cace then builds first:

    make cace CACE_NETLIST=build/merged/cmldiv2.spice

CACE takes the merged netlist as it is, each device with the kit's m and
pre_layout. make cace exits non-zero when CACE fails, a result is missing or
unparsed, or a binding row misses. A full run is 289 transients, about
14 min on the extraction with CACE_JOBS=2.

| variable | sets | default |
|---|---|---|
| CACE_NETLIST | the netlist under test, such as the extracted one | build/sch/cmldiv2.spice |
| CACE_JOBS | parallel ngspice runs, one thread each | nproc |
| CACE_ARGS | more options of cace/run.py, such as `--parameter swing` or `--set divides.corner=tt_1v08` | none |

Each row's condition `corner` names a corner of the locked file, and
cace/corners/NAME.spice holds its model sections, vdd and vicm, so no pair of
MOS and rppd corners outside the specification runs. The mismatch rows take
cace/mismatch/NAME.spice, the same corner with the kit's mismatch sections,
and the seeds 1 to 50, which draw the same samples as signoff's seeds. Before
it runs, cace/run.py checks every limit, corner and temperature of the
datasheet against signoff/cmldiv2.limits.toml and refuses one that differs.
The templates in cace/templates are xschem testbenches, since CACE 2.13
substitutes only .sch templates. They measure with the project's division
counter, swing, current and I/Q phase code through cace/measure.tcl, and the
sensitivity template sources the same search as benches/sens.sp.

The I/Q rows run cace/templates/iq.sch, the transient of benches/iq.sp, at
tt_1v08, 27 C, 2.08 GHz and 200 mVpp for each of the 50 seeds. CACE judges
iq_phase_each, every sample within -3 to 3 degrees. CACE 2.13 forms no 3 sigma
figure, so cace/run.py forms iq_phase_3sigma from the same samples as signoff
forms its 3sigma rows. It takes the mean and the sample standard deviation
(n - 1), and judges the maximum of 3 degrees against the mean plus 3 sigma.
The mean minus 3 sigma is printed beside it, and a negative mean lowers the
figure judged. The datasheet's `statistics` section holds this row, and
cace/run.py leaves the section out of the datasheet that CACE runs. A sample
that does not divide reads 999 degrees, as in signoff. A sample without a
result fails the run and leaves the 3 sigma row without a figure.

Both I/Q rows are stretch rows and gate nothing. make cace prints them as met
or missed and fails on them only when they cannot be formed. CACE exits 2
when any result misses its limit, so cace/run.py passes that exit only when
every row that CACE fails is a stretch row.

CACE does not run the area row, which signoff judges from the layout. make
cace prints it as "not run". CACE 2.13 exits 0 when a failing result is
exactly 0, such as the ratio of a divider that does not divide, so
cace/run.py judges every value itself. It writes table.md, summary.md
(CACE's own), values.csv and cace.log under build/cace/. values.csv holds
every run's value, and for the 3 sigma row the mean, sigma and both ends.

tests/cace.test runs supply_current, divides and swing at tt on the schematic
and on the merged extraction, and requires each to agree within 1 % with
idd.sp, divide.sp and swing.sp on the same netlist. It also runs iq_phase at
seeds 1 to 3 and requires seed 2 to agree within 0.015 degrees with iq.sp
drawn at the same seed.

The sizing script prints the design from the tail current, swing and load
(`tclsh sizing/cmldiv2.tcl`), and `tclsh sizing/check.tcl` compares it with a
simulation of the schematic's latch. The device table it reads is generated by
`make char`. The divider's datasheet draft in doc/ gives its sizes, its
schematic-level results and the commands that made them.

## Tools

- Magic (with the kit's rc file), Netgen, KLayout
- Python with KLayout's module (`$PYTHON_EXE`, else python3): make gds adds EXTBlock
  over rppd with gen/extblock.py, since Magic's GDS has none
- ngspice 45
- CACE 2.13.0 from PyPI, which `make cace` installs into build/cace/venv with
  python3 (Debian's python3-venv and python3-tk, which .ci/run installs), and
  matplotlib 3.9.2, which `make sens-curve` and `make mc` install into build/plot-venv
- GNU parallel (Debian package parallel) for `make mc`
- xschem
- tclsh 8.6 with tcltest
- GNU make
- `signoff`, the project's sign-off. Only a run whose last line is
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing
  is on signoff/pending, and is not signed off.
- $PDK_ROOT holding ihp-sg13g2.

The generators run in Magic batch mode with the kit's rc file, for example:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gen/fk_cells.tcl </dev/null

## Commands

    make signoff    the main job: builds the views and the divider's extracted netlist, then runs signoff on signoff/fk_cells.toml and signoff/cmldiv2.toml
    make test       unit tests, the sample rings' check, the divider's layout checks, make signoff, make mc N=2, then prints signoff/pending
    make views      draws the fk sample cells, writes their GDS and netlists the divider, all under build/
    make check-ring CELL=x [PORT=vss] [TAP=ptap] [MAG=build/mag]
                    the ring check of one cell, drawing the views first when MAG is build/mag, the default
    make check-rings
                    the ring check of every sample cell that holds transistors
    make sim BENCH=x [CONFIG=signoff/cmldiv2.toml]
                    one bench while designing
    make char       the sg13_lv_nmos table of the sizing script, nine ngspice runs in build/char (committed with its generator)
    make crossings  the divider's crossings study on its schematic, outside CI (the divide and swing benches)
    make extracted  the divider's merged-finger netlist from Magic's extraction, checked node by node
    make layout-checks
                    drc, lvs and pex of the divider's layout, its ring check and its wiring check
    make wiring     the divider's wiring per node against its targets
    make wiring-budget
                    the wiring the divider tolerates on its schematic, outside CI
    make solver-step
                    KLU against the default solver, 10 ps against 5 ps and the merged netlist against the full one, outside CI
    make picture    the divider's layout picture from its GDS
    make cace       the divider's CACE datasheet on its netlist, outside CI
    make sens-curve the divider's sensitivity curves from 0.5 to 4 GHz, outside CI
    make latch-study
                    the divider's latch-ratio sweep, outside CI
    make sens-extracted
                    the divider's sensitivity on its extraction, 45 table points and the curves at the worst conditions, outside CI
    make mc [N=500] [JOBS=n] [SCHEMATIC=1] [MC_PARALLEL_ARGS="--sshloginfile hosts.txt"]
                    the mismatch samples of the Monte Carlo rows, with GNU parallel on this machine or the listed hosts, and their summary in build/mc, outside CI
    tclsh tests/run.tcl [FILE ...]
                    the unit tests, or the named test files, from the project's root, ending with
                    "N passed, N failed" and keeps each file's log in build/test/

The ring check writes Magic's own messages to build/ringcheck/CELL.log and its
report to the terminal.

To run an fk pair bench (benches/fk/dp_*_gr.sp) alone, copy the kit's
.spiceinit beside it and name the kit:

    PDK=ihp-sg13g2 ngspice -b dp_clk_gr.sp
