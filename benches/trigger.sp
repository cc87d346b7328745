Baobab-Guard clamp trigger
.include "../spice/bg_channel.spice"

* Supplies
vvdd vdd 0 {vdd}
vvccd vccd 0 {vccd}
vvss vss 0 0

* Pad source through 100 Ohm, with the ramps of the transient
vforce force vss dc 0 ac 1 pwl(0 0 10u 0 1010u 9 1020u 0 1030u 0 2030u -9 2040u 0 2050u 0 2053.6u 3.6 2055u 3.6 2058.6u 0
+ 2062u 0 2062.36u 3.6 2064u 3.6 2064.36u 0)
rforce force pad 100

* Clamp and its well junctions, with the deselected switch, select held low
xdut pad muxin vss x y ws sa sb bg_clamp
xwells x y ws sa sb vss bg_wells
vmux muxin switchin 0
xshift select en enb vccd vdd vss bg_lshift
rselect select vss 1k
xswitch switchin aout en enb vdd vss bg_switch
xload aout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Copies of one MA and one MB finger (W 50 L 1 of 72 each) and of the stack's last device
* TA4 (W 1 L 4), with the sizes of bg_clamp's schematic. Voltage-controlled
* sources drive each terminal from the clamp's own node, so the copies load
* nothing, and the bench reads their currents by the same names on the
* schematic and on the drawn clamp, whose devices carry layout names.
ecopyma_d copyma_d 0 pad 0 1
ecopyma_g copyma_g 0 xdut.ga 0 1
ecopyma_s copyma_s 0 x 0 1
xcopyma copyma_d copyma_g copyma_s copyma_s sky130_fd_pr__nfet_g5v0d10v5 L=1 W=50 nf=1
+ ad='0.29 * W' as='0.29 * W' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
ecopymb_d copymb_d 0 vss 0 1
ecopymb_g copymb_g 0 xdut.gb 0 1
ecopymb_s copymb_s 0 x 0 1
xcopymb copymb_d copymb_g copymb_s copymb_s sky130_fd_pr__nfet_g5v0d10v5 L=1 W=50 nf=1
+ ad='0.29 * W' as='0.29 * W' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1
ecopyta4_d copyta4_d 0 xdut.na3 0 1
ecopyta4_s copyta4_s 0 sa 0 1
xcopyta4 copyta4_d copyta4_d copyta4_s copyta4_s sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1
+ ad='0.29 * W' as='0.29 * W' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save v(pad) i(vforce) i(vmux) v(xdut.ga) v(x) v(sa) v(xdut.pa) i(ecopyma_d) i(ecopyta4_d)

* Measure the leakage at 3.6 V
echo "trigger: pad at 3.6 V"
alter vforce dc 3.6
op
let ileak = 1e9 * abs(i(vforce))
let ileakstack = 1e9 * abs(i(ecopyta4_d))
set leak = "$&ileak"
set leakstack = "$&ileakstack"

* Ramp the pad slowly to +9 V, then to -9 V, then at 1 V/us and at 10 V/us to 3.6 V and back
* A slow transient replaces the DC sweeps. Near the knee the clamp can snap
* from microamperes to milliamperes between two sweep points, and a DC sweep
* there sometimes accepted a point that had not converged, which moved the
* measured knee anywhere below it. At 9 V/ms the pad's own capacitance draws
* about 0.2 uA, far below the 1 mA of the knee.
echo "trigger: slow ramps, 1 V/us and 10 V/us edges"
* A reset drops the saved device currents, so they are saved again.
reset
save v(pad) i(vforce) i(vmux) v(xdut.ga) v(x) v(sa) v(xdut.pa) i(ecopyma_d) i(ecopymb_d)
tran 0.1u 2068u 0 0.5u
let ipad = -i(vforce)
let ineg = i(vforce)

* Write the ramps for the datasheet's I-V plot
set wr_singlescale
set wr_vecnames
wrdata trigger_ramps.txt pad vforce#branch

* The primary pair's own current is 72 times the channel current of one copied
* finger, of MA in the positive polarity and of MB in the negative. Each copy's
* drain junction is then reversed, and RX and the junctions of X are left out.
* The source that drives a copy's drain carries the current leaving that
* drain, so the drain current is its negative.
let iprimarypos = -72 * i(ecopyma_d)
let iprimaryneg = -72 * i(ecopymb_d)

* Measure the knee of each polarity
meas tran vpos find v(pad) when ipad=1m rise=1 from=10u to=1010u
meas tran ppos find iprimarypos when ipad=1m rise=1 from=10u to=1010u
meas tran vneg find v(pad) when ineg=1m rise=1 from=1030u to=2030u
meas tran pneg find iprimaryneg when ineg=1m rise=1 from=1030u to=2030u
let vposabs = abs(vpos)
let pposma = 1e3 * ppos
let vnegabs = abs(vneg)
let pnegma = 1e3 * pneg
set positive = "$&vposabs"
set primarypos = "$&pposma"
set negative = "$&vnegabs"
set primaryneg = "$&pnegma"

* Measure the gate drive of MA and MPA on the 1 V/us edge
* Both must stay far below threshold, so that an in-range edge never opens
* the primary pair. The secondary, which a fast in-range edge opens through
* CcC, is not measured here.
let gatedrive = v(xdut.ga) - v(x)
let lag = v(pad) - v(xdut.pa)
meas tran edgegate max gatedrive from=2049u to=2062u
meas tran edgelag max lag from=2049u to=2062u
meas tran edgema max iprimarypos from=2049u to=2062u
let edgega = 1000 * edgegate
let edgepa = 1000 * edgelag
let edgena = 1e9 * edgema
set edgegamv = "$&edgega"
set edgepamv = "$&edgepa"
set edgemana = "$&edgena"

* Measure the same on the 10 V/us edge, 0 V to 3.6 V in 0.36 us
meas tran fastgate max gatedrive from=2061u to=2068u
meas tran fastlag max lag from=2061u to=2068u
meas tran fastma max iprimarypos from=2061u to=2068u
let fastga = 1000 * fastgate
let fastpa = 1000 * fastlag
let fastna = 1e9 * fastma
set fastgamv = "$&fastga"
set fastpamv = "$&fastpa"
set fastmana = "$&fastna"

* Gate-source swing of MA at 10 kHz, pad at 1.5 V
echo "trigger: gate swing at 10 kHz"
reset
alter vforce dc 1.5
ac lin 1 10k 10k
let gswing = 1000 * mag(v(xdut.ga) - v(x))
let xswing = 1000 * mag(v(x))
set gateswing = "$&gswing"
set wellswing = "$&xswing"

* Report
let mismatch = abs($positive - $negative)
echo "v_1ma_v = $positive"
echo "v_1ma_v = $negative"
echo "match_v = $&mismatch"
echo "i_3v6_na = $leak"
echo "i_stack_3v6_na = $leakstack"
echo "i_primary_pos_ma = $primarypos"
echo "i_primary_neg_ma = $primaryneg"
echo "ga_swing_10k_mv = $gateswing"
echo "x_swing_10k_mv = $wellswing"
echo "edge_ga_mv = $edgegamv"
echo "edge_pa_mv = $edgepamv"
echo "edge_ma_na = $edgemana"
echo "edge10_ga_mv = $fastgamv"
echo "edge10_pa_mv = $fastpamv"
echo "edge10_ma_na = $fastmana"
.endc
.end
