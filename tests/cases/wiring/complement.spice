* Outputs p and n, 8 fF each of which 3 fF between them
Cw0 p n 3e-15
Cw1 p vss 5e-15
Cw2 n vss 5e-15
