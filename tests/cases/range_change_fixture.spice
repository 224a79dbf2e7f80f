* Output with known levels, spikes and settling times around two range changes
* The waveform is in uA. After each edge it reaches its peak in 2 us, turns back into the
* band at 2 % from the new level, and ramps onto that level, crossing 1 % at the settling time.
.param high=10
.param low=6
.param spike_up=0.5
.param spike_down=0.3
.param side_up=-1
.param side_down=1
.param settle_up=30u
.param settle_down=20u
.param edge_up=100u
.param edge_down=300u
.param stop=500u
.param mark_up={edge_up}
.param mark_down={edge_down}
.param run_length={stop}
.param peak_up={side_up > 0 ? high + spike_up : low - spike_up}
.param peak_down={side_down > 0 ? high + spike_down : low - spike_down}
vx x 0 pwl(0 {high} {edge_up} {high} {edge_up + 2u} {peak_up} {edge_up + 4u} {1.02*low}
+ {edge_up + 2*settle_up - 4u} {low} {edge_down} {low} {edge_down + 2u} {peak_down}
+ {edge_down + 4u} {0.98*high} {edge_down + 2*settle_down - 4u} {high} {stop} {high})
rx x 0 1k

* edge times as the measurement is told them
.csparam edge_up={mark_up}
.csparam edge_down={mark_down}
.csparam run_length={run_length}
.control
tran 0.1u $&run_length 0 0.1u
let out = v(x)*1e-6
.include ../../benches/range_change.ctl
.endc
.end
