v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=ckb}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=bias}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=d_p}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=d_n}
C {opin.sym} -400 -320 0 0 {name=p8 lab=q_p}
C {opin.sym} -400 -280 0 0 {name=p9 lab=q_n}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=RP1 w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -730 0 -740 {lab=vdd}
C {lab_pin.sym} 0 -740 3 0 {name=l1 sig_type=std_logic lab=vdd}
N 0 -670 0 -660 {lab=q_p}
C {lab_pin.sym} 0 -660 1 0 {name=l2 sig_type=std_logic lab=q_p}
C {sg13g2_pr/rppd.sym} 400 -700 0 0 {name=RN1 w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 -730 400 -740 {lab=vdd}
C {lab_pin.sym} 400 -740 3 0 {name=l9 sig_type=std_logic lab=vdd}
N 400 -670 400 -660 {lab=q_n}
C {lab_pin.sym} 400 -660 1 0 {name=l10 sig_type=std_logic lab=q_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=MSP l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -230 0 -250 {lab=q_n}
C {lab_pin.sym} 0 -250 3 0 {name=l17 sig_type=std_logic lab=q_n}
N 0 -170 0 -150 {lab=sense}
C {lab_pin.sym} 0 -150 1 0 {name=l18 sig_type=std_logic lab=sense}
N -40 -200 -70 -200 {lab=d_p}
C {lab_pin.sym} -70 -200 0 0 {name=l19 sig_type=std_logic lab=d_p}
N 0 -200 20 -200 {lab=vss}
C {lab_pin.sym} 20 -200 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 1 {name=MSN l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 -230 180 -250 {lab=q_p}
C {lab_pin.sym} 180 -250 3 0 {name=l21 sig_type=std_logic lab=q_p}
N 180 -170 180 -150 {lab=sense}
C {lab_pin.sym} 180 -150 1 0 {name=l22 sig_type=std_logic lab=sense}
N 220 -200 250 -200 {lab=d_n}
C {lab_pin.sym} 250 -200 0 1 {name=l23 sig_type=std_logic lab=d_n}
N 180 -200 160 -200 {lab=vss}
C {lab_pin.sym} 160 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -200 0 0 {name=MLP l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 -230 440 -250 {lab=q_p}
C {lab_pin.sym} 440 -250 3 0 {name=l25 sig_type=std_logic lab=q_p}
N 440 -170 440 -150 {lab=hold}
C {lab_pin.sym} 440 -150 1 0 {name=l26 sig_type=std_logic lab=hold}
N 400 -200 370 -200 {lab=q_n}
C {lab_pin.sym} 370 -200 0 0 {name=l27 sig_type=std_logic lab=q_n}
N 440 -200 460 -200 {lab=vss}
C {lab_pin.sym} 460 -200 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 1 {name=MLN l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -230 620 -250 {lab=q_n}
C {lab_pin.sym} 620 -250 3 0 {name=l29 sig_type=std_logic lab=q_n}
N 620 -170 620 -150 {lab=hold}
C {lab_pin.sym} 620 -150 1 0 {name=l30 sig_type=std_logic lab=hold}
N 660 -200 690 -200 {lab=q_p}
C {lab_pin.sym} 690 -200 0 1 {name=l31 sig_type=std_logic lab=q_p}
N 620 -200 600 -200 {lab=vss}
C {lab_pin.sym} 600 -200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=MCS l=0.13u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 -30 100 -50 {lab=sense}
C {lab_pin.sym} 100 -50 3 0 {name=l33 sig_type=std_logic lab=sense}
N 100 30 100 50 {lab=tail}
C {lab_pin.sym} 100 50 1 0 {name=l34 sig_type=std_logic lab=tail}
N 60 0 30 0 {lab=ck}
C {lab_pin.sym} 30 0 0 0 {name=l35 sig_type=std_logic lab=ck}
N 100 0 120 0 {lab=vss}
C {lab_pin.sym} 120 0 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 1 {name=MCH l=0.13u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -30 520 -50 {lab=hold}
C {lab_pin.sym} 520 -50 3 0 {name=l37 sig_type=std_logic lab=hold}
N 520 30 520 50 {lab=tail}
C {lab_pin.sym} 520 50 1 0 {name=l38 sig_type=std_logic lab=tail}
N 560 0 590 0 {lab=ckb}
C {lab_pin.sym} 590 0 0 1 {name=l39 sig_type=std_logic lab=ckb}
N 520 0 500 0 {lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MT l=0.3u w=21u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 170 340 150 {lab=tail}
C {lab_pin.sym} 340 150 3 0 {name=l41 sig_type=std_logic lab=tail}
N 340 230 340 250 {lab=vss}
C {lab_pin.sym} 340 250 1 0 {name=l42 sig_type=std_logic lab=vss}
N 300 200 270 200 {lab=bias}
C {lab_pin.sym} 270 200 0 0 {name=l43 sig_type=std_logic lab=bias}
N 340 200 360 200 {lab=vss}
C {lab_pin.sym} 360 200 2 0 {name=l44 sig_type=std_logic lab=vss}
T {CML latch of cmldiv2} -400 -900 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=MDS1 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -180 370 -180 350 {lab=sense}
C {lab_pin.sym} -180 350 3 0 {name=l45 sig_type=std_logic lab=sense}
N -180 430 -180 450 {lab=sense}
C {lab_pin.sym} -180 450 1 0 {name=l46 sig_type=std_logic lab=sense}
N -220 400 -250 400 {lab=vss}
C {lab_pin.sym} -250 400 0 0 {name=l47 sig_type=std_logic lab=vss}
N -180 400 -160 400 {lab=vss}
C {lab_pin.sym} -160 400 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MDS2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 370 20 350 {lab=sense}
C {lab_pin.sym} 20 350 3 0 {name=l49 sig_type=std_logic lab=sense}
N 20 430 20 450 {lab=sense}
C {lab_pin.sym} 20 450 1 0 {name=l50 sig_type=std_logic lab=sense}
N -20 400 -50 400 {lab=vss}
C {lab_pin.sym} -50 400 0 0 {name=l51 sig_type=std_logic lab=vss}
N 20 400 40 400 {lab=vss}
C {lab_pin.sym} 40 400 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MDL1 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 370 220 350 {lab=hold}
C {lab_pin.sym} 220 350 3 0 {name=l53 sig_type=std_logic lab=hold}
N 220 430 220 450 {lab=hold}
C {lab_pin.sym} 220 450 1 0 {name=l54 sig_type=std_logic lab=hold}
N 180 400 150 400 {lab=vss}
C {lab_pin.sym} 150 400 0 0 {name=l55 sig_type=std_logic lab=vss}
N 220 400 240 400 {lab=vss}
C {lab_pin.sym} 240 400 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MDL2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 370 420 350 {lab=hold}
C {lab_pin.sym} 420 350 3 0 {name=l57 sig_type=std_logic lab=hold}
N 420 430 420 450 {lab=hold}
C {lab_pin.sym} 420 450 1 0 {name=l58 sig_type=std_logic lab=hold}
N 380 400 350 400 {lab=vss}
C {lab_pin.sym} 350 400 0 0 {name=l59 sig_type=std_logic lab=vss}
N 420 400 440 400 {lab=vss}
C {lab_pin.sym} 440 400 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MDC1 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 370 620 350 {lab=tail}
C {lab_pin.sym} 620 350 3 0 {name=l61 sig_type=std_logic lab=tail}
N 620 430 620 450 {lab=tail}
C {lab_pin.sym} 620 450 1 0 {name=l62 sig_type=std_logic lab=tail}
N 580 400 550 400 {lab=vss}
C {lab_pin.sym} 550 400 0 0 {name=l63 sig_type=std_logic lab=vss}
N 620 400 640 400 {lab=vss}
C {lab_pin.sym} 640 400 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MDC2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 370 820 350 {lab=tail}
C {lab_pin.sym} 820 350 3 0 {name=l65 sig_type=std_logic lab=tail}
N 820 430 820 450 {lab=tail}
C {lab_pin.sym} 820 450 1 0 {name=l66 sig_type=std_logic lab=tail}
N 780 400 750 400 {lab=vss}
C {lab_pin.sym} 750 400 0 0 {name=l67 sig_type=std_logic lab=vss}
N 820 400 840 400 {lab=vss}
C {lab_pin.sym} 840 400 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 -700 0 0 {name=RD1 w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
N 800 -730 800 -740 {lab=vss}
C {lab_pin.sym} 800 -740 3 0 {name=l69 sig_type=std_logic lab=vss}
N 800 -670 800 -660 {lab=vss}
C {lab_pin.sym} 800 -660 1 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 -700 0 0 {name=RD2 w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1000 -730 1000 -740 {lab=vss}
C {lab_pin.sym} 1000 -740 3 0 {name=l71 sig_type=std_logic lab=vss}
N 1000 -670 1000 -660 {lab=vss}
C {lab_pin.sym} 1000 -660 1 0 {name=l72 sig_type=std_logic lab=vss}
T {dummies of the layout, one finger each, both ends on their pair's source, gates on vss} -200 480 0 0 0.3 0.3 {}
