Baobab-Guard clamp release after a stress pulse
.include "../build/xschem/bg_switch.spice"
.include "../spice/bg_wells.spice"

* Supply of the mux input load
vvdd vdd 0 {vdd}

* Pad held at 3.6 V through 1.5 kOhm, +1 A for 100 ns with 1 ns edges
vstress stress 0 pwl(0 3.6 30n 3.6 31n 1503.6 131n 1503.6 132n 3.6)
rstress stress pad 1.5k

* Clamp cell with its well junctions and a deselected switch
xdut pad muxin 0 x y ws sa sb bg_clamp
xwells x y ws sa sb 0 bg_wells
renable en 0 1k
renableb enb vdd 1k
xswitch muxin aout en enb vdd 0 bg_switch
xload aout 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save pad xdut.ga x
tran 1n 6u

* Time from the end of the pulse until the pad is back within 0.1 V of its rest
meas tran back when v(pad)=3.5 rise=1 from=140n
meas tran pad1us find v(pad) at=1.132u
let release = 1e6 * (back - 132n)
echo "release_us = $&release"
echo "pad_1us_v = $&pad1us"
.endc
.end
