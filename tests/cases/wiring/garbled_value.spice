* A capacitor value cut in two
Cw0 a vss 6e-15
Cw1 a x 3.99e-1.5
