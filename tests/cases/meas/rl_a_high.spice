* Synthetic rl_gr for tests/pair_meas.test: ideal resistors, A 1 ohm above the high limit, B 1 ohm below the low one
.subckt rl_gr pa na pb nb b
Ra pa na 2541.9
Rb pb nb 2128.8
.ends rl_gr
