* Output current bandwidth of each channel through its select switch, 50 nA, high range
.include ../cells/pair.spice
.include photodiode.spice
vsupply supply 0 {vdd}
.include pair_fixture.spice
.param iph0=50n iph1=50n

.control
op
.include pair_opcheck.ctl
if biased
  alter @i.xpd0.ilight[acmag] = 1
  ac dec 50 100 100meg
  let gain = mag(i(vhold_a))
  .include f3db.ctl
  let f3db_a_khz = f3db_khz
  print f3db_a_khz
  alter @i.xpd0.ilight[acmag] = 0
  alter @i.xpd1.ilight[acmag] = 1
  ac dec 50 100 100meg
  let gain = mag(i(vhold_b))
  .include f3db.ctl
  let f3db_b_khz = f3db_khz
  print f3db_b_khz
end
.endc
.end
