* cml_latch operating points

* sizing/check.tcl rewrites the .include line and the .param lines. Run it
* beside the kit's .spiceinit with PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_typ
.temp 85
.include ../../sch/cmldiv2.spice

* Point of the sizing script
.param vdd=1.08
.param vicm=0.88
.param itail=150u
.param load=2917
.param clock=0.2
.csparam supply={vdd}
.csparam common={vicm}
.csparam target={itail}
.csparam design_load={load}
.csparam amplitude={clock}

Xdut vdd 0 ck ckb bias d_p d_n q_p q_n cml_latch

* Supply, clock, tail bias and data inputs
Vdd vdd 0 {vdd}
Vck ck 0 {vicm}
Vckb ckb 0 {vicm}
Vbias bias 0 0.5
Vdp d_p 0 {vdd}
Vdn d_n 0 {vdd}

.control
set num_threads=1

* Full steering: clock fully on the sense side, data at the full swing
let level = common + 0.4
alter vck dc = $&level
let level = common - 0.4
alter vckb dc = $&level
let level = supply - target * design_load
alter vdn dc = $&level

* Find the bias that gives the tail current
* A failed meas leaves bias at -1, which fails the range check below.
dc vbias 0.3 1.0 0.001
let isupply = -i(vdd)
let bias = -1
meas dc bias when isupply=$&target cross=1
if bias > 0.3 & bias < 1.0
  echo "latch_dc check full_bias pass"
else
  echo "latch_dc check full_bias fail"
end
let level = bias
alter vbias dc = $&level
op

* Read the load and swing
let itotal = -i(vdd)
let iload = @n.xdut.xmsp.nsg13_lv_nmos[ids] + @n.xdut.xmln.nsg13_lv_nmos[ids]
let resistance = (supply - v(q_n)) / iload
let swing = 2000 * abs(v(q_p) - v(q_n))
echo "latch_dc figure load_ohm $&resistance"
echo "latch_dc figure swing_mvpp $&swing"
let error = abs(itotal / target - 1)
if error < 0.002
  echo "latch_dc check full_current pass"
else
  echo "latch_dc check full_current fail"
end
if iload > 0.95 * target
  echo "latch_dc check full_steering pass"
else
  echo "latch_dc check full_steering fail"
end
set held = "$&resistance"
destroy all

* Balance: clock at vicm on both, data at the output common mode
let level = common
alter vck dc = $&level
alter vckb dc = $&level
let outputs = supply - target * $held / 2
set outputs = "$&outputs"
alter vdp dc = $outputs
alter vdn dc = $outputs

* Find the bias again at balance
dc vbias 0.3 1.0 0.001
let isupply = -i(vdd)
let bias = -1
meas dc bias when isupply=$&target cross=1
if bias > 0.3 & bias < 1.0
  echo "latch_dc check balance_bias pass"
else
  echo "latch_dc check balance_bias fail"
end
let level = bias
alter vbias dc = $&level
op

* Read the gains, the tail node and the pair source
let itotal = -i(vdd)
let sense_gain = @n.xdut.xmsp.nsg13_lv_nmos[gm] * $held
let latch_gain = @n.xdut.xmlp.nsg13_lv_nmos[gm] * $held
let tail_node = v(xdut.tail)
let pair_source = v(xdut.sense)
echo "latch_dc figure sense_gain $&sense_gain"
echo "latch_dc figure latch_gain $&latch_gain"
echo "latch_dc figure tail_node_v $&tail_node"
echo "latch_dc figure pair_source_v $&pair_source"
let error = abs(itotal / target - 1)
if error < 0.002
  echo "latch_dc check balance_current pass"
else
  echo "latch_dc check balance_current fail"
end

* Check the balance: outputs at the data level, each pair device at itail/4
let error = abs(v(q_p) - $outputs) + abs(v(q_n) - $outputs)
if error < 0.003
  echo "latch_dc check balance_outputs pass"
else
  echo "latch_dc check balance_outputs fail"
end

* Check the split: equal devices within each pair, each side near itail/2
* The 9 um latch pair sits at a lower Vgs than the 8 um sense pair, so its
* triode clock switch sees more Vds and takes a little more of the tail.
let half = target / 2
let sense_side = @n.xdut.xmsp.nsg13_lv_nmos[ids] + @n.xdut.xmsn.nsg13_lv_nmos[ids]
let hold_side = @n.xdut.xmlp.nsg13_lv_nmos[ids] + @n.xdut.xmln.nsg13_lv_nmos[ids]
let error = abs(@n.xdut.xmsp.nsg13_lv_nmos[ids] / @n.xdut.xmsn.nsg13_lv_nmos[ids] - 1)
let error = error + abs(@n.xdut.xmlp.nsg13_lv_nmos[ids] / @n.xdut.xmln.nsg13_lv_nmos[ids] - 1)
if error < 0.01
  echo "latch_dc check balance_pairs pass"
else
  echo "latch_dc check balance_pairs fail"
end
let error = abs(sense_side / half - 1) + abs(hold_side / half - 1)
if error < 0.2
  echo "latch_dc check balance_sides pass"
else
  echo "latch_dc check balance_sides fail"
end
let sense_share = sense_side / target
echo "latch_dc sense side carries $&sense_share of the tail"
destroy all

* Clock at the peak of its amplitude, data still at the common mode
let level = common + amplitude / 4
alter vck dc = $&level
let level = common - amplitude / 4
alter vckb dc = $&level

* Find the bias again at the peak
dc vbias 0.3 1.0 0.001
let isupply = -i(vdd)
let bias = -1
meas dc bias when isupply=$&target cross=1
if bias > 0.3 & bias < 1.0
  echo "latch_dc check peak_bias pass"
else
  echo "latch_dc check peak_bias fail"
end
let level = bias
alter vbias dc = $&level
op

* Read the steering fraction
let itotal = -i(vdd)
let isense = @n.xdut.xmcs.nsg13_lv_nmos[ids]
let ihold = @n.xdut.xmch.nsg13_lv_nmos[ids]
let steered = isense / (isense + ihold)
echo "latch_dc figure clock_steered $&steered"
let error = abs(itotal / target - 1)
if error < 0.002
  echo "latch_dc check peak_current pass"
else
  echo "latch_dc check peak_current fail"
end
echo "latch_dc done"
.endc
.end
