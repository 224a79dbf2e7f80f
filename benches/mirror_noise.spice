* Mirror alone: output noise at 10 kHz, referred to the channel input, at 1.7 uA of copy current
.include ../cells/bias.spice
.include ../cells/mirror.spice
vsupply vdd 0 {vdd}
xbias vdd 0 nbias pcasc pfc pg bias
xmirror vdd 0 pgm pcasc iout mirror

* copy current with 50 nA of light, drawn from the diode side as MNcopy does
ifeed pgm 0 dc 1.7u ac 1
vhold iout 0 0.3

* output current sensed as a voltage, since .noise takes a node voltage as its output
hsense sense 0 vhold 1

* Fed from an ideal source, the operating point can land with pgm far below vss and the
* diode's cascode off, so pgm and pdc start near their working levels.
.nodeset v(pgm)={vdd-0.6} v(xmirror.pdc)={vdd-0.5}

.control
op

* operating point check
* Iref across Rref and the output current against six times the feed, each within the
* ranges that a working reference and a saturated mirror give; no figure otherwise
let iref_ua = (v(vdd) - v(xbias.sref))/34k*1e6
let ratio = i(vhold)/1.7u
print iref_ua ratio
let biased = (iref_ua gt 1.1) and (iref_ua lt 3.3) and (ratio gt 5.4) and (ratio lt 6.6)
if biased eq 0
  echo "operating point out of range: no figure printed"
end

if biased
  ac lin 1 100 100
  let gain = abs(i(vhold))
  print gain
  noise v(sense) ifeed lin 1 10k 10k
  setplot noise1
  let out_pa = onoise_spectrum*1e12
  let in_fa = onoise_spectrum/100*1e15
  print out_pa
  print in_fa
end
.endc
.end
