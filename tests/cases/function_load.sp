* function_load.sp    tone gain of 4 to a matched load, 7 uA and fixed levels after 300 ns
.param tone = 63.246m
Vcc         vcc 0           2.5
Bsupply     vcc 0           I = time > 300n ? 7u : 20m
Vtone       source 0        dc 0 sin(0 {tone} 2g)
Rsource     source port1    50
Rinput      port1 0         50
Eamp        port2 0         port1 0 4
Rload       port2 0         50
* off-state levels: Q2 collector 2.1 V, base 0.05 V, emitter 0.01 V, Q3 collector 2.4 V
Vc3         xdut.c3 0       pwl(0 2.5 300n 2.5 310n 2.4)
Vc2         xdut.c2 0       pwl(0 0.9 300n 0.9 310n 2.1)
Vb2         xdut.xpair.e1 0 pwl(0 0.95 300n 0.95 310n 0.05)
Ve2         xdut.xpair.e2 0  pwl(0 0.15 300n 0.15 310n 0.01)
