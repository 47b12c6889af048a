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
| 1 | fk core: fk::diffpair and fk::guardring; sample cells, each primitive inside its ring, DRC and LVS clean (signoff/fk_cells.toml) |
| 2 | fk::mirror, fk::resload (rppd), the guard-ring check with its tests |
| 3 | sizing script, xschem schematics, benches, schematic-level table (divide, idd and swing built, rows 1 to 3 met on the schematic) |
| 4 | cmldiv2 layout from the primitives, post-layout table, planted faults (signoff/cmldiv2.toml) |
| 5 | Monte Carlo (row 5, `make mc`), I/Q phase stretch, CACE datasheet |
| 6 | fk::gmcell with CMFB, its sizing script, gm/ro stretch rows |
| next | gm-C biquad channel filter, switched-capacitor variant, 4/5 prescaler, PFD with charge pump |

Whatever is unmet or not built yet stands as a row, with its reason, in
signoff/pending.

## Folders

    fk/             the library (Tcl package fukuro, namespace fk)
    gen/            layout generators: fk_cells.tcl, cmldiv2.tcl
    sizing/         sizing scripts (tclsh)
    xschem/         schematics and symbols
    benches/        ngspice decks and their measurement scripts
    signoff/        sign-off configurations, the locked limits copy, pending
    cace/           CACE datasheet and templates
    tests/cases/    inputs the project writes (reference netlists, ring cases, waveforms)
    tests/fixtures/ files taken from elsewhere
    tests/faults/   planted patches (each says it is a deliberate test bug)
    doc/, docs/     design review cases; datasheets, review table, short reports
    build/          everything generated; never committed (GDS, extraction, waveforms)

## The library

Inside Magic started with the kit's rc file:

    lappend auto_path fk; package require fukuro
    fk::config -out build/mag
    fk::diffpair dp_clk -w 4 -l min -nf 4 -pattern ABBA -dummies 1 -type n
    fk::mirror tail -ratio 1:4 -w 2 -l 0.3 -nf 2 -dummies 1 -centroid
    fk::resload rl -dev rppd -w 1 -l 2 -segments 4 -matched
    fk::guardring dp_clk_gr -tap ptap -around {dp_clk} -space 0.5

Each proc writes one cell: NAME.mag, NAME.pins (one line a pin: name, layer,
box in um) and NAME.spice (a subckt written from its arguments, which is not
the LVS reference). A proc refuses what it cannot draw with an error naming
the argument, and then writes nothing. The rule values it draws to are in
fk/rules.tcl, each citing "SG13G2 Layout Rules" by section and rule name.
No primitive ties its own bulk: its pin b goes to the port of the
fk::guardring around it.

| proc | draws | ports |
|---|---|---|
| fk::diffpair | two devices A and B in one row sharing their source; -w is one device's total width, -nf its fingers; each letter of -pattern is two fingers around a shared drain; -dummies fingers at each end with the gate on b | da db ga gb s b |
| fk::mirror | a diode-connected reference and one or more outputs in unit devices of -w and -nf fingers each; -ratio counts units (1:4, 1:2:2); -centroid mirrors every device about the row's middle and refuses a ratio with two odd counts | dr do s b, or dr do1 do2 ... s b |
| fk::resload | two rppd resistors A and B of -segments bars each, -w by -l a bar, interleaved A B A B, series jumpers on metal2; -matched adds a dummy bar at each end, tied to b | pa na pb nb b |
| fk::guardring | a closed, contacted ring of ptap or ntap around the cells of -around, -space um outside them; each enclosed cell's pin b joins the ring | the cells' pins and the ring's port b |

All terminals come out on metal2 straps with port labels, so the level above
can route without knowing the finger order.

### The ring check

    make check-ring CELL=dp_clk_gr PORT=b TAP=ptap

It reads build/mag/CELL.mag (MAG=DIR reads another folder), flattens it in
Magic and passes when every transistor lies inside one closed loop of TAP
diffusion, no point of that loop lies more than 6 um from a contact (LU.d1,
LU.d), and the loop's metal reaches the top cell's port PORT. A ring that is
not closed is reported as "ring open" before anything else. `make
check-rings` runs it on every sample cell that holds transistors.

## The divider

cmldiv2 is two CML latches and a bias mirror, drawn in xschem
(xschem/cmldiv2.sch, xschem/cml_latch.sch) with the kit's symbols. `make views`
netlists it to build/sch/cmldiv2.spice for signoff. Its pins are vdd, vss,
clk_p, clk_n, ibias, i_p, i_n, q_p and q_n, and it takes 37.5 uA at ibias.

The benches benches/divide.sp, idd.sp and swing.sp write their transients to
the run folder, and benches/meas/post.tcl prints the figures of the
specification's rows 1 to 3 from them. To run one bench on the schematic at
every corner its row names:

    signoff sim signoff/cmldiv2.toml divide --schematic

The sizing script prints the design from the tail current, swing and load
(`tclsh sizing/cmldiv2.tcl`), and `tclsh sizing/check.tcl` compares it with a
simulation of the schematic's latch. The device table it reads is generated by
`make char`. The divider's datasheet draft (doc/cmldiv2.md) gives its sizes,
its schematic-level results and the commands that made them.

## Tools

- Magic (with the kit's rc file), Netgen, KLayout
- Python with KLayout's module (`$PYTHON_EXE`, else python3): make gds adds EXTBlock
  over rppd with gen/extblock.py, since Magic's GDS has none
- ngspice 45
- xschem
- tclsh 8.6 with tcltest
- GNU make
- `signoff`, the project's sign-off. Only a run whose last line is
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything failing
  is on signoff/pending, and is not signed off.
- $PDK_ROOT holding ihp-sg13g2.

The generators run in Magic batch mode with the kit's rc file, for example:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gen/fk_cells.tcl </dev/null

## Commands

    make signoff    the main job: builds the views, then runs signoff on signoff/fk_cells.toml and signoff/cmldiv2.toml
    make test       unit tests, the sample rings' check, make signoff, then prints signoff/pending
    make char       the sg13_lv_nmos table of the sizing script (committed with its generator)
    make crossings  the divider's crossings study on its schematic, outside CI
