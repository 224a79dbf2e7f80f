* Noise readout with no input source named
iin 0 sense dc 0 ac 1
rload sense 0 400k

.control
.include ../../benches/noise_spectrum.ctl
.endc
.end
