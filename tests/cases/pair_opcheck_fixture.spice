* Stand-in pair with set currents, for the pair's operating-point check
.param iref=2.1u
.param im1_a=42u
.param im1_b=40u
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
.control
op
.include ../../benches/pair_opcheck.ctl
print biased
.endc
.end
