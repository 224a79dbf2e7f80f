* Stand-in pair for the trim search, each gain set by its own code node
* B's input copies A's forced current at vforce_a, and B's code node sits on A's.
.param vdd=1.8 code_a=16 code_b=16 lowrange=0
.param top_a=120 rise_a=-1.5 bend_a=0 top_b=80 rise_b=1.2 bend_b=0 centre=15.5

vsupply vdd 0 {vdd}
iforce_a vdd force_a dc 50n ac 1
vforce_a force_a 0 dc 0
fforce_b vdd d1 vforce_a 1
vd1 d1 0 dc 0
vcode_a code_a 0 {code_a}
vcode_b code_b code_a {code_b - code_a}

ba 0 iout_a i=({top_a} + {rise_a}*v(code_a) + {bend_a}*(v(code_a)-{centre})*(v(code_a)-{centre}))*i(vforce_a)
bb 0 iout_b i=({top_b} + {rise_b}*v(code_b) + {bend_b}*(v(code_b)-{centre})*(v(code_b)-{centre}))*i(vd1)
vhold_a iout_a 0 dc 0.3
vhold_b iout_b 0 dc 0.3
