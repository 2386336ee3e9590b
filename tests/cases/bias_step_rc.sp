* bias_step_rc.sp    22 mA falling to 20 mA at 5 us with a 0.5 us time constant, no overshoot, 2 % at 1.956 us
Vcc         vcc 0           2.5
Vsense      vcc choke       0

* ------------------------------------------------------------------------------
* Loop stand-in, first-order RC driven by the step, capacitor voltage sets the load
* ------------------------------------------------------------------------------
Vstep       drive 0         pwl(0 1.1 5u 1.1 5.002u 1)
Rloop       drive loop      500
Cloop       loop 0          1n
Gload       choke 0         loop 0      20m
