* Solver and time step of the divider benches

* Use KLU
* The extracted divider ran 3 to 8 times faster with KLU than with the
* default solver and gave the same waveforms. Every divider deck and CACE
* template includes this file, so signoff, make mc and CACE all run with it.
.option klu

* Transient step and its largest internal step
* 10 ps gave the ratio, the swing within 0.4 %, the least amplitude and the
* I/Q error within 0.01 degree of 5 ps at 1.6, 1.84 and 2.08 GHz, on the
* schematic and on the extraction (make solver-step), in half the time.
.csparam time_step=10p
