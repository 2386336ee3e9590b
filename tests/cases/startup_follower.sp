* startup_follower.sp    Vce of Q1 rising to 0.8 V from 1 us with a 2 us time constant, reference peaking at 2.15 V at 4 us
.param enabled_from_start = 0
Vcc         vcc 0           2.5
Vsense      vcc choke       0
Bload       choke 0         I = enabled_from_start > 0.5 ? 20m : (time > 1u ? 20m * (1 - exp(-(time - 1u) / 1u)) : 0)
Xdut        iref 0          gain_block_case

* Before the enable the reference sits above its later peak, which the
* measure must not see.
.subckt gain_block_case iref gnd
Xpair       gnd             darlington_case
Bref        iref gnd        V = time < 1u ? 2.3 : 1.9 + 0.25 * exp(-((time - 4u) / 0.2u) ** 2)
.ends gain_block_case

.subckt darlington_case gnd
Bc1         c1 gnd          V = time < 1u ? 2.4 + 0.9 : 0.9 + 0.8 * (1 - exp(-(time - 1u) / 2u))
Ve1         e1 gnd          0.9
.ends darlington_case
