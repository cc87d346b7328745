Baobab-Guard pad stress
.include "../spice/baobab_guard.spice"

* Stress case, changed by the loop below
.param amplitude=1500 baseline=0 powered=1 selected=1

* Supplies through 10 Ohm, at 0 V when unpowered
vvdd vddsource 0 {vdd*powered}
rvdd vddsource vdd 10
vvccd vccdsource 0 {vccd*powered}
rvccd vccdsource vccd 10
vvss vss 0 0

* Stress source, 1.5 kV through 1.5 kOhm with 1 ns edges
vstress stress vss pwl(0 {baseline} 30n {baseline} 31n {baseline+amplitude} 131n {baseline+amplitude} 132n {baseline})
rstress stress pad0 1.5k

* Idle electrodes
rpad1 pad1 vss 10k
rpad2 pad2 vss 10k
rpad3 pad3 vss 10k

* Device under test and front-end load
xdut pad0 pad1 pad2 pad3 aout sel0 sel1 sel2 sel3 vccd vdd vss baobab_guard
xload aout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Select pins, channel 0 asserted at 2 ns
vselect0 select0_source vss pwl(0 0 2n 0 2.2n {vccd*selected})
vselect1 select1_source vss 0
vselect2 select2_source vss 0
vselect3 select3_source vss 0
rselect0 select0_source select0 1k
rselect1 select1_source select1 1k
rselect2 select2_source select2 1k
rselect3 select3_source select3 1k
xbuffer0 select0 vss vss vccd vccd sel0 sky130_fd_sc_hd__buf_2
xbuffer1 select1 vss vss vccd vccd sel1 sky130_fd_sc_hd__buf_2
xbuffer2 select2 vss vss vccd vccd sel2 sky130_fd_sc_hd__buf_2
xbuffer3 select3 vss vss vccd vccd sel3 sky130_fd_sc_hd__buf_2


.control
set num_threads=1
save pad0 aout vdd i(vvdd) i(vstress) xdut.xch0.muxin xdut.xch0.en xdut.xch0.enb
save xdut.xch0.xclamp.ga xdut.xch0.xclamp.gb xdut.xch0.xclamp.x
save xdut.xch0.xclamp.gc xdut.xch0.xclamp.gd xdut.xch0.xclamp.y
save xdut.xch0.xswitch.gp xdut.xch0.xswitch.gn xdut.xch0.xswitch.pwell xdut.xch0.xswitch.vwell xdut.xch0.xswitch.vg
save xdut.xch0.xswitch.gm xdut.xch0.xswitch.gd xdut.xch0.xswitch.ga xdut.xch0.xswitch.wd xdut.xch0.xswitch.wm xdut.xch0.xswitch.wa

* Peak oxide voltage of one device, largest of gate-source and gate-drain
define oxpeak(g,s,d) vecmax(abs(g-s))*(vecmax(abs(g-s)) ge vecmax(abs(g-d)))+vecmax(abs(g-d))*(vecmax(abs(g-d)) gt vecmax(abs(g-s)))

set cases = ( 1 2 3 4 5 6 7 8 9 10 11 12 )
set amplitudes = ( 1500 -1500 1500 -1500 1500 -1500 1500 -1500 1500 -1500 1500 -1500 )
set baselines = ( 0 0 0 0 0 0 0 0 2.5 2.5 3.6 3.6 )
set powers = ( 1 1 1 1 0 0 0 0 1 1 1 1 )
set selections = ( 1 1 0 0 1 1 0 0 1 1 1 1 )

foreach index $cases
  * Set up one case
  alterparam amplitude = $amplitudes[$index]
  alterparam baseline = $baselines[$index]
  alterparam powered = $powers[$index]
  alterparam selected = $selections[$index]
  reset
  echo "stress: case $index, amplitude $amplitudes[$index] V, baseline $baselines[$index] V, powered $powers[$index], selected $selections[$index]"
  * Stop 28 ns after the falling edge, since every peak lies within the pulse or on its edges
  tran 0.2n 160n

  * Pad and mux input
  let padabs = abs(v(pad0))
  let muxabs = abs(v(xdut.xch0.muxin))
  let padpeak = vecmax(padabs)
  let muxpeak = vecmax(muxabs)
  echo "pad_peak_v = $&padpeak"
  echo "mux_peak_v = $&muxpeak"

  * Clamp devices
  let vpad = v(pad0)
  let vmux = v(xdut.xch0.muxin)
  let vga = v(xdut.xch0.xclamp.ga)
  let vgb = v(xdut.xch0.xclamp.gb)
  let vx = v(xdut.xch0.xclamp.x)
  let vgc = v(xdut.xch0.xclamp.gc)
  let vgd = v(xdut.xch0.xclamp.gd)
  let vy = v(xdut.xch0.xclamp.y)
  let zero = 0 * vpad
  let magsa = vecmax(abs(vga - vx))
  let mbgs = vecmax(abs(vgb - vx))
  let mcgs = vecmax(abs(vgc - vy))
  let mdgs = vecmax(abs(vgd - vy))
  let mads = vecmax(abs(vpad - vx))
  let mbds = vecmax(abs(vx))
  let mcds = vecmax(abs(vmux - vy))
  let mdds = vecmax(abs(vy))
  echo "ma_gs_peak_v = $&magsa"
  echo "ma_ds_peak_v = $&mads"
  echo "mb_gs_peak_v = $&mbgs"
  echo "mb_ds_peak_v = $&mbds"
  echo "mc_gs_peak_v = $&mcgs"
  echo "mc_ds_peak_v = $&mcds"
  echo "md_gs_peak_v = $&mdgs"
  echo "md_ds_peak_v = $&mdds"

  * Pad current per um of MA or MB, and VDD current
  * The finger instances are named with brackets, which ngspice cannot read as @device[ids], so the pad current stands for the pair's.
  let ipad = vecmax(abs(i(vstress)))
  let perum = 1e3 * ipad / 3600
  let ivdd = 1e3 * vecmax(abs(i(vvdd)))
  echo "pad_current_ma_per_um = $&perum"
  echo "vdd_peak_ma = $&ivdd"

  * Oxide over the probed clamp and switch devices
  let vaout = v(aout)
  let vvdd = v(vdd)
  let venb = v(xdut.xch0.enb)
  let vgp = v(xdut.xch0.xswitch.gp)
  let vgn = v(xdut.xch0.xswitch.gn)
  let vpw = v(xdut.xch0.xswitch.pwell)
  let vnw = v(xdut.xch0.xswitch.vwell)
  let vvg = v(xdut.xch0.xswitch.vg)
  let vgm = v(xdut.xch0.xswitch.gm)
  let vgds = v(xdut.xch0.xswitch.gd)
  let vgas = v(xdut.xch0.xswitch.ga)
  let vwd = v(xdut.xch0.xswitch.wd)
  let vwm = v(xdut.xch0.xswitch.wm)
  let vwa = v(xdut.xch0.xswitch.wa)
  let worst = 0
  set worstname = none
  let o = oxpeak(vga, vx, vpad)
  if o > worst
    let worst = o
    set worstname = MA
  end
  let o = oxpeak(vgb, vx, zero)
  if o > worst
    let worst = o
    set worstname = MB
  end
  let o = oxpeak(vgc, vy, vmux)
  if o > worst
    let worst = o
    set worstname = MC
  end
  let o = oxpeak(vgd, vy, zero)
  if o > worst
    let worst = o
    set worstname = MD
  end
  let o = oxpeak(vgp, vmux, vaout)
  if o > worst
    let worst = o
    set worstname = switch.MP
  end
  let o = oxpeak(vgn, vmux, vaout)
  if o > worst
    let worst = o
    set worstname = switch.MN
  end
  let o = oxpeak(vmux, vvdd, vwd)
  if o > worst
    let worst = o
    set worstname = switch.MWD1
  end
  let o = oxpeak(vaout, vnw, vwd)
  if o > worst
    let worst = o
    set worstname = switch.MWD2
  end
  let o = oxpeak(vvdd, vmux, vwm)
  if o > worst
    let worst = o
    set worstname = switch.MWM1
  end
  let o = oxpeak(vaout, vnw, vwm)
  if o > worst
    let worst = o
    set worstname = switch.MWM2
  end
  let o = oxpeak(vvdd, vaout, vwa)
  if o > worst
    let worst = o
    set worstname = switch.MWA1
  end
  let o = oxpeak(vmux, vnw, vwa)
  if o > worst
    let worst = o
    set worstname = switch.MWA2
  end
  let o = oxpeak(vmux, zero, vpw)
  if o > worst
    let worst = o
    set worstname = switch.MBNEG
  end
  let o = oxpeak(vgn, vpw, vmux)
  if o > worst
    let worst = o
    set worstname = switch.MBON
  end
  let o = oxpeak(vvdd, vmux, vgm)
  if o > worst
    let worst = o
    set worstname = switch.MGM1
  end
  let o = oxpeak(vmux, vvdd, vgds)
  if o > worst
    let worst = o
    set worstname = switch.MGD1
  end
  let o = oxpeak(vmux, vgas, vvg)
  if o > worst
    let worst = o
    set worstname = switch.MGA2
  end
  let o = oxpeak(vvdd, vaout, vgas)
  if o > worst
    let worst = o
    set worstname = switch.MGA1
  end
  let o = oxpeak(vgp, vpw, vgn)
  if o > worst
    let worst = o
    set worstname = switch.MNG
  end
  let o = oxpeak(venb, vvdd, vgn)
  if o > worst
    let worst = o
    set worstname = switch.MPG
  end
  echo "oxide_peak_v = $&worst"
  echo "stress: case $index worst oxide on $worstname"
end
.endc
.end
