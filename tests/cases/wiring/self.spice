* A capacitor from a to itself
Cw0 a vss 6e-15
Cw1 a a 1e-15
