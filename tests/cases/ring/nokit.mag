magic
tech nokit
magscale 1 2
timestamp 1700000000
<< nmos >>
rect 0 0 26 200
<< ndiff >>
rect -68 0 0 200
rect 26 0 94 200
<< psubdiff >>
rect -600 -300 3000 -228
rect -600 528 3000 600
rect -600 -228 -528 528
rect 2928 -228 3000 528
<< poly >>
rect 0 -36 26 0
rect 0 200 26 236
<< psubdiffcont >>
rect -580 -280 2980 -248
rect -580 548 2980 580
rect -580 -248 -548 548
rect 2948 -248 2980 548
<< metal1 >>
rect -590 -290 2990 -238
rect -590 538 2990 590
rect -590 -238 -538 538
rect 2938 -238 2990 538
<< via1 >>
rect -584 -284 -544 -244
<< metal2 >>
rect -1000 -294 -534 -234
<< labels >>
rlabel metal2 -1000 -294 -900 -234 0 vss
port 1 nsew
<< end >>
