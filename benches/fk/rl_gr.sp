* Load resistors of rl_gr
.lib cornerRES.lib res_typ
.include ../../tests/cases/fk_cells/rl_gr.spice
.param vdd=1.2
.param vdrop=0.25

Xdut pa na pb nb b rl_gr

* Supplies and body
Vdd vdd 0 {vdd}
Vb b 0 0

* Each resistor from vdd to a drain held vdrop below it
Vpa vdd pa 0
Vpb vdd pb 0
Vna na 0 {vdd - vdrop}
Vnb nb 0 {vdd - vdrop}

.control
set num_threads=1

* Operating point
op
print i(vpa) i(vpb)

* Values and mismatch, failing values when no current flows
let ra_ohm = 0
let rb_ohm = 0
let rmis_pct = 999
if abs(i(vpa)) > 1e-12
  let ra_ohm = (v(vdd) - v(na)) / i(vpa)
end
if abs(i(vpb)) > 1e-12
  let rb_ohm = (v(vdd) - v(nb)) / i(vpb)
end
if ra_ohm > 0
  if rb_ohm > 0
    let rmis_pct = 100 * (ra_ohm - rb_ohm) / ((ra_ohm + rb_ohm) / 2)
  end
end
print ra_ohm
print rb_ohm
print rmis_pct
.endc
.end
