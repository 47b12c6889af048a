* An inductor, a line kind the capacitance extraction never writes
Cw0 a vss 6e-15
L1 a x 1n
