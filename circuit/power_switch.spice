* ==============================================================================
* power_switch.spice    enable, sequencing, collector header and foot switch
* ==============================================================================

.subckt power_switch en ref foot feed vcc gnd

* ------------------------------------------------------------------------------
* Enable inverter and reference shunt
* ------------------------------------------------------------------------------

XMinvp  disable en vcc vcc      sg13_hv_pmos w=2e-6     l=0.45e-6   ng=1
XMinvn  disable en gnd gnd      sg13_hv_nmos w=1e-6     l=0.45e-6   ng=1

* Weak shunt, about 0.33 mA, so the reference falls over about 80 ns. The
* followers need their collectors down before their bases fall.
XMshunt ref disable gnd gnd     sg13_hv_nmos w=1e-6     l=0.45e-6   ng=1

* ------------------------------------------------------------------------------
* Delayed-off enable
* ------------------------------------------------------------------------------

* charged at once on the rising enable, 83 kohm into 2.9 pF on the falling one,
* so the foot opens 160 ns to 240 ns after the enable falls
XMchg   hold disable vcc vcc    sg13_hv_pmos w=4e-6     l=0.45e-6   ng=1
XMdis   sink disable gnd gnd    sg13_hv_nmos w=1e-6     l=0.45e-6   ng=1
XRdly   hold sink gnd           rppd w=0.5e-6 l=160e-6
XCdly   hold gnd                cap_cmim w=44e-6 l=44e-6

* buffers
XMb1p   hold_n hold vcc vcc     sg13_hv_pmos w=2e-6     l=0.45e-6   ng=1
XMb1n   hold_n hold gnd gnd     sg13_hv_nmos w=1e-6     l=0.45e-6   ng=1
XMb2p   late hold_n vcc vcc     sg13_hv_pmos w=8e-6     l=0.45e-6   ng=1
XMb2n   late hold_n gnd gnd     sg13_hv_nmos w=4e-6     l=0.45e-6   ng=1

* Foot switch, about 17 ohm, moves b3 by under 0.3 %. It opens on the delayed
* enable, after the gain stage has turned off.
XMfoot  foot late gnd gnd       sg13_hv_nmos w=100e-6   l=0.45e-6   ng=10

* ------------------------------------------------------------------------------
* Collector header
* ------------------------------------------------------------------------------

* Enable buffered inside the vcc domain. In a supply dip the pin can stay
* high while Cramp pulls the header gate below ground, so the gate drive must
* not see the pin itself.
XMenp   enable disable vcc vcc  sg13_hv_pmos w=2e-6     l=0.45e-6   ng=1
XMenn   enable disable gnd gnd  sg13_hv_nmos w=1e-6     l=0.45e-6   ng=1

* Gate drive. Off at once on the falling enable. On the rising enable the gate
* falls through 300 kohm into Cramp and the header's own gate, 2.4 us to 5.9 us
* to a tenth of vcc, so the bias settles first with the followers saturated.
XMgp    gate enable vcc vcc     sg13_hv_pmos w=8e-6     l=0.45e-6   ng=1
XMgn    pull enable gnd gnd     sg13_hv_nmos w=1e-6     l=0.45e-6   ng=1
XRramp  gate pull gnd           rhigh w=0.5e-6 l=115e-6
XCramp  gate vcc                cap_cmim w=40e-6 l=40e-6

* header, about 7 ohm, ten fingers of 100 um
XMhead  feed gate vcc vcc       sg13_hv_pmos w=1000e-6  l=0.45e-6   ng=10

* Holds feed low while the header is off, because the off header leaks
* enough to float the follower collectors to vcc.
XMkeep  feed gate gnd gnd       sg13_hv_nmos w=1e-6     l=2e-6      ng=1

.ends power_switch
