* ==============================================================================
* feedback.spice    shunt feedback, DC block, port damping
* ==============================================================================

.subckt feedback collector out in base gnd

* feedback resistor, 290 ohm, sets gain and match together, carries no DC
XRf     collector in gnd    rppd w=2e-6 l=1.97e-6
* 20 fF across Rf, phase lead that flattens the gain above 10 GHz
XCf     collector in        cap_cmim w=3.6e-6 l=3.6e-6

* feedback DC block, 14 pF, bottom plate on the pad side
XCfb    base in             cap_cmim w=97e-6 l=97e-6

* series output resistor, 10 ohm, outside the loop, 20 mA through 20 um
XRout   collector out gnd   rsil w=20e-6 l=27.3e-6

* Port dampers, 50 ohm with 130 fF and 30 ohm with 120 fF. They make both
* ports lossy above 20 GHz, which holds mu above 1 up to 40 GHz.
XRsi    in si gnd           rsil w=1e-6 l=5.9e-6
XCsi    si gnd              cap_cmim w=9.3e-6 l=9.3e-6
XRso    out so gnd          rsil w=1e-6 l=3.03e-6
XCso    so gnd              cap_cmim w=8.9e-6 l=8.9e-6

.ends feedback
