* Range change measurement run with no output vector
vx x 0 pwl(0 10 100u 10 102u 6 300u 6 302u 10 500u 10)
rx x 0 1k
.csparam edge_up=100u
.csparam edge_down=300u
.control
tran 0.1u 500u 0 0.1u
.include ../../benches/range_change.ctl
.endc
.end
