* Input-referred noise spectrum at 100 nA, high range, and its integral over the Doppler band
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
  set noise_source = i.xpd.ilight
  .include noise_spectrum.ctl
end
.endc
.end
