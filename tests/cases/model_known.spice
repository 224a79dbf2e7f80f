* Verilog-A model with round parameters: DC levels, one section's peak and the noise floor
.param vdd=1.8
vsupply vdd 0 {vdd}
iforce vdd pd dc 50n ac 1
n1 vdd 0 pd iout amp
.model amp photoamp_model vsg=0.5 rin=4k rin_hf=2k fin=100k gain=100 core_f0=100k core_q=2
+ mirror_f0=100meg mirror_q=0.5 i0=5u in_white=200f f_corner=1k
vhold iout 0 0.3
hsense sense 0 vhold 1

.control
pre_osdi photoamp.osdi
op
let iout_dc = i(vhold)
let vpd_dc = v(pd)
print iout_dc vpd_dc
ac lin 1 1 1
let gain_low = mag(i(vhold))
let zin_low = mag(v(pd))
print gain_low zin_low
ac lin 1 100k 100k
let gain_f0 = mag(i(vhold))
print gain_f0
noise v(sense) iforce lin 1 1k 1k
let noise_1k = inoise_spectrum
print noise_1k
.endc
.end
