* Mirror ratio of tail_gr
.lib cornerMOSlv.lib mos_tt
.include ../../tests/cases/fk_cells/tail_gr.spice
.param vdd=1.2
.param iref=37.5u

Xdut dr do s b tail_gr

* Supplies and bulk
Vdd vdd 0 {vdd}
Vs s 0 0
Vb b 0 0

* Reference current into the diode
Iref vdd nr {iref}
Vmr nr dr 0

* Output drain held at the reference drain voltage
Eo no 0 dr 0 1
Vmo no do 0

.control
set num_threads=1

* Operating point
op
print v(dr) i(vmr) i(vmo)

* Ratio, 0 when no reference current flows
let ratio = 0
if abs(i(vmr)) > 1e-9
  let ratio = i(vmo) / i(vmr)
end
print ratio
.endc
.end
