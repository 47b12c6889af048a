* Free-running frequency of cmldiv2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../build/sch/cmldiv2.spice

* Solver and time step, shared by every divider bench
.include solver.spi

* Supply and clock common mode, set per corner by signoff
.param vdd=1.08
.param vicm=0.88

* Bias reference, mirrored 1:4 into each latch's tail
.param ibias=75u

* No clock, only its common mode
* fin sets only the run length, 68 periods of 2.08 GHz.
.param fin=2.08e9
.param amp=0

* Run 34 output periods, 8 to settle, 24 measured, 2 for the output's delay
.param in_periods=68
.csparam periods={in_periods}
.csparam fhz={fin}

Xdut vdd 0 clk_p clk_n ibias i_p i_n q_p q_n cmldiv2

* Supply and bias reference
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}

* Differential sine clock around vicm
Vcp clk_p 0 SIN({vicm} {amp/4} {fin})
Vcn clk_n 0 SIN({vicm} {-amp/4} {fin})

* Output loads
Cip i_p 0 20f
Cin i_n 0 20f
Cqp q_p 0 20f
Cqn q_n 0 20f

* Wiring estimate
* Leave it 0 at sign-off, where the extraction carries the wiring. It serves
* the schematic study only.
.param cwire=0
Cwip i_p 0 {cwire}
Cwin i_n 0 {cwire}
Cwqp q_p 0 {cwire}
Cwqn q_n 0 {cwire}

* Start the master off balance, since a symmetric divider can sit at its
* balance point.
.ic v(i_p)={vdd} v(i_n)={vdd-0.3}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run one transient
let tstop = periods / fhz
tran $&time_step $&tstop 0 $&time_step

* Write the differential signals and the supply current
let clk = v(clk_p) - v(clk_n)
let iout = v(i_p) - v(i_n)
let qout = v(q_p) - v(q_n)
let isupply = -i(vdd)
wrdata free.dat clk iout qout isupply
.endc
.end
