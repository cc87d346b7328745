* Baobab-Guard electrode channel

.subckt bg_channel PAD AOUT SEL VCCD VDD VSS
* protection
xclamp PAD MUXIN VSS bg_clamp

* select path
xshift SEL EN ENB VCCD VDD VSS bg_lshift
xswitch MUXIN AOUT EN ENB VDD VSS bg_switch
.ends bg_channel
