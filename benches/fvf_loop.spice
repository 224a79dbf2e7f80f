* Follower loop gain and phase margin at zero and full-scale photocurrent
.include photodiode.spice

* channel with the follower loop opened between M2's drain and MNfb's gate
.subckt photoamp_fvf_probe vdd vss pd iout lo trim4 trim3 trim2 trim1 trim0 xf x
xbias vdd vss nbias pcasc pfc pg bias
xcore vdd vss pd pd lo trim4 trim3 trim2 trim1 trim0 nbias pfc xf x icopy core
xmirror vdd vss icopy pcasc iout mirror
.ends photoamp_fvf_probe

* full scale is 100 nA in the high range and 300 nA in the low range
.param cpd=70p lowrange=0 code=16 vout=0.3 scale=0
.param iph={scale*(100n + 200n*lowrange)}
vsupply vdd 0 {vdd}
xdut vdd 0 pd iout lo trim4 trim3 trim2 trim1 trim0 a b photoamp_fvf_probe
xpd vdd pd photodiode iph={iph} cpd={cpd}
vprobe b a dc 0 ac 0
iprobe 0 a dc 0 ac 0
vhold iout 0 {vout}
.include pins.spice

.control
let margins = vector(2)
let measured = 0
foreach fullscale 0 1
  alterparam scale=$fullscale
  reset
  op
  .include opcheck.ctl
  if biased
    set tian_vprobe = vprobe tian_iprobe = iprobe tian_return = a tian_forward = b
    .include tian.ctl
    let loop_gain_low = loopmag[0]
    print fcross loop_gain_low
    if negative_feedback
      let margins[$fullscale] = margin
      let measured = measured + 1
    end
  end
end
if measured eq 2
  let pm_dark_deg = margins[0]
  let pm_full_deg = margins[1]
  let pm_deg = vecmin(margins)
  print pm_dark_deg pm_full_deg pm_deg
end
.endc
.end
