Baobab-Guard clamp trigger

* Supplies
vvdd vdd 0 {vdd}
vvccd vccd 0 {vccd}
vvss vss 0 0

* Pad source through 100 Ohm
vforce force vss dc 0 ac 1
rforce force pad 100

* Clamp with its deselected switch, select held low
xdut pad muxin vss bg_clamp
vmux muxin switchin 0
xshift select en enb vccd vdd vss bg_lshift
rselect select vss 1k
xswitch switchin aout en enb vdd vss bg_switch
xload aout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save v(pad) i(vforce) i(vmux) v(xdut.ga) v(xdut.x) @m.xdut.xka.msky130_fd_pr__nfet_g5v0d10v5[id]

* Leakage at 3.6 V
echo "trigger: pad at 3.6 V"
alter vforce dc 3.6
op
let ileak = 1e9 * abs(i(vforce))
let ileakstack = 1e9 * abs(@m.xdut.xka.msky130_fd_pr__nfet_g5v0d10v5[id])
set leak = "$&ileak"
set leakstack = "$&ileakstack"

* Sweep positive
echo "trigger: positive sweep"
dc vforce 0 9 0.01
let ipad = -i(vforce)
* Take the switch current out of the total. The secondary has no DC path, so the rest is the primary's own.
let iprimary = ipad - i(vmux)
meas dc vpos find v(pad) when ipad=1m
meas dc ppos find iprimary when ipad=1m
let vposabs = abs(vpos)
let pposma = 1e3 * ppos
set positive = "$&vposabs"
set primarypos = "$&pposma"

* Sweep negative
echo "trigger: negative sweep"
dc vforce 0 -9 -0.01
let ipad = i(vforce)
let iprimary = ipad + i(vmux)
meas dc vneg find v(pad) when ipad=1m
meas dc pneg find iprimary when ipad=1m
let vnegabs = abs(vneg)
let pnegma = 1e3 * pneg
set negative = "$&vnegabs"
set primaryneg = "$&pnegma"

* Gate-source swing of MA at 10 kHz, pad at 1.5 V
echo "trigger: gate swing at 10 kHz"
alter vforce dc 1.5
ac lin 1 10k 10k
let gswing = 1000 * mag(v(xdut.ga) - v(xdut.x))
let xswing = 1000 * mag(v(xdut.x))

* Report
let mismatch = abs($positive - $negative)
echo "v_1ma_v = $positive"
echo "v_1ma_v = $negative"
echo "match_v = $&mismatch"
echo "i_3v6_na = $leak"
echo "i_stack_3v6_na = $leakstack"
echo "i_primary_pos_ma = $primarypos"
echo "i_primary_neg_ma = $primaryneg"
echo "ga_swing_10k_mv = $&gswing"
echo "x_swing_10k_mv = $&xswing"
.endc
.end
