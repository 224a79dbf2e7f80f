* Standing current of each channel of the pair, the dark diode d3 selected and none
.include ../cells/pair.spice
.include photodiode.spice
vsupply supply 0 {vdd}
.include pair_fixture.spice

* d0 and d1 lit and parked, so that a wrong route shows at an output
.param iph0=50n iph1=50n iph2=0 iph3=0 neighbour_asleep=0
.param diode_a=3 diode_b=-1 sleep_a=0 sleep_b={neighbour_asleep}
.csparam asleep={neighbour_asleep}

* With the neighbour awake, two operating points hold all four cases (A on d3 with B on
* none, then the roles swapped). With it asleep, each case takes one, the other channel
* asleep. Each case is printed on its own and again under its channel's name, which the
* rows read, and only once every operating point has passed its check.
.control
let standing = vector(4)
let passed = 0
let needed = 2 + 2*asleep

* A on d3, B on none or asleep
op
let awake_a = 1
let awake_b = 1 - asleep
.include pair_sleepcheck.ctl
let passed = passed + biased
let standing[0] = i(vhold_a)*1e6
let standing[3] = i(vhold_b)*1e6

* B on d3, A on none or asleep
alterparam diode_a=-1
alterparam diode_b=3
alterparam sleep_b=0
if asleep
  alterparam sleep_a=1
end
reset
op
let awake_a = 1 - asleep
let awake_b = 1
.include pair_sleepcheck.ctl
let passed = passed + biased
let standing[2] = i(vhold_b)*1e6
let standing[1] = i(vhold_a)*1e6

if asleep
  * B on none, A asleep
  alterparam diode_b=-1
  reset
  op
  let awake_a = 0
  let awake_b = 1
  .include pair_sleepcheck.ctl
  let passed = passed + biased
  let standing[3] = i(vhold_b)*1e6

  * A on none, B asleep
  alterparam sleep_a=0
  alterparam sleep_b=1
  reset
  op
  let awake_a = 1
  let awake_b = 0
  .include pair_sleepcheck.ctl
  let passed = passed + biased
  let standing[1] = i(vhold_a)*1e6
end

if passed eq needed
  let standing_a_dark_ua = standing[0]
  let standing_a_none_ua = standing[1]
  let standing_b_dark_ua = standing[2]
  let standing_b_none_ua = standing[3]
  print standing_a_dark_ua standing_a_none_ua standing_b_dark_ua standing_b_none_ua
  let standing_a_ua = standing[0]
  print standing_a_ua
  let standing_a_ua = standing[1]
  print standing_a_ua
  let standing_b_ua = standing[2]
  print standing_b_ua
  let standing_b_ua = standing[3]
  print standing_b_ua
end
.endc
.end
