* function.sp    whole circuit in transient, enabled then disabled
.include circuit/gain_block.spice
.include bench/bench_models.spice

* -20 dBm available from 50 ohm: 63.2 mV peak open-circuit
.param tone = 63.246m

Vcc         vcc 0           {vdd}
Xref        iref            bench_reference

* ------------------------------------------------------------------------------
* Enable high, falling at 300 ns
* ------------------------------------------------------------------------------
Venable     level 0         pulse({vdd} 0 300n 1n 1n 10u 20u)
Xen         en level        bench_enable

* the tone stops with the enable
Vgate       gate 0          pwl(0 1 300n 1 301n 0)
Btone       source 0        V = v(gate) * {tone} * sin(2*pi*2e9*time)
Rsource     source port1    50
Xblock1     port1 in        bench_block
Xdut        in out iref en vcc 0    gain_block
Xchoke      vcc out         bench_choke
Xblock2     out port2       bench_block
Rload       port2 0         50

* Gain is read over 250 ns to 290 ns, after the choke has rung out. The off
* current is the whole vcc supply, core pin and choke, over 3.8 us to 4 us,
* ten time constants after the 1 nF input block starts to recharge through Rf.
* The off-state voltages across Q2 and Q3 are read in the same window, Vce of
* Q2 to the shared emitter node e2.
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 25p 4u 0 25p
meas tran off_current avg i(Vcc) from=3.8u to=4u
let off_ua = -off_current * 1e6
echo "off_ua = $&off_ua"
meas tran off_c3 avg v(xdut.c3) from=3.8u to=4u
meas tran off_c2 avg v(xdut.c2) from=3.8u to=4u
meas tran off_b2 avg v(xdut.xpair.e1) from=3.8u to=4u
meas tran off_e2 avg v(xdut.xpair.e2) from=3.8u to=4u
let vce_off_q2_v = off_c2 - off_e2
let vcb_off_q2_v = off_c2 - off_b2
let vce_off_q3_v = off_c3 - off_c2
echo "vce_off_q2_v = $&vce_off_q2_v"
echo "vcb_off_q2_v = $&vcb_off_q2_v"
echo "vce_off_q3_v = $&vce_off_q3_v"
linearize v(source) v(port2)
let src = v(source)
let out = v(port2)
wrdata function.dat src out
.endc
.end
