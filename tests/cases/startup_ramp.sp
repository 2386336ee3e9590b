* startup_ramp.sp    20 mA rising at 1 us with a 1 us time constant, settles to 2 % at 3.91 us, the same 20 mA held enabled
.param enabled_from_start = 0
Vcc         vcc 0           2.5
Vsense      vcc choke       0
Bload       choke 0         I = enabled_from_start > 0.5 ? 20m : (time > 1u ? 20m * (1 - exp(-(time - 1u) / 1u)) : 0)
