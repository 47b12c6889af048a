* Bench of the sample cell dp_clk_gr: n-type diff pair (sg13_lv_nmos, W 4 um, L 0.13 um, 4 fingers) in its ptap ring.
* Prints cbal_pct, ca_ff, cb_ff (drain-capacitance balance) and vos_mv (input offset).
* Bias as in use: tail 100 uA from a bench current source, 4 kohm bench loads to vdd, gates at vdd - 0.2 V
* (the clock common mode of the divider), so each drain sits at vdd - 0.2 V and each device is saturated.
* Run outside signoff: PDK=ihp-sg13g2 ngspice -b dp_clk_gr.sp with the kit's .spiceinit beside it; signoff drops
* the .lib and the cell's .include below and supplies its own models, corner and cell netlist.
.lib cornerMOSlv.lib mos_tt
.include ../../tests/cases/fk_cells/dp_clk_gr.spice
.param vdd=1.2
.param itail=100u rl=4k

Xdut da db ga gb s b dp_clk_gr

Vdd vdd 0 {vdd}
Vb b 0 0
Rla vdd da {rl}
Rlb vdd db {rl}
Itail s 0 {itail}
* Gates: common mode vdd - 0.2 V, differential input vid split evenly (vid = v(ga) - v(gb)).
Vcm cm 0 {vdd - 0.2}
Vid vi 0 dc 0
Ega ga cm vi 0 0.5
Egb gb cm vi 0 -0.5
* AC: the tail node is AC-grounded by 1 F (its residual AC voltage, times gm, would read as drain capacitance);
* each drain is driven through a 1 mF coupling capacitor (open at DC, 0.16 mohm at 1 MHz), so the bias is the
* loads' and the tail's. The admittance is taken as current over the AC voltage that reaches the drain, so the
* coupling capacitor's own reactance drops out. (A 1 F coupling capacitor loses the drain current in rounding:
* its admittance is 1e14 times the node's.)
Cs s 0 1
Vaca na 0 dc 0 ac 0
Cca na da 1m
Vacb nb 0 dc 0 ac 0
Ccb nb db 1m

.control
set num_threads=1
* operating point, for the log (not figures)
op
print v(da) v(db) v(s)
* --- drain-capacitance balance: one drain at a time, AC 1 V on it, all else AC-grounded ---
alter vaca acmag = 1
alter vacb acmag = 0
ac lin 1 1meg 1meg
let ca_ff = 1e15 * imag(-i(vaca) / v(da)) / (2 * pi * frequency)
alter vaca acmag = 0
alter vacb acmag = 1
ac lin 1 1meg 1meg
let cb_ff = 1e15 * imag(-i(vacb) / v(db)) / (2 * pi * frequency)
let ca_ff = real(ac1.ca_ff)
let cb_ff = real(ac2.cb_ff)
let cbal_pct = 999
if ca_ff + cb_ff > 0
  let cbal_pct = 100 * abs(ca_ff - cb_ff) / ((ca_ff + cb_ff) / 2)
end
print ca_ff
print cb_ff
print cbal_pct
* --- input offset: DC sweep of vid, crossing of v(da) and v(db) by linear interpolation ---
* A pair without a crossing inside +-100 mV prints vos_mv = 999 (failing), never an error.
dc vid -0.1 0.1 0.001
let dd = v(da) - v(db)
let vx = v(vi)
let n = length(dd)
let k = 0
let vos_mv = 999
let found = 0
while k < n - 1
  if found = 0
    if dd[k] * dd[k+1] <= 0
      if dd[k] <> dd[k+1]
        let vos_mv = 1000 * (vx[k] - dd[k] * (vx[k+1] - vx[k]) / (dd[k+1] - dd[k]))
        let found = 1
      end
    end
  end
  let k = k + 1
end
print vos_mv
.endc
.end
