* Ideal loads, B above and A below the limits
.subckt rl_gr pa na pb nb b
* Each 1 ohm outside its limit
Ra pa na 2128.8
Rb pb nb 2541.9
.ends rl_gr
