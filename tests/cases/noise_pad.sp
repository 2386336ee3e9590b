* noise_pad.sp    matched 6.02 dB resistive pad at 290 K, noise figure 6.02 dB
.temp 16.85
Vsource     source 0        dc 0 ac 1
Rsource     source port1    50 noisy=0
Rseries1    port1 mid       16.667
Rshunt      mid 0           66.667
Rseries2    mid port2       16.667
Rload       port2 0         50 noisy=0
