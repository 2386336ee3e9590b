* inductance_hierarchical.spice    schematic netlist, cells and top, not flat
.subckt cascode emitter collector vcc foot gnd
XQ3a collector b3 emitter gnd npn13G2 Nx=10
XRtop vcc b3 gnd rppd w=2e-6 l=4.5e-6
XCb3a b3 gnd cap_cmim w=82e-6 l=82e-6
.ends cascode
.subckt gain_block in out iref en vcc gnd
Xcasc c2 out vcc foot gnd cascode
.ends gain_block
