* Input-referred noise at 10 kHz and 100 nA, high range
.include ../cells/photoamp.spice
* every block is named here, so that a configuration that lists only the core still finds
* the reference and the mirror; signoff swaps in its own copy of each block it lists
.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/mirror.spice
.include photodiode.spice
vsupply vdd 0 {vdd}
.include channel.spice
.param iph=100n

* output current sensed as a voltage, since .noise takes a node voltage as its output
hsense sense 0 vhold 1

.control
op
.include opcheck.ctl
if biased
  noise v(sense) i.xpd.ilight lin 1 10k 10k
  let in_fa = inoise_spectrum*1e15
  let gain_at_10k = onoise_spectrum/inoise_spectrum
  print gain_at_10k
  print in_fa
end
.endc
.end
