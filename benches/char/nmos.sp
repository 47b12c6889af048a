* sg13_lv_nmos characterisation

* benches/char/table.tcl rewrites the .lib section and the .temp line for
* each corner. Run it beside the kit's .spiceinit with PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param lch=0.13u

* One 4 um finger, the finger of every device in the divider. Per-um figures
* hold for 4 um fingers only, because of the narrow-width effect: at ss 85 C,
* Vgs 0.6 V and Vsb 0.3 V a 2 um finger carries 0.81 times the current per
* um, a 6 um finger 1.14 times, a 3.5 um finger 0.96 times and a 4.5 um
* finger 1.04 times. Four 4 um fingers (w=16u ng=4) match it exactly.
XM1 d g s b sg13_lv_nmos w=4u l={lch} ng=1 m=1

* Bias sources
Vd d 0 dc 0.6 ac 0
Vg g 0 dc 0.6 ac 0
Vs s 0 0
Vb b 0 0

.control
set num_threads=1
set omega = 6.283185307e8

* Print the column names
echo "char columns w_m l_m tk vsb vgs id_a gm_s gds_s vdsat95_v id50mv_a id100mv_a id200mv_a id400mv_a cgg_f cdd_f"

* Sweep length, Vsb and Vgs
foreach lch 0.13u 0.3u
  alterparam lch = $lch
  reset
  foreach vsb 0 0.4 0.8
    alter vb dc = -$vsb
    foreach vgs 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90

      * Mark every figure missing until measured
      foreach name wv lv tkv vsbv vgsv idv gmv gdsv vdsat95v id50v id100v id200v id400v cggv cddv
        set $name = missing
      end

      * Set the point at Vds 0.6 V
      alter vg dc = $vgs
      alter vd dc = 0.6
      op

      * Read the point back from the device
      let id = -i(vd)
      let gm = @n.xm1.nsg13_lv_nmos[gm]
      let gds = @n.xm1.nsg13_lv_nmos[gds]
      let wm = @n.xm1.nsg13_lv_nmos[w]
      let lm = @n.xm1.nsg13_lv_nmos[l]
      let tk = @n.xm1.nsg13_lv_nmos[tk]
      let vsbop = @n.xm1.nsg13_lv_nmos[vsb]
      let vgsop = @n.xm1.nsg13_lv_nmos[vgs]
      set idv = "$&id"
      set gmv = "$&gm"
      set gdsv = "$&gds"
      set wv = "$&wm"
      set lv = "$&lm"
      set tkv = "$&tk"
      set vsbv = "$&vsbop"
      set vgsv = "$&vgsop"

      * Sweep Vds for the saturation edge and the switch currents
      * vdsat95 is where Id reaches 95 % of the tangent at 0.6 V. Output
      * conductance puts 95 % of Id(0.6 V) itself near 0.45 V at every Vgs.
      dc vd 0 0.6 0.002
      let knee = -i(vd) - 0.95 * ($idv - $gdsv * (0.6 - v(d)))
      let weak_edge = 3 * 1.380649e-23 * $tkv / 1.602177e-19
      let intercept = $idv - 0.6 * $gdsv

      * Floor the edge at 3 kT/q, where weak inversion saturates
      * In weak inversion at high Vsb, DIBL puts the tangent's intercept below
      * zero, so the knee never crosses and the tangent means nothing there.
      if intercept > 0
        meas dc vdsat95 when knee=0 cross=1
        let vdsat95 = max(vdsat95, weak_edge)
      else
        let vdsat95 = weak_edge
      end
      set vdsat95v = "$&vdsat95"
      let idsweep = -i(vd)
      meas dc id50 find idsweep at=0.05
      meas dc id100 find idsweep at=0.1
      meas dc id200 find idsweep at=0.2
      meas dc id400 find idsweep at=0.4
      set id50v = "$&id50"
      set id100v = "$&id100"
      set id200v = "$&id200"
      set id400v = "$&id400"

      * Drive the gate, then the drain, for the total capacitances
      * The PSP figures cgg and cdd leave out overlap and junction parts.
      alter vg acmag = 1
      ac lin 1 1e8 1e8
      let cgg = -imag(i(vg)) / $omega
      set cggv = "$&cgg"
      alter vg acmag = 0
      alter vd acmag = 1
      ac lin 1 1e8 1e8
      let cdd = -imag(i(vd)) / $omega
      set cddv = "$&cdd"
      alter vd acmag = 0

      echo "char point $wv $lv $tkv $vsbv $vgsv $idv $gmv $gdsv $vdsat95v $id50v $id100v $id200v $id400v $cggv $cddv"
      destroy all
    end
  end
end
echo "char done"
.endc
.end
