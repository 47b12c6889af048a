* A capacitor without its second node
Cw0 a vss 6e-15
Cw1 a 3.99e-15
