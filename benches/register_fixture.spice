* Diode-select register under d_cosim (Icarus) with its serial inputs and output stage
* serial interface, driven through 1 kOhm into 20 fF of input; the bench sets each PWL
vsclk sclk_drive 0 dc 0 pwl(0 0 1 0)
rsclk sclk_drive sclk 1k
csclk sclk 0 20f
vcs_n cs_n_drive 0 dc 0 pwl(0 0 1 0)
rcs_n cs_n_drive cs_n 1k
ccs_n cs_n 0 20f
vsdi sdi_drive 0 dc 0 pwl(0 0 1 0)
rsdi sdi_drive sdi 1k
csdi sdi 0 20f
vrst_n rst_n_drive 0 dc 0 pwl(0 0 1 0)
rrst_n rst_n_drive rst_n 1k
crst_n rst_n 0 20f

* register
* ngspice opens sim_args from its working folder and lowercases it, so the bench copies
* the compiled register, RTL or gate level, into its run folder under this lowercase name.
aserial [sclk cs_n sdi rst_n] [d_sclk d_cs_n d_sdi d_rst_n] serial_in
.model serial_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
aregister [d_sclk d_cs_n d_sdi d_rst_n]
+ [d_a0_n d_a1_n d_a2_n d_a3_n d_b0_n d_b1_n d_b2_n d_b3_n d_p0_n d_p1_n d_p2_n d_p3_n
+ d_lo_a d_lo_b d_trim_a4 d_trim_a3 d_trim_a2 d_trim_a1 d_trim_a0
+ d_trim_b4 d_trim_b3 d_trim_b2 d_trim_b1 d_trim_b0 d_sleep_a d_sleep_b d_sdo] select_reg
.model select_reg d_cosim simulation="ivlng" sim_args=["select_reg.vvp"]

* The bridge stands for the flip-flops' output stage, and 1 kOhm for its drive. It swings
* the full supply from the start, so during the 10 us ramp a high output sits above vdd,
* which only gates see.
adrive [d_a0_n d_a1_n d_a2_n d_a3_n d_b0_n d_b1_n d_b2_n d_b3_n d_p0_n d_p1_n d_p2_n d_p3_n
+ d_lo_a d_lo_b d_trim_a4 d_trim_a3 d_trim_a2 d_trim_a1 d_trim_a0
+ d_trim_b4 d_trim_b3 d_trim_b2 d_trim_b1 d_trim_b0 d_sleep_a d_sleep_b d_sdo]
+ [a0_n_drive a1_n_drive a2_n_drive a3_n_drive b0_n_drive b1_n_drive b2_n_drive b3_n_drive
+ p0_n_drive p1_n_drive p2_n_drive p3_n_drive lo_a_drive lo_b_drive
+ trim_a4_drive trim_a3_drive trim_a2_drive trim_a1_drive trim_a0_drive
+ trim_b4_drive trim_b3_drive trim_b2_drive trim_b1_drive trim_b0_drive
+ sleep_a_drive sleep_b_drive sdo_drive] output_stage
.model output_stage dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
ra0_n a0_n_drive a0_n 1k
ra1_n a1_n_drive a1_n 1k
ra2_n a2_n_drive a2_n 1k
ra3_n a3_n_drive a3_n 1k
rb0_n b0_n_drive b0_n 1k
rb1_n b1_n_drive b1_n 1k
rb2_n b2_n_drive b2_n 1k
rb3_n b3_n_drive b3_n 1k
rp0_n p0_n_drive p0_n 1k
rp1_n p1_n_drive p1_n 1k
rp2_n p2_n_drive p2_n 1k
rp3_n p3_n_drive p3_n 1k
rlo_a lo_a_drive lo_a 1k
rlo_b lo_b_drive lo_b 1k
rtrim_a4 trim_a4_drive trim_a4 1k
rtrim_a3 trim_a3_drive trim_a3 1k
rtrim_a2 trim_a2_drive trim_a2 1k
rtrim_a1 trim_a1_drive trim_a1 1k
rtrim_a0 trim_a0_drive trim_a0 1k
rtrim_b4 trim_b4_drive trim_b4 1k
rtrim_b3 trim_b3_drive trim_b3 1k
rtrim_b2 trim_b2_drive trim_b2 1k
rtrim_b1 trim_b1_drive trim_b1 1k
rtrim_b0 trim_b0_drive trim_b0 1k
rsleep_a sleep_a_drive sleep_a 1k
rsleep_b sleep_b_drive sleep_b 1k
rsdo sdo_drive sdo 1k
csdo sdo 0 20f
