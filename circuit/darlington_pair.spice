* ==============================================================================
* darlington_pair.spice    follower and degenerated gain stage
* ==============================================================================

.subckt darlington_pair base collector feed gnd

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------

* 20 emitters at 200 uA, low base resistance for the noise figure
XQ1a    c1 b1 e1 gnd    npn13G2 Nx=10
XQ1b    c1 b1 e1 gnd    npn13G2 Nx=10

* base stopper, about 7 ohm, damps the follower's negative input resistance
XRs1    base b1 gnd     rsil w=2e-6 l=0.6e-6

* Collector feed, 185 ohm of rsil below the 7 ohm header. Its drop grows with
* temperature and tracks the falling base, so Vce1 at compression stays near
* 1.32 V fast and hot while the forward Vbc stays under 0.3 V at ss_hot, where
* rsil is high and hot.
XRc1    feed c1 gnd     rsil w=3e-6 l=78.6e-6
* collector bypass, 10 pF, 16 ohm damper, c1 is an AC ground so Cbc1 is not Miller multiplied
XRd1    c1 cd1 gnd      rsil w=4e-6 l=8e-6
XCc1    cd1 gnd         cap_cmim w=82e-6 l=82e-6

* The strap to Cc1 resonates with it inside the band, and 60 pH there takes mu
* below 1 at 40 GHz. A 0.94 pF snubber drawn against Q1 holds c1 at AC
* ground above that resonance.
XRs1hf  c1 s1 gnd       rsil w=4e-6 l=1e-6
XCs1hf  s1 gnd          cap_cmim w=25e-6 l=25e-6

* follower pull-down, 240 ohm, 3.9 mA, 4 um wide for current density
XR1     e1 gnd gnd      rppd w=4e-6 l=3.43e-6

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------

* 50 emitters at 400 uA, where fT is near 250 GHz
XQ2a    collector e1 e2a gnd    npn13G2 Nx=10
XQ2b    collector e1 e2b gnd    npn13G2 Nx=10
XQ2c    collector e1 e2c gnd    npn13G2 Nx=10
XQ2d    collector e1 e2d gnd    npn13G2 Nx=10
XQ2e    collector e1 e2e gnd    npn13G2 Nx=10

* Degeneration is 3 ohm of rsil ballast and 3 ohm of shared rppd. Only half is
* rsil, so its +3100 ppm/K moves the gain half as much over temperature. The
* ballasts are 3.5 um wide for the RMS current at P1dB fast and hot, and
* 6.28 um long for the 15 ohm of the kit model, end resistance included.
XRe2a   e2a e2 gnd      rsil w=3.5e-6 l=6.28e-6
XRe2b   e2b e2 gnd      rsil w=3.5e-6 l=6.28e-6
XRe2c   e2c e2 gnd      rsil w=3.5e-6 l=6.28e-6
XRe2d   e2d e2 gnd      rsil w=3.5e-6 l=6.28e-6
XRe2e   e2e e2 gnd      rsil w=3.5e-6 l=6.28e-6
XRe2    e2 gnd gnd      rppd w=100e-6 l=0.9e-6

.ends darlington_pair
