Baobab-Guard switch on-resistance

* Supplies and a selected channel
vvdd vdd 0 {vdd}
vvccd vccd 0 {vccd}
vselect select_source 0 {vccd}
rselect select_source select 1k
xbuffer select 0 0 vccd vccd sel sky130_fd_sc_hd__buf_2
xshift sel en enb vccd vdd 0 bg_lshift
xswitch muxin aout en enb vdd 0 bg_switch

* Force 100 uA through the switch while the input is swept
vmux muxin 0 1.5
itest aout 0 100u

.control
dc vmux 0.4 2.6 0.05
let ron = (v(muxin) - v(aout)) / 100u
set wr_singlescale
set wr_vecnames
wrdata ron_sweep.txt ron
meas dc ron_max_ohm max ron from=0.5 to=2.5
meas dc ron_min_ohm min ron from=0.5 to=2.5
meas dc ron_mid_ohm find ron at=1.5
.endc
.end
