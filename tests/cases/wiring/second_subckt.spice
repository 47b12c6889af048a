* Two subcircuits that both name node a
.subckt one a vss
Cw0 a vss 6e-15
.ends one
.subckt two a vss
Cw0 a vss 5e-15
.ends two
