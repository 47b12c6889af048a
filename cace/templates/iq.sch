v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE bench, I/Q phase of cmldiv2} 0 -80 0 0 0.6 0.6 {}
C {devices/code_shown.sym} 0 0 0 0 {name=DECK only_toplevel=false value="* Divider under test
.include CACE\{root\}/CACE\{netlist\}

* Solver and time step, shared by every divider bench
.include CACE\{root\}/benches/solver.spi

* Corner models, supply and clock common mode
.include CACE\{root\}/cace/CACE\{models\}/CACE\{corner\}.spice
.temp CACE\{temperature\}
.option seed=CACE\{sample\}

* Bias reference, clock and run length
.param ibias=CACE\{ibias\}
.param fin=CACE\{frequency\}
.param amp=CACE\{amplitude\}
.param in_periods=68
.csparam tstop=\{in_periods/fin\}

Xdut vdd 0 clk_p clk_n ibias i_p i_n q_p q_n cmldiv2

* Supply and bias reference
Vdd vdd 0 \{vdd\}
Ibias vdd ibias \{ibias\}

* Differential sine clock around vicm
Vcp clk_p 0 SIN(\{vicm\} \{amp/4\} \{fin\})
Vcn clk_n 0 SIN(\{vicm\} \{-amp/4\} \{fin\})

* Output loads
Cip i_p 0 CACE\{load\}
Cin i_n 0 CACE\{load\}
Cqp q_p 0 CACE\{load\}
Cqn q_n 0 CACE\{load\}

* Start the master off balance, since a symmetric divider can sit at its
* balance point.
.ic v(i_p)=\{vdd\} v(i_n)=\{vdd-0.3\}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run one transient
tran $&time_step $&tstop 0 $&time_step

* Write the differential signals
let clk = v(clk_p) - v(clk_n)
let iout = v(i_p) - v(i_n)
let qout = v(q_p) - v(q_n)
wrdata iq.dat clk iout qout

* Measure with the project's I/Q phase code
* The script writes the result file itself, since ngspice's redirection would
* take the shell's output.
shell tclsh CACE\{root\}/cace/measure.tcl iq iq.dat CACE\{filename\}_CACE\{N\}.data
.endc"}
