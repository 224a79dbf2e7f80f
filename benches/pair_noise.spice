* Input-referred noise of each channel through its select switch, 10 kHz and 100 nA, high range
.include ../cells/pair.spice
.include photodiode.spice
vsupply supply 0 {vdd}
.include pair_fixture.spice
.param iph0=100n iph1=100n

* output currents sensed as voltages, since .noise takes a node voltage as its output
hsense_a sense_a 0 vhold_a 1
hsense_b sense_b 0 vhold_b 1

.control
op
.include pair_opcheck.ctl
if biased
  * on-resistance of the conducting switches from the 100 nA that each carries
  let switch_a_ohm = (v(d0) - v(xdut.pd_a))/100n
  let switch_b_ohm = (v(d1) - v(xdut.pd_b))/100n
  print switch_a_ohm switch_b_ohm
  noise v(sense_a) i.xpd0.ilight lin 1 10k 10k
  let in_a_fa = inoise_spectrum*1e15
  print in_a_fa
  noise v(sense_b) i.xpd1.ilight lin 1 10k 10k
  let in_b_fa = inoise_spectrum*1e15
  print in_b_fa
end
.endc
.end
