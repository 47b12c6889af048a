* Ideal loads, A above and B below the limits
.subckt rl_gr pa na pb nb b
* Each 1 ohm outside its limit
Ra pa na 2541.9
Rb pb nb 2128.8
.ends rl_gr
