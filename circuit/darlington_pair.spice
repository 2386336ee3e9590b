* ==============================================================================
* darlington_pair.spice    follower and degenerated gain stage
* ==============================================================================

.subckt darlington_pair base collector vcc gnd

* follower, 10 emitters at 400 uA, small Cbe to keep the input lossy
XQ1a    c1 b1 e1 gnd    npn13G2 Nx=5
XQ1b    c1 b1 e1 gnd    npn13G2 Nx=5

* base stopper, 10 ohm, damps the follower's negative input resistance
XRs1    base b1 gnd     rsil w=2e-6 l=1.6e-6

* collector feed, about 140 ohm, keeps Vce1 near 1.0 V at 4 mA
XRc1    vcc c1 gnd      rppd w=4e-6 l=1.9e-6
* collector bypass, 10 pF, c1 is an AC ground so Cbc1 is not Miller multiplied
XRd1    c1 cd1 gnd      rsil w=4e-6 l=1e-6
XCc1    cd1 gnd         cap_cmim w=82e-6 l=82e-6

* follower pull-down, 240 ohm, 3.9 mA, 4 um wide for current density
XR1     e1 gnd gnd      rppd w=4e-6 l=3.43e-6

* gain stage, 200 emitters at 100 uA, one 150 ohm rsil ballast per device
XQ2a    collector e1 e2a gnd    npn13G2 Nx=10
XQ2b    collector e1 e2b gnd    npn13G2 Nx=10
XQ2c    collector e1 e2c gnd    npn13G2 Nx=10
XQ2d    collector e1 e2d gnd    npn13G2 Nx=10
XQ2e    collector e1 e2e gnd    npn13G2 Nx=10
XQ2f    collector e1 e2f gnd    npn13G2 Nx=10
XQ2g    collector e1 e2g gnd    npn13G2 Nx=10
XQ2h    collector e1 e2h gnd    npn13G2 Nx=10
XQ2i    collector e1 e2i gnd    npn13G2 Nx=10
XQ2j    collector e1 e2j gnd    npn13G2 Nx=10
XQ2k    collector e1 e2k gnd    npn13G2 Nx=10
XQ2l    collector e1 e2l gnd    npn13G2 Nx=10
XQ2m    collector e1 e2m gnd    npn13G2 Nx=10
XQ2n    collector e1 e2n gnd    npn13G2 Nx=10
XQ2o    collector e1 e2o gnd    npn13G2 Nx=10
XQ2p    collector e1 e2p gnd    npn13G2 Nx=10
XQ2q    collector e1 e2q gnd    npn13G2 Nx=10
XQ2r    collector e1 e2r gnd    npn13G2 Nx=10
XQ2s    collector e1 e2s gnd    npn13G2 Nx=10
XQ2t    collector e1 e2t gnd    npn13G2 Nx=10

XRe2a   e2a gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2b   e2b gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2c   e2c gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2d   e2d gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2e   e2e gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2f   e2f gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2g   e2g gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2h   e2h gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2i   e2i gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2j   e2j gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2k   e2k gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2l   e2l gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2m   e2m gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2n   e2n gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2o   e2o gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2p   e2p gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2q   e2q gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2r   e2r gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2s   e2s gnd gnd     rsil w=1e-6 l=20.3e-6
XRe2t   e2t gnd gnd     rsil w=1e-6 l=20.3e-6

* wire loads
XCw1    c1 gnd          cparasitic c=10f
XCw2    e1 gnd          cparasitic c=15f
XCw3    b1 gnd          cparasitic c=5f

.ends darlington_pair
