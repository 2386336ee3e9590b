* ==============================================================================
* cascode.spice    common-base output device and its base bias
* ==============================================================================

.subckt cascode emitter collector vcc foot gnd

* 20 emitters at 1 mA, well under ICmax, small Ccs on the output
XQ3a    collector b3 emitter gnd    npn13G2 Nx=10
XQ3b    collector b3 emitter gnd    npn13G2 Nx=10

* divider, 1 mA so reversed base current cannot move b3, b3 at 0.75 vcc
XRtop   vcc b3 gnd      rppd w=2e-6 l=4.5e-6
XRbot   b3 foot gnd     rppd w=2e-6 l=14.2e-6

* Base bypass, 10 pF beside each device. No base stopper: any series
* resistance here makes the emitter look inductive inside the loop.
XCb3a   b3 gnd          cap_cmim w=82e-6 l=82e-6
XCb3b   b3 gnd          cap_cmim w=82e-6 l=82e-6

* Damped bypass against each Q3 base, 13 ohm with 0.47 pF. The strap to Cb3
* resonates inside the band, and this keeps the base lossy above it.
XRs3a   b3 s3a gnd      rsil w=4e-6 l=6.3e-6
XCs3a   s3a gnd         cap_cmim w=17.7e-6 l=17.7e-6
XRs3b   b3 s3b gnd      rsil w=4e-6 l=6.3e-6
XCs3b   s3b gnd         cap_cmim w=17.7e-6 l=17.7e-6

.ends cascode
