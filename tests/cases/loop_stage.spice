* loop_stage.spice    replica loop of ideal resistors around the two kit HBTs
.subckt gain_block in out iref en vcc gnd
Xbias_XQ1r xbias_c1r xbias_b1r xbias_e1r gnd npn13g2 nx=1
Xbias_XQ2r xbias_c2r xbias_e1r xbias_e2r gnd npn13g2 nx=1
X0 iref gnd cap_cmim l=81.6u w=81.6u
Rc1r vcc xbias_c1r 3.4k
Rb1r iref xbias_b1r 80k
R1r xbias_e1r gnd 4.8k
Re2r xbias_e2r gnd 1.72k
Rshift iref xbias_c2r 5.6k
Rload iref gnd 20k
Rinput in gnd 50
Routput out gnd 10k
Renable en gnd 10k
.ends gain_block
