* Transimpedance loop gain and phase margin
.include photodiode.spice

* channel with the loop opened between pd and M1's gate
.subckt photoamp_tia_probe vdd vss pd iout lo trim4 trim3 trim2 trim1 trim0 g1
xbias vdd vss nbias pcasc pfc pg bias
xcore vdd vss pd g1 lo trim4 trim3 trim2 trim1 trim0 nbias pfc x x icopy core
xmirror vdd vss icopy pcasc iout mirror
.ends photoamp_tia_probe

.param iph=50n cpd=70p lowrange=0 code=16 vout=0.3
vsupply vdd 0 {vdd}
xdut vdd 0 a iout lo trim4 trim3 trim2 trim1 trim0 b photoamp_tia_probe
xpd vdd a photodiode iph={iph} cpd={cpd}
vprobe b a dc 0 ac 0
iprobe 0 a dc 0 ac 0
vhold iout 0 {vout}
.include pins.spice

.control
op
.include opcheck.ctl
if biased
  set tian_vprobe = vprobe tian_iprobe = iprobe tian_return = a tian_forward = b
  .include tian.ctl
  let loop_gain_low = loopmag[0]
  print fcross loop_gain_low
  if negative_feedback
    let pm_deg = margin
    print pm_deg
  end
end
.endc
.end
