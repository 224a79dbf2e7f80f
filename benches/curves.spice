* Datasheet curves at tt: gain of both ranges at 50 nA, noise breakdown at 100 nA
.include ../cells/photoamp.spice
.include photodiode.spice
vsupply vdd 0 {vdd}
.include channel.spice
hsense sense 0 vhold 1

* Files, not printed figures, so that no row reads them
.control
op
.include opcheck.ctl
if biased
  ac dec 20 100 10meg
  let gain = mag(i(vhold))
  wrdata gain_high.txt gain
  alterparam lowrange=1
  reset
  ac dec 20 100 10meg
  let gain = mag(i(vhold))
  wrdata gain_low.txt gain
  alterparam lowrange=0
  alterparam iph=100n
  reset
  noise v(sense) i.xpd.ilight lin 1 10k 10k 1
  print all > noise_breakdown.txt
end
.endc
.end
