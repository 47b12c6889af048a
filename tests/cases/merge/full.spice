* A two-finger pair, a wide finger and a load, extracted with wires
* Written for tests/merge.test in the manner of signoff's rc extraction.
.subckt pair d g s b
X0 d__t1 g__t1 s__t1 b__t1 sg13_lv_nmos ad=1.19p pd=7.68u as=0.665p ps=3.88u w=3.5u l=0.13u pre_layout=0
X1 s__t2 g__t2 d__t2 b__t2 sg13_lv_nmos ad=0.665p pd=3.88u as=1.19p ps=7.68u w=3.5u l=0.13u pre_layout=0
X2 d__t3 g__t3 s__t1 b__t1 sg13_lv_nmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=7u l=0.13u pre_layout=0
X3 d g__t3 b rppd l=7u w=1u postsim=1
Rw0 d d__t1 2.0
Rw1 d d__t2 3.0
Rw2 d__t1 d__t2 5.0
Rw3 g g__t1 10
Rw4 g__t1 g__t2 20
Rw5 g__t1 g__t3 15
Rw6 s s__t1 1
Rw7 s__t1 s__t2 1
Rw8 b b__t1 1
Rw9 b__t1 b__t2 1
Rw10 d d__t3 4
Rfloat0 f 0 1e15
Cw0 d__t1 0 1f
Cw1 d__t2 g__t2 2f
Cw2 d__t1 d__t2 0.5f
Cw3 f s 1f
Cw4 d__t3 s__t1 3f
.ends pair
