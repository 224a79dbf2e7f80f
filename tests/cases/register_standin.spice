* Stand-in for the pair under the register: each output source carries a known current
* A carries a 10 kHz sine of 1 uA on 5 uA until 150 us, 4 uA until 350 us and a 1.2 uA sine
* on 5 uA after; B carries 3 uA until 150 us, a 1.5 uA sine on 6 uA until 350 us, and a
* 10 nA sine on 20 nA after. The register's gate, range, trim and sleep outputs each load
* 100 fF.
.param vdd=1.8
vsupply vdd 0 {vdd}
bsource_a 0 iout_a i = time < 150u ? 5u + 1u*sin(2*3.14159265358979*10k*time)
+ : time < 350u ? 4u : 5u + 1.2u*sin(2*3.14159265358979*10k*time)
bsource_b 0 iout_b i = time < 150u ? 3u
+ : time < 350u ? 6u + 1.5u*sin(2*3.14159265358979*10k*time) : 20n + 10n*sin(2*3.14159265358979*10k*time)
vhold_a iout_a 0 0.3
vhold_b iout_b 0 0.3
ca0 a0_n 0 100f
ca1 a1_n 0 100f
ca2 a2_n 0 100f
ca3 a3_n 0 100f
cb0 b0_n 0 100f
cb1 b1_n 0 100f
cb2 b2_n 0 100f
cb3 b3_n 0 100f
cp0 p0_n 0 100f
cp1 p1_n 0 100f
cp2 p2_n 0 100f
cp3 p3_n 0 100f
clo_a lo_a 0 100f
clo_b lo_b 0 100f
cta4 trim_a4 0 100f
cta3 trim_a3 0 100f
cta2 trim_a2 0 100f
cta1 trim_a1 0 100f
cta0 trim_a0 0 100f
ctb4 trim_b4 0 100f
ctb3 trim_b3 0 100f
ctb2 trim_b2 0 100f
ctb1 trim_b1 0 100f
ctb0 trim_b0 0 100f
csa sleep_a 0 100f
csb sleep_b 0 100f
.include ../../benches/register_fixture.spice
