* Bench of dp_l05_gr

* Signoff drops the .lib and .include lines and supplies its own models and
* cell. Run the deck alone beside the kit's .spiceinit with PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt
.include ../../tests/cases/fk_cells/dp_l05_gr.spice
.param vdd=1.2
.param itail=100u rl=4k

Xdut da db ga gb s b dp_l05_gr

* Bias as in use
Vdd vdd 0 {vdd}
Vb b 0 0
Rla vdd da {rl}
Rlb vdd db {rl}
Itail s 0 {itail}

* Gates at the common mode of the divider's pairs
* Each drain sits at vdd - 0.2 V as well, so each device is saturated.
Vcm cm 0 {vdd - 0.2}

* Split vid = v(ga) - v(gb) evenly
Vid vi 0 dc 0
Ega ga cm vi 0 0.5
Egb gb cm vi 0 -0.5

* Ground the tail node in AC
* Use 1 F here, since the node's residual AC voltage times gm would read as
* drain capacitance.
Cs s 0 1

* Drive each drain through 1 mF
* The capacitor is open at DC, so the loads and the tail set the bias. The
* figure divides by the AC voltage that reaches the drain, so its reactance
* drops out. Keep it at 1 mF, since 1 F has 1e14 times the node's admittance
* and loses the drain current in rounding.
Vaca na 0 dc 0 ac 0
Cca na da 1m
Vacb nb 0 dc 0 ac 0
Ccb nb db 1m

.control
set num_threads=1

* Print the operating point for the log
op
print v(da) v(db) v(s)

* Measure the drain-capacitance balance
* Drive one drain at a time with AC 1 V, everything else AC-grounded.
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

* Sweep the input for the offset
* A pair without a crossing inside +-100 mV prints vos_mv = 999, which fails,
* and never an error.
dc vid -0.1 0.1 0.001
let dd = v(da) - v(db)
let vx = v(vi)
let n = length(dd)
let k = 0
let vos_mv = 999
let found = 0

* Interpolate the first crossing of v(da) and v(db)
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
