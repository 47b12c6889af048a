v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=clk_p}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=clk_n}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=ibias}
C {opin.sym} -600 -100 0 0 {name=p6 lab=i_p}
C {opin.sym} -600 -60 0 0 {name=p7 lab=i_n}
C {opin.sym} -600 -20 0 0 {name=p8 lab=q_p}
C {opin.sym} -600 20 0 0 {name=p9 lab=q_n}
C {cml_latch.sym} 0 0 0 0 {name=XM}
N 0 -80 0 -100 {lab=vdd}
C {lab_pin.sym} 0 -100 3 0 {name=l1 sig_type=std_logic lab=vdd}
N 0 80 0 100 {lab=vss}
C {lab_pin.sym} 0 100 1 0 {name=l2 sig_type=std_logic lab=vss}
N -100 -40 -130 -40 {lab=clk_p}
C {lab_pin.sym} -130 -40 0 0 {name=l3 sig_type=std_logic lab=clk_p}
N -100 -20 -130 -20 {lab=clk_n}
C {lab_pin.sym} -130 -20 0 0 {name=l4 sig_type=std_logic lab=clk_n}
N -100 0 -130 0 {lab=ibias}
C {lab_pin.sym} -130 0 0 0 {name=l5 sig_type=std_logic lab=ibias}
N -100 20 -130 20 {lab=q_n}
C {lab_pin.sym} -130 20 0 0 {name=l6 sig_type=std_logic lab=q_n}
N -100 40 -130 40 {lab=q_p}
C {lab_pin.sym} -130 40 0 0 {name=l7 sig_type=std_logic lab=q_p}
N 100 -40 130 -40 {lab=i_p}
C {lab_pin.sym} 130 -40 2 0 {name=l8 sig_type=std_logic lab=i_p}
N 100 -20 130 -20 {lab=i_n}
C {lab_pin.sym} 130 -20 2 0 {name=l9 sig_type=std_logic lab=i_n}
C {cml_latch.sym} 400 0 0 0 {name=XS}
N 400 -80 400 -100 {lab=vdd}
C {lab_pin.sym} 400 -100 3 0 {name=l10 sig_type=std_logic lab=vdd}
N 400 80 400 100 {lab=vss}
C {lab_pin.sym} 400 100 1 0 {name=l11 sig_type=std_logic lab=vss}
N 300 -40 270 -40 {lab=clk_n}
C {lab_pin.sym} 270 -40 0 0 {name=l12 sig_type=std_logic lab=clk_n}
N 300 -20 270 -20 {lab=clk_p}
C {lab_pin.sym} 270 -20 0 0 {name=l13 sig_type=std_logic lab=clk_p}
N 300 0 270 0 {lab=ibias}
C {lab_pin.sym} 270 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
N 300 20 270 20 {lab=i_p}
C {lab_pin.sym} 270 20 0 0 {name=l15 sig_type=std_logic lab=i_p}
N 300 40 270 40 {lab=i_n}
C {lab_pin.sym} 270 40 0 0 {name=l16 sig_type=std_logic lab=i_n}
N 500 -40 530 -40 {lab=q_p}
C {lab_pin.sym} 530 -40 2 0 {name=l17 sig_type=std_logic lab=q_p}
N 500 -20 530 -20 {lab=q_n}
C {lab_pin.sym} 530 -20 2 0 {name=l18 sig_type=std_logic lab=q_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 250 0 0 {name=MREF l=0.3u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 220 -280 200 {lab=ibias}
C {lab_pin.sym} -280 200 3 0 {name=l19 sig_type=std_logic lab=ibias}
N -280 280 -280 300 {lab=vss}
C {lab_pin.sym} -280 300 1 0 {name=l20 sig_type=std_logic lab=vss}
N -320 250 -350 250 {lab=ibias}
C {lab_pin.sym} -350 250 0 0 {name=l21 sig_type=std_logic lab=ibias}
N -280 250 -260 250 {lab=vss}
C {lab_pin.sym} -260 250 2 0 {name=l22 sig_type=std_logic lab=vss}
T {CML divide-by-2 (cmldiv2)} -600 -450 0 0 0.6 0.6 {}
T {master senses on clk_p, slave on clk_n; the slave output returns inverted} -600 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 400 0 0 {name=MDM1 l=0.3u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 370 -280 350 {lab=vss}
C {lab_pin.sym} -280 350 3 0 {name=l23 sig_type=std_logic lab=vss}
N -280 430 -280 450 {lab=vss}
C {lab_pin.sym} -280 450 1 0 {name=l24 sig_type=std_logic lab=vss}
N -320 400 -350 400 {lab=vss}
C {lab_pin.sym} -350 400 0 0 {name=l25 sig_type=std_logic lab=vss}
N -280 400 -260 400 {lab=vss}
C {lab_pin.sym} -260 400 2 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 400 0 0 {name=MDM2 l=0.3u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -80 370 -80 350 {lab=vss}
C {lab_pin.sym} -80 350 3 0 {name=l27 sig_type=std_logic lab=vss}
N -80 430 -80 450 {lab=vss}
C {lab_pin.sym} -80 450 1 0 {name=l28 sig_type=std_logic lab=vss}
N -120 400 -150 400 {lab=vss}
C {lab_pin.sym} -150 400 0 0 {name=l29 sig_type=std_logic lab=vss}
N -80 400 -60 400 {lab=vss}
C {lab_pin.sym} -60 400 2 0 {name=l30 sig_type=std_logic lab=vss}
T {dummies of the bias mirror's row} -300 480 0 0 0.3 0.3 {}
