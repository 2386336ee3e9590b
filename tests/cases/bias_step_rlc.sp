* bias_step_rlc.sp    20 mA stepping 10 % at 5 us through a 1 MHz, zeta 0.5 RLC, 16.3 % overshoot, 2 % at 1.285 us
Vcc         vcc 0           2.5
Vsense      vcc choke       0

* Rkeep carries nothing beside Vsense. Without Vsense it keeps the circuit
* solvable, so the transient runs and only the measures fail.
Rkeep       vcc choke       1k

* ------------------------------------------------------------------------------
* Loop stand-in, series RLC driven by the step, capacitor voltage sets the load
* ------------------------------------------------------------------------------
Vstep       drive 0         pwl(0 1 5u 1 5.002u 1.1)
Rdamp       drive mid       159.15
Lloop       mid loop        25.33u
Cloop       loop 0          1n
Gload       choke 0         loop 0      20m
