* ==============================================================================
* power_switch.spice    enable, reference shunt and divider foot switch
* ==============================================================================

.subckt power_switch en ref foot vcc gnd

* enable inverter, loaded by the shunt gate only
XMinvp  disable en vcc vcc      sg13_hv_pmos w=2e-6     l=0.45e-6   ng=1
XMinvn  disable en gnd gnd      sg13_hv_nmos w=1e-6     l=0.45e-6   ng=1

* reference shunt, holds ref under 50 mV against the 100 uA reference
XMshunt ref disable gnd gnd     sg13_hv_nmos w=4e-6     l=0.45e-6   ng=1

* foot switch, about 17 ohm, moves b3 by under 0.3 %
XMfoot  foot en gnd gnd         sg13_hv_nmos w=100e-6   l=0.45e-6   ng=10

.ends power_switch
