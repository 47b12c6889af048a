* Ideal loads with A open
.subckt rl_gr pa na pb nb b
Rb pb nb 2335
.ends rl_gr
