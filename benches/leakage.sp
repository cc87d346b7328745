Baobab-Guard pad leakage
.include "../spice/baobab_guard.spice"

* Supplies
vvdd vdd 0 {vdd}
vvccd vccd 0 {vccd}
vvss vss 0 0

* Swept pad and idle electrodes
vpad0 pad0 vss 0
vpad1 electrode1 vss 0
vpad2 electrode2 vss 0
vpad3 electrode3 vss 0
relectrode1 electrode1 pad1 10k
relectrode2 electrode2 pad2 10k
relectrode3 electrode3 pad3 10k

* Device under test
xdut pad0 pad1 pad2 pad3 aout sel0 sel1 sel2 sel3 vccd vdd vss baobab_guard

* Front-end load, 5.06 pF at nominal
xload0 aout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xload1 aout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xload2 aout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xload3 aout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Static select levels through 1 kOhm
vselect0 select0_source vss {vccd}
vselect1 select1_source vss 0
vselect2 select2_source vss 0
vselect3 select3_source vss 0
rselect0 select0_source select0 1k
rselect1 select1_source select1 1k
rselect2 select2_source select2 1k
rselect3 select3_source select3 1k

* Select pin buffers on VCCD
xbuffer0 select0 vss vss vccd vccd sel0 sky130_fd_sc_hd__buf_2
xbuffer1 select1 vss vss vccd vccd sel1 sky130_fd_sc_hd__buf_2
xbuffer2 select2 vss vss vccd vccd sel2 sky130_fd_sc_hd__buf_2
xbuffer3 select3 vss vss vccd vccd sel3 sky130_fd_sc_hd__buf_2

.control
save i(vpad0) i(vpad1) i(vpad2) i(vpad3) aout select0_source

* Sweep 1, powered, channel 0 selected
echo "leakage: powered, channel 0 selected"
dc vpad0 0 3.6 0.05
let worst = vecmax(abs(i(vpad0))) * 1e9
set leak1 = "$&worst"
let level = select0_source[0]
set select_level = "$&level"

* Sweep 2, powered, channel 0 deselected
echo "leakage: powered, channel 0 deselected"
alter vselect0 dc = 0
dc vpad0 0 3.6 0.05
let worst = vecmax(abs(i(vpad0))) * 1e9
set leak2 = "$&worst"

* Sweep 3, unpowered, select input low
echo "leakage: unpowered, select input low"
alter vvdd dc = 0
alter vvccd dc = 0
dc vpad0 0 3.6 0.05
let worst = vecmax(abs(i(vpad0))) * 1e9
set leak3 = "$&worst"

* Sweep 4, unpowered, select input held at its powered level
echo "leakage: unpowered, select input high"
alter vselect0 dc = $select_level
dc vpad0 0 3.6 0.05
let worst = vecmax(abs(i(vpad0))) * 1e9
set leak4 = "$&worst"

* Current into the idle electrodes with the chip unpowered
let others = abs(i(vpad1))
let others = (abs(i(vpad2)) gt others) * abs(i(vpad2)) + (abs(i(vpad2)) le others) * others
let others = (abs(i(vpad3)) gt others) * abs(i(vpad3)) + (abs(i(vpad3)) le others) * others
let others_na = others * 1e9
let unpowered_other_pads_na = vecmax(others_na)
meas dc unpowered_other_pads_3v_na find others_na at=3.0
meas dc unpowered_aout_3v_v find v(aout) at=3.0

* Report each sweep and the worst
let leak_selected_na = $leak1
let leak_deselected_na = $leak2
let leak_unpowered_low_na = $leak3
let leak_unpowered_high_na = $leak4
compose sweeps values $leak1 $leak2 $leak3 $leak4
let pad_leak_na = vecmax(sweeps)
print leak_selected_na leak_deselected_na leak_unpowered_low_na leak_unpowered_high_na
print unpowered_other_pads_na
print pad_leak_na
.endc
.end
