* Solver and time step of the divider benches

* Use KLU
* The extracted divider ran three times faster with KLU than with the default
* solver and gave the same waveforms. Every divider deck and CACE template
* includes this file, so signoff, make mc and CACE all run with it.
.option klu

* Transient step and its largest internal step
.csparam time_step=5p
