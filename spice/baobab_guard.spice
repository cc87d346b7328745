* Baobab-Guard protected input

.include bg_channel.spice

.subckt baobab_guard PAD0 PAD1 PAD2 PAD3 AOUT SEL0 SEL1 SEL2 SEL3 VCCD VDD VSS
* electrode channels on one output
xch0 PAD0 AOUT SEL0 VCCD VDD VSS bg_channel
xch1 PAD1 AOUT SEL1 VCCD VDD VSS bg_channel
xch2 PAD2 AOUT SEL2 VCCD VDD VSS bg_channel
xch3 PAD3 AOUT SEL3 VCCD VDD VSS bg_channel

* shared output bus, estimated wire load of the run past four channels
cbus AOUT VSS 150f
.ends baobab_guard
