* loop gain by Tian's double injection
* The control variables name the probe: tian_vprobe runs from the loop's return node
* (tian_return) to its forward node (tian_forward), and tian_iprobe feeds the return node.
* Run one injects a voltage, run two a current. A negative-feedback loop has T near
* 0 degrees at 10 Hz, and its margin is 180 degrees plus the phase of T where |T| last
* falls through 1. A loop that starts near 180 degrees is positive feedback and gets no margin.
alter @{$tian_vprobe}[acmag] = 1
alter @{$tian_iprobe}[acmag] = 0
ac dec 40 10 2g
let tv = -v({$tian_return})/v({$tian_forward})
set tianfirst = $curplot
alter @{$tian_vprobe}[acmag] = 0
alter @{$tian_iprobe}[acmag] = 1
ac dec 40 10 2g
let ib = -i({$tian_vprobe})
let ti = (1 - ib)/ib
let loop = ({$tianfirst}.tv*ti - 1)/({$tianfirst}.tv + ti + 2)
let loopmag = mag(loop)
let loopdeg = 180/pi*cph(loop)
let negative_feedback = abs(loopdeg[0]) lt 45
meas ac fcross when loopmag=1 fall=last
meas ac phase_at_cross find loopdeg at=fcross
let margin = 180 + phase_at_cross
alter @{$tian_iprobe}[acmag] = 0
if negative_feedback eq 0
  echo "loop gain starts at" $&loopdeg[0] "degrees: positive feedback, no margin"
end
