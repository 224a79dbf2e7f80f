* Crosstalk between the channels over 20 Hz to 40 kHz, rails shared through 2 Ohm each
.include ../cells/pair.spice
.include photodiode.spice
vsupply supply 0 {vdd}
.include pair_fixture.spice
.param iph0=50n iph1=50n rail=2

* Each direction drives one channel's diode and reads the other channel's output against the
* driven channel's own, at every frequency of the band; the figure is the largest ratio.
.control
op
.include pair_opcheck.ctl
if biased
  alter @i.xpd0.ilight[acmag] = 1
  ac dec 50 20 40k
  let ratio_db = db(mag(i(vhold_b))/mag(i(vhold_a)))
  let xt_ab_db = vecmax(ratio_db)
  print xt_ab_db
  alter @i.xpd0.ilight[acmag] = 0
  alter @i.xpd1.ilight[acmag] = 1
  ac dec 50 20 40k
  let ratio_db = db(mag(i(vhold_a))/mag(i(vhold_b)))
  let xt_ba_db = vecmax(ratio_db)
  print xt_ba_db
end
.endc
.end
