* ==============================================================================
* gain_block.spice    Darlington-cascode feedback gain block, top level
* ==============================================================================

.subckt gain_block in out iref en vcc gnd

Xpair   base c2 vcc gnd             darlington_pair
Xcasc   c2 c3 vcc foot gnd          cascode
Xfb     c3 out in base gnd          feedback
Xbias   iref base vcc gnd           bias_mirror
Xsw     en iref foot vcc gnd        power_switch

* wire loads, Cfb bottom plate included at the pad (97 um square, 7 aF/um2)
XCpad   in gnd      cparasitic c=81f
XCbase  base gnd    cparasitic c=10f
XCc2    c2 gnd      cparasitic c=15f
XCc3    c3 gnd      cparasitic c=15f
XCout   out gnd     cparasitic c=15f
XCref   iref gnd    cparasitic c=10f
XCfoot  foot gnd    cparasitic c=5f

.ends gain_block
