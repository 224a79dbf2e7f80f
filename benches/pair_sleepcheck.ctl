* operating-point check of the pair with a channel asleep
* As pair_opcheck.ctl, but M1's current is checked only in the channels that the bench marks
* awake (awake_a and awake_b, 1 or 0), since a sleeping channel's M1 is off. The bench sets
* the marks after each analysis, in that analysis's plot; an unset mark is an ngspice error,
* which voids the run.
let iref_ua = (v(vdd) - v(xdut.xbias.sref))/34k*1e6
let im1_a_ua = v(xdut.xcore_a.nsl)/8k*1e6
let im1_b_ua = v(xdut.xcore_b.nsl)/8k*1e6
let biased = 0
let biased = (iref_ua gt 1.1) and (iref_ua lt 3.3) and ((awake_a eq 0) or ((im1_a_ua gt 22) and (im1_a_ua lt 66))) and ((awake_b eq 0) or ((im1_b_ua gt 22) and (im1_b_ua lt 66)))
print iref_ua
if awake_a
  print im1_a_ua
end
if awake_b
  print im1_b_ua
end
if biased eq 0
  echo "operating point out of range: no figure printed"
end
