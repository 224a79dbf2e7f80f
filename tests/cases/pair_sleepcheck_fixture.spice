* Stand-in pair with set currents and sleep marks, for the sleep benches' operating-point check
.param iref=2.1u im1_a=42u im1_b=0 awake_a=1 awake_b=0 marked=1
.subckt bias vdd
isref sref 0 {iref}
rref vdd sref 34k
.ends
.subckt core im1=0
iload 0 nsl {im1}
rload nsl 0 8k
.ends
.subckt pair vdd
xbias vdd bias
xcore_a core im1={im1_a}
xcore_b core im1={im1_b}
.ends
vsupply vdd 0 1.8
xdut vdd pair
.csparam mark_a={awake_a} mark_b={awake_b} marked={marked}
.control
op
if marked
  let awake_a = mark_a
  let awake_b = mark_b
end
.include ../../benches/pair_sleepcheck.ctl
print biased
.endc
.end
