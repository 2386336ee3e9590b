* ==============================================================================
* gain_block.spice    Darlington-cascode feedback gain block, top level
* ==============================================================================

.subckt gain_block in out iref en vcc gnd

Xpair   base c2 feed gnd            darlington_pair
Xcasc   c2 c3 vcc foot gnd          cascode
Xfb     c3 out in base gnd          feedback
Xbias   iref base feed gnd          bias_mirror
Xsw     en iref foot feed vcc gnd   power_switch

.ends gain_block
