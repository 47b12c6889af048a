* Two nodes either side of 10 fF, a at 9.99 fF and b at 10.01 fF
.subckt pair a b vss
X0 a b vss vss sg13_lv_nmos w=2u l=0.13u
Cw0 a vss 6e-15
Cw1 a x 3.99e-15
Cw2 b vss 7e-15
Cw3 x b 3.01e-15
Cw4 b vss 0
Rfloat0 x 0 1e15
.ends pair
