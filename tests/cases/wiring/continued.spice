* A capacitor card split over two lines, a at 9.99 fF
Cw0 a vss
+ 6e-15
Cw1 a x 3.99e-15
