* Synthetic rl_gr for tests/pair_meas.test: ideal resistors, B 1 ohm above the high limit, A 1 ohm below the low one
.subckt rl_gr pa na pb nb b
Ra pa na 2128.8
Rb pb nb 2541.9
.ends rl_gr
