* Noise readout on a circuit with no output node sense
iin 0 out dc 0 ac 1
rload out 0 400k

.control
set noise_source = iin
.include ../../benches/noise_spectrum.ctl
.endc
.end
