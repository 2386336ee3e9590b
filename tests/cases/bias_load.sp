* bias_load.sp    2.5 V into 100 ohm, 25 mA and 62.5 mW, 20 mA sensed, 1.8 V reference
Vcc         vcc 0           2.5
Rcore       vcc 0           500
Vsense      vcc choke       0
Rchoke      choke 0         125
Vref        iref 0          1.8
