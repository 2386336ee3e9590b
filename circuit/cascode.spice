* ==============================================================================
* cascode.spice    common-base output device and its base bias
* ==============================================================================

.subckt cascode emitter collector vcc foot gnd

* 40 emitters at 0.5 mA, well under ICmax
XQ3a    collector b3 emitter gnd    npn13G2 Nx=10
XQ3b    collector b3 emitter gnd    npn13G2 Nx=10
XQ3c    collector b3 emitter gnd    npn13G2 Nx=10
XQ3d    collector b3 emitter gnd    npn13G2 Nx=10

* divider, 1 mA so reversed base current cannot move b3, b3 at 0.75 vcc
XRtop   vcc b3 gnd      rppd w=2e-6 l=4.5e-6
XRbot   b3 foot gnd     rppd w=2e-6 l=14.2e-6

* Base bypass, 20 pF. No base stopper: any series resistance here makes the
* emitter look inductive and peaks the gain near 16 GHz.
XCb3    b3 gnd          cap_cmim w=116e-6 l=116e-6

.ends cascode
