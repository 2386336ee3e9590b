* ==============================================================================
* bias_mirror.spice    Darlington replica that sets the base bias
* ==============================================================================

.subckt bias_mirror ref base feed gnd

* ------------------------------------------------------------------------------
* Replica follower
* ------------------------------------------------------------------------------

* 1 emitter at 200 uA, the current density of Q1
XQ1r    c1r b1r e1r gnd     npn13G2 Nx=1
* 3.26 kohm below the header, so Vce of Q1r tracks Q1
XRc1r   feed c1r gnd        rppd    w=0.5e-6    l=6.01e-6
* 80 kohm, 20 x Rb, cancels the drop of Q1 base current in Rb
XRb1r   ref b1r gnd         rppd    w=0.5e-6    l=155e-6
* 4.8 kohm, 20 x R1
XR1r    e1r gnd gnd         rppd    w=0.5e-6    l=8.98e-6

* ------------------------------------------------------------------------------
* Replica gain stage
* ------------------------------------------------------------------------------

* 1 emitter at 95 uA, a quarter of the density of Q2
XQ2r    c2r e1r e2r gnd     npn13G2 Nx=1
* Ballast 1.72 kohm, all rsil, where Q2 has half rsil and half rppd. The
* replica drop grows faster with temperature than the Q2 drop, so the Q2
* current rises when hot and offsets part of its falling gm.
XRe2r   e2r gnd gnd         rsil    w=0.5e-6    l=122.5e-6
* Level shift, Vce of Q2r 0.57 V to 0.75 V. Its gate follows the Q1r base, so
* while Q1r is saturated and its base current holds the reference up, the Q2r
* collector stays low.
XMshift ref b1r c2r gnd     sg13_hv_nmos w=40e-6 l=0.45e-6 ng=4
* 780 kohm keeps c2r defined while Mshift is off, for the operating point
XRshift ref c2r gnd         rhigh   w=0.5e-6    l=300e-6

* ------------------------------------------------------------------------------
* Base feed and loop compensation
* ------------------------------------------------------------------------------

* 4 kohm, with the 16.5 pF Cfb sets the 2.4 MHz low corner
XRb     ref base gnd        rppd    w=0.5e-6    l=7.5e-6
* 10 pF, loop crossover 3 MHz to 6 MHz with over 100 deg of phase margin.
* Without it the loop crosses near 90 MHz, inside the amplifier's band.
XCref   ref gnd             cap_cmim w=81.6e-6  l=81.6e-6

.ends bias_mirror
