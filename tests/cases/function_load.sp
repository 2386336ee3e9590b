* function_load.sp    tone gain of 4 to a matched load, 7 uA drawn after 300 ns
.param tone = 63.246m
Vcc         vcc 0           2.5
Bsupply     vcc 0           I = time > 300n ? 7u : 20m
Vtone       source 0        dc 0 sin(0 {tone} 2g)
Rsource     source port1    50
Rinput      port1 0         50
Eamp        port2 0         port1 0 4
Rload       port2 0         50
