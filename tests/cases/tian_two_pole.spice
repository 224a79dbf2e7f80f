* Two-pole loop with a known loop gain, for the Tian measurement
* T(f) = gain*Zb/(Za+Zb)/((1+jf/1k)(1+jf/p2)) with Za = 100 Ohm and Zb = 10 kOhm
.param gain=1000
.param p2=1meg
eforward n1 0 b 0 {-gain}
r1 n1 n2 1k
c1 n2 0 {1/(2*3.14159265358979*1k*1k)}
ebuffer n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 {1/(2*3.14159265358979*1k*p2)}
eout n5 0 n4 0 1
rout n5 a 100
rin b 0 10k
vprobe b a dc 0 ac 0
iprobe 0 a dc 0 ac 0
.control
op
set tian_vprobe = vprobe tian_iprobe = iprobe tian_return = a tian_forward = b
.include ../../benches/tian.ctl
if negative_feedback
  print margin
end
.endc
.end
