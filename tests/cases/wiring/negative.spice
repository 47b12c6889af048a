* A negative capacitor
Cw0 a vss 6e-15
Cw1 a x -1e-15
