* ==============================================================================
* feedback.spice    shunt feedback, DC block, port damping
* ==============================================================================

.subckt feedback collector out in base gnd

* feedback resistor, 270 ohm, sets gain and match together, carries no DC.
* 4 um wide for 3.8 mA RMS at P1dB against 1.2 mA/um.
XRf     collector in gnd    rppd w=4e-6 l=3.9e-6
* 5 fF across Rf, phase lead that holds mu with the Q2 emitter strap inductance
XCf     collector in        cap_cmim w=1.8e-6 l=1.8e-6

* feedback DC block, 16.5 pF, bottom plate on the pad side
XCfb    base in             cap_cmim w=105e-6 l=105e-6

* series output resistor, 6.4 ohm, outside the loop, 20 mA through 20 um
XRout   collector out gnd   rsil w=20e-6 l=17e-6

* Port dampers, 36 ohm with 160 fF and 26 ohm with 150 fF. They make both
* ports lossy above 20 GHz, which holds mu above 1 up to 40 GHz. The input
* damper is 36 ohm, not 50 ohm, to hold mu' above 1.05 near 50 GHz with the
* drawn paths' inductance, at the cost of about 1 dB of S11 slow and hot.
XRsi    in si gnd           rsil w=1e-6 l=4e-6
XCsi    si gnd              cap_cmim w=10.3e-6 l=10.3e-6
XRso    out so gnd          rsil w=1e-6 l=2.43e-6
XCso    so gnd              cap_cmim w=9.9e-6 l=9.9e-6

.ends feedback
