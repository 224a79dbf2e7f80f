* operating-point check of the pair
* As opcheck.ctl, with M1's current read in each channel: a figure is printed only while
* Iref and both M1 currents sit within 50 to 150 % of design (2.2 uA and 44 uA).
let iref_ua = (v(vdd) - v(xdut.xbias.sref))/34k*1e6
let im1_a_ua = v(xdut.xcore_a.nsl)/8k*1e6
let im1_b_ua = v(xdut.xcore_b.nsl)/8k*1e6
let biased = (iref_ua gt 1.1) and (iref_ua lt 3.3)
let biased = biased and (im1_a_ua gt 22) and (im1_a_ua lt 66)
let biased = biased and (im1_b_ua gt 22) and (im1_b_ua lt 66)
print iref_ua im1_a_ua im1_b_ua
if biased eq 0
  echo "operating point out of range: no figure printed"
end
