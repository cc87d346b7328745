v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Electrode pad clamp} -400 -700 0 0 0.6 0.6 {}
T {Primary pair} -400 -560 0 0 0.4 0.4 {}
T {Trigger stacks} -400 -60 0 0 0.4 0.4 {}
T {Secondary pair} 1400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -380 -620 0 0 {name=p1 lab=PAD}
C {devices/iopin.sym} -380 -590 0 0 {name=p2 lab=MUXIN}
C {devices/iopin.sym} -380 -560 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -400 0 0 {name=MA[71:0]
W=50
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=PAD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=GA}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l3 lab=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l4 lab=X}
T {3600 um as 72 fingers of 50 um, 0.28 mA/um at 1 A.
One instance a finger keeps the kit's body resistance
per finger, as drawn.} 60 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -400 0 0 {name=MB[71:0]
W=50
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 lab=GB}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l8 lab=X}
T {Mirror of MA, so both polarities
see the same pair.} 460 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CcA model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l9 lab=GA}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l10 lab=PAD}
T {2.5 pF, about half of MA's gate, lifts GA
on a 1 ns edge. Bottom plate on PAD.} 30 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=CcB model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l11 lab=GB}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l12 lab=VSS}
T {Mirror of CcA.} 430 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -400 0 0 {name=RGA
W=0.35
L=107
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l13 lab=GA}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l14 lab=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l15 lab=VSS}
T {100 kOhm. With CcA and the gate it holds GA
for about 0.8 us, while a 10 kHz, 1 V tone moves
MA's gate-source by only about 20 mV.} 830 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=RGB
W=0.35
L=107
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l16 lab=GB}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l17 lab=X}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l18 lab=VSS}
T {Mirror of RGA.} 1030 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=RX
W=0.35
L=215
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l19 lab=X}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l21 lab=VSS}
T {200 kOhm bleed, keeps X from floating
and rectifying its own leakage.} 830 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1000 -200 0 0 {name=DX
model=diode_pd2nw_05v5
area=7400
perim=26
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l22 lab=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l23 lab=VSS}
T {p-well X to deep n-well on VSS (pw2dn, 14000 um2
estimated from the MA, MB and stack outline). Drawn as
pd2nw with rs_int=0 because the kit well diode carries
a series resistance near 1e-13 Ohm that stalls the
solver in forward bias. Area set for its 4.1 pF at 1 V.} 1030 -220 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -200 0 0 {name=CWX m=1 value=40f}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l24 lab=X}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l25 lab=VSS}
C {devices/capa.sym} 1200 -400 0 0 {name=CWPAD m=1 value=60f}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l26 lab=PAD}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l27 lab=VSS}
T {Estimated wire loads, removed
once the cell is extracted.} 1230 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=TP1
W=100
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l28 lab=PAD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l29 lab=PAD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l30 lab=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l31 lab=TA1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 120 0 0 {name=TP2
W=100
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l32 lab=TA1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l33 lab=TA1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l34 lab=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l35 lab=TA2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=TP3
W=100
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l36 lab=TA2}
C {devices/lab_pin.sym} -20 240 0 0 {name=l37 lab=TA2}
C {devices/lab_pin.sym} 20 240 0 1 {name=l38 lab=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l39 lab=TA3}
T {Three diode-connected devices, 100/1 so the knee
current (about 8 uA into RGA) is still near weak
inversion. Bodies in X, so body effect sets most of
each drop.} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 360 0 0 {name=KA
W=100
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l40 lab=TA3}
C {devices/lab_pin.sym} -20 360 0 0 {name=l41 lab=TA3}
C {devices/lab_pin.sym} 20 360 0 1 {name=l42 lab=X}
C {devices/lab_pin.sym} 20 390 0 1 {name=l43 lab=GA}
T {Blocking device. Its gate is on the stack side, so
it is off whenever CcA lifts GA above TA3 and the
pulse charge stays on the gate.} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=TN1
W=100
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l46 lab=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l47 lab=TB1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 120 0 0 {name=TN2
W=100
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 1 {name=l48 lab=TB1}
C {devices/lab_pin.sym} 380 120 0 0 {name=l49 lab=TB1}
C {devices/lab_pin.sym} 420 120 0 1 {name=l50 lab=X}
C {devices/lab_pin.sym} 420 150 0 1 {name=l51 lab=TB2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 240 0 0 {name=TN3
W=100
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l52 lab=TB2}
C {devices/lab_pin.sym} 380 240 0 0 {name=l53 lab=TB2}
C {devices/lab_pin.sym} 420 240 0 1 {name=l54 lab=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l55 lab=TB3}
T {Mirror of TP1 to TP3.} 460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 360 0 0 {name=KB
W=100
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l56 lab=TB3}
C {devices/lab_pin.sym} 380 360 0 0 {name=l57 lab=TB3}
C {devices/lab_pin.sym} 420 360 0 1 {name=l58 lab=X}
C {devices/lab_pin.sym} 420 390 0 1 {name=l59 lab=GB}
T {Mirror of KA.} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -400 0 0 {name=RS
W=5.73
L=16.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l60 lab=PAD}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l61 lab=MUXIN}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l62 lab=VSS}
T {About 1 kOhm. Wide, so it carries the
secondary's few mA without heating.} 1430 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -400 0 0 {name=MC[3:0]
W=50
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l63 lab=MUXIN}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l64 lab=GC}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l65 lab=Y}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l66 lab=Y}
T {200 um as four fingers. Wider than the few mA
through RS needs, so that a weak gate drive still
holds MUXIN near VSS when the pad goes negative.} 1860 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -400 0 0 {name=MD[3:0]
W=50
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l68 lab=GD}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l69 lab=Y}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l70 lab=Y}
T {Mirror of MC.} 2260 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=CcC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l71 lab=GC}
C {devices/lab_pin.sym} 1800 -170 0 1 {name=l72 lab=MUXIN}
T {1.8 pF, about four times MC's gate. The
secondary has no DC trigger, so only this
turns it on, also from a pad resting at 3.6 V.} 1830 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -200 0 0 {name=CcD model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -230 0 1 {name=l73 lab=GD}
C {devices/lab_pin.sym} 2200 -170 0 1 {name=l74 lab=VSS}
T {Mirror of CcC.} 2230 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RGC
W=0.35
L=538
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l75 lab=GC}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l76 lab=Y}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l77 lab=VSS}
T {500 kOhm holds GC for about 1 us. A 10 kHz tone
moves GC by about 57 mV a volt, and MC is narrow
enough that its leakage swing stays at a few nA.} 1830 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=RGD
W=0.35
L=538
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 -30 0 1 {name=l78 lab=GD}
C {devices/lab_pin.sym} 2200 30 0 1 {name=l79 lab=Y}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l80 lab=VSS}
T {Mirror of RGC.} 2230 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=RY
W=0.35
L=215
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l81 lab=Y}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l83 lab=VSS}
T {200 kOhm bleed, as RX.} 1830 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2200 200 0 0 {name=DY
model=diode_pd2nw_05v5
area=800
perim=8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
C {devices/lab_pin.sym} 2200 230 0 1 {name=l84 lab=Y}
C {devices/lab_pin.sym} 2200 170 0 1 {name=l85 lab=VSS}
T {p-well Y to deep n-well on VSS (pw2dn, 1400 um2),
pd2nw stand-in as DX, area set for its 0.44 pF.} 2230 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 200 0 0 {name=CWMUX m=1 value=10f}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l86 lab=MUXIN}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l87 lab=VSS}
T {Estimated wire load.} 2430 180 0 0 0.2 0.2 {}
