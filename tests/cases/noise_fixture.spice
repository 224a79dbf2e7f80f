* Known input noise: a resistor's 4kT/R plus a diode's shot and flicker noise
.param rvalue=400k
.param idiode=1u
.param kf=0
.param copy=0
iin 0 sense dc 0 ac 1
rload sense 0 {rvalue}

* diode noise copied onto the output node
* The diode is biased in a loop of its own, and cshort returns its noise current through
* vcopy, which fcopy mirrors into sense.
ibias 0 dnode dc {idiode}
ddiode dnode 0 noisy
vcopy dnode dac 0
cshort dac 0 1m
fcopy sense 0 vcopy {copy}
.model noisy d kf={kf} af=1

.control
set noise_source = iin
.include ../../benches/noise_spectrum.ctl
.endc
.end
