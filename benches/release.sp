Baobab-Guard clamp release after a pulse of each polarity
.include "../build/xschem/bg_switch.spice"
.include "../spice/bg_wells.spice"

* Stress polarity, changed by the loop below
.param amplitude=1500

* Supply of the mux input load, with VSS on the ground node
vvdd vdd 0 {vdd}

* Stress source resting at 3.6 V, 1.5 kV through 1.5 kOhm with 1 ns edges
vstress stress 0 pwl(0 3.6 30n 3.6 31n {3.6+amplitude} 131n {3.6+amplitude} 132n 3.6)
rstress stress pad 1.5k

* Clamp cell under test with its well junctions
xdut pad muxin 0 x y ws sa sb bg_clamp
xwells x y ws sa sb 0 bg_wells

* Mux input load, one deselected switch with the front end behind it
renable en 0 1k
renableb enb vdd 1k
xswitch muxin aout en enb vdd 0 bg_switch
xload aout 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run each polarity for 6 us and write the pad and gates for scripts/release.tcl
foreach polarity 1500 -1500
  alterparam amplitude = $polarity
  reset
  echo "release: amplitude $polarity V from a pad at 3.6 V"
  save pad muxin xdut.ga xdut.gb x
  tran 1n 6u
  if $polarity > 0
    wrdata release_positive.txt pad muxin xdut.ga xdut.gb x
  else
    wrdata release_negative.txt pad muxin xdut.ga xdut.gb x
  end
end
.endc
.end
