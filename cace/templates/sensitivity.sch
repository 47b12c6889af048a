v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE bench, sensitivity search of cmldiv2} 0 -80 0 0 0.6 0.6 {}
C {devices/code_shown.sym} 0 0 0 0 {name=DECK only_toplevel=false value="* Divider under test
.include CACE\{root\}/CACE\{netlist\}

* Solver and time step, shared by every divider bench
.include CACE\{root\}/benches/solver.spi

* Corner models, supply and clock common mode
.include CACE\{root\}/cace/CACE\{models\}/CACE\{corner\}.spice
.temp CACE\{temperature\}
.option seed=CACE\{sample\}

* Bias reference and clock frequency
.param ibias=CACE\{ibias\}
.param fin=CACE\{frequency\}

* Amplitude, which the search alters
.param amp=0.2

* Run length and frequency for the search
.param in_periods=68
.csparam periods=\{in_periods\}
.csparam fmhz=\{fin/1e6\}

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

* Search the least dividing amplitude with the project's search
setcs root = \"CACE\{root\}\"
source CACE\{root\}/benches/meas/search.ngs

* Pass its result to CACE
shell tclsh CACE\{root\}/cace/measure.tcl search $&vmin $&count CACE\{filename\}_CACE\{N\}.data
.endc"}
