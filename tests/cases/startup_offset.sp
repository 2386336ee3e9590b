* startup_offset.sp    19 mA reached after the enable edge against 20 mA held enabled, final error 5 %
.param enabled_from_start = 0
Vcc         vcc 0           2.5
Vsense      vcc choke       0

* Rkeep carries nothing beside Vsense. Without Vsense it keeps the circuit
* solvable, so the transient runs and only the measures fail.
Rkeep       vcc choke       1k
Bload       choke 0         I = enabled_from_start > 0.5 ? 20m : (time > 1u ? 19m * (1 - exp(-(time - 1u) / 1u)) : 0)
