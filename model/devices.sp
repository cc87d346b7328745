Baobab-Guard clamp model, kit devices
.include "@HEADER@"

* One finger of the primary pair with its extracted junction geometry, source and well on ground
vdrain drain 0 0
vgate gate 0 0
xfinger drain gate 0 0 @FINGER@

* The same finger for its gate charge, drain beyond pinch-off
vchargedrain chargedrain 0 6
vchargegate chargegate 0 pwl(0 -3 10u 6)
xcharge chargedrain chargegate 0 0 @FINGER@

* The same finger for its overlap and junction capacitance, off, drain at 3 V
vcapdrain capdrain 0 dc 3 ac 1
vcapgate capgate 0 0
xcap capdrain capgate 0 0 @FINGER@

* Coupling capacitors as drawn
vcca cca 0 dc 0 ac 1
xcca cca 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
vccb ccb 0 dc 0 ac 1
xccb ccb 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
vccc ccc 0 dc 0 ac 1
xccc ccc 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42
vccd ccd 0 dc 0 ac 1
xccd ccd 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* Gate resistors, bleeds and series resistor as drawn
vrga rga 0 1
xrga rga 0 0 sky130_fd_pr__res_high_po w=0.35 l=32
vrgb rgb 0 1
xrgb rgb 0 0 sky130_fd_pr__res_high_po w=0.35 l=32
vrgc rgc 0 1
xrgc rgc 0 0 sky130_fd_pr__res_high_po w=0.35 l=538
vrgd rgd 0 1
xrgd rgd 0 0 sky130_fd_pr__res_high_po w=0.35 l=538
vrx rx 0 1
xrx rx 0 0 sky130_fd_pr__res_high_po w=0.35 l=107
vry ry 0 1
xry ry 0 0 sky130_fd_pr__res_high_po w=0.35 l=215
vrs rs 0 1
xrs rs 0 0 sky130_fd_pr__res_high_po w=5.73 l=16.5

* Trigger drive device MPA as drawn, at the 3 V source-gate voltage that KPA holds once the trigger fires
vmpasource mpasource 0 6
vmpagate mpagate 0 3
vmpadrain mpadrain 0 3
xmpa mpadrain mpagate mpasource mpasource sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set wr_singlescale
set wr_vecnames

* Measure resistors and the drive of MPA
op
let rga = -1 / i(vrga)
let rgb = -1 / i(vrgb)
let rgc = -1 / i(vrgc)
let rgd = -1 / i(vrgd)
let rx = -1 / i(vrx)
let ry = -1 / i(vry)
let rs = -1 / i(vrs)
let idrive = i(vmpadrain)
wrdata resistors.txt rga rgb rgc rgd rx ry rs idrive

* Measure capacitors and the finger's drain capacitances at 1 MHz
ac lin 1 1meg 1meg
let cca = abs(imag(i(vcca))) / (2 * pi * 1e6)
let ccb = abs(imag(i(vccb))) / (2 * pi * 1e6)
let ccc = abs(imag(i(vccc))) / (2 * pi * 1e6)
let ccd = abs(imag(i(vccd))) / (2 * pi * 1e6)
let coverlap = abs(imag(i(vcapgate))) / (2 * pi * 1e6)
let cdrain = abs(imag(i(vcapdrain))) / (2 * pi * 1e6)
wrdata capacitors.txt cca ccb ccc ccd coverlap cdrain

* Sweep the finger over drain and gate
dc vdrain -1.6 11 0.2 vgate -2 6 0.5
let vg = v(gate)
let vd = v(drain)
let id = -i(vdrain)
wrdata finger.txt vg vd id

* Ramp the gate of the charge finger
tran 10n 10u 0 10n
let vg = v(chargegate)
let ig = -i(vchargegate)
wrdata charge.txt vg ig
.endc
.end
