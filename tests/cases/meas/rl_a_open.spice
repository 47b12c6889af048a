* Synthetic rl_gr for tests/pair_meas.test: resistor A left open, B an ideal 2335 ohm
.subckt rl_gr pa na pb nb b
Rb pb nb 2335
.ends rl_gr
