Baobab-Guard clamp cell at 1 A DC, both polarities
* Static pad voltage of the clamp cell at +1 A and -1 A, used to compare
* extractions of the drawn cell (make rc_check). It has no row: a DC point
* leaves out the gate lift of the MIMs, so it reads the resistance of the
* 1 A path and not the peak under a pulse. In the negative polarity the
* sweep can land on either of two states of MB's trigger, so only the
* positive polarity compares netlists (design notes).
.include "../build/xschem/bg_switch.spice"
.include "../spice/bg_wells.spice"

* Supply of the mux input load, with VSS on the ground node
vvdd vdd 0 {vdd}

* Pad current, swept by the control block
iin 0 pad dc 0

* Clamp cell under test with its well junctions
xdut pad muxin 0 x y ws sa sb bg_clamp
xwells x y ws sa sb 0 bg_wells

* Mux input load, one deselected switch, as in the clamp stress bench
renable en 0 1k
renableb enb vdd 1k
xswitch muxin aout en enb vdd 0 bg_switch
xload aout 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
* 50 mA steps from rest, so that each point starts from the one before
dc iin 0 1 0.05
meas dc pad_pos find v(pad) at=1
meas dc x_pos find v(x) at=1
echo "pad_pos_v = $&pad_pos"
echo "x_pos_v = $&x_pos"
dc iin 0 -1 -0.05
meas dc pad_neg find v(pad) at=-1
meas dc x_neg find v(x) at=-1
echo "pad_neg_v = $&pad_neg"
echo "x_neg_v = $&x_neg"
.endc
.end
