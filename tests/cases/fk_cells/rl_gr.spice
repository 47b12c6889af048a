* rl_gr LVS reference

* Each resistor four rppd segments of 1 x 2 um, bulk b on the ptap ring's port
.subckt rl_gr pa na pb nb b
XRA1 pa ma1 b rppd w=1u l=2u
XRA2 ma1 ma2 b rppd w=1u l=2u
XRA3 ma2 ma3 b rppd w=1u l=2u
XRA4 ma3 na b rppd w=1u l=2u
XRB1 pb mb1 b rppd w=1u l=2u
XRB2 mb1 mb2 b rppd w=1u l=2u
XRB3 mb2 mb3 b rppd w=1u l=2u
XRB4 mb3 nb b rppd w=1u l=2u

* Dummy segments
XRD1 b b b rppd w=1u l=2u
XRD2 b b b rppd w=1u l=2u
.ends rl_gr
