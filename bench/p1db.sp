* p1db.sp    output 1 dB compression at 2 GHz and peak Vce of every HBT
.include circuit/gain_block.spice
.include bench/bench_models.spice

Vcc         vcc 0           {vdd}
Xref        iref            bench_reference
Xen         en vcc          bench_enable

* ------------------------------------------------------------------------------
* Stepped 2 GHz drive
* ------------------------------------------------------------------------------
* Steps of 120 ns at -20, -10, -6, -4, -2, 0, +2 and +4 dBm available, given
* as open-circuit peak volts. The choke and output block ring for about 40 ns
* after each step, so only the last 40 ns of a step are analysed.
Vamplitude  amplitude 0     pwl(
+   0n 0.06325   120n 0.06325   121n 0.20000   240n 0.20000
+   241n 0.31698 360n 0.31698   361n 0.39905   480n 0.39905
+   481n 0.50238 600n 0.50238   601n 0.63246   720n 0.63246
+   721n 0.79621 840n 0.79621   841n 1.00237   960n 1.00237)
Bsource     source 0        V = v(amplitude) * sin(2*pi*2e9*time)
Rsource     source port1    50
Xblock1     port1 in        bench_block
Xdut        in out iref en vcc 0    gain_block
Xchoke      vcc out         bench_choke
Xblock2     out port2       bench_block
Rload       port2 0         50

* The five Q2 emitters are alike, so extraction cannot name them apart. Vce of
* Q2 is taken to the shared node e2, which adds the 60 mV ballast drop.
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 5p 960n 0 5p
linearize v(source) v(port2) v(xdut.xpair.c1) v(xdut.xpair.e1) v(xdut.c2) v(xdut.xpair.e2) v(xdut.c3)
+ v(xdut.xbias.c1r) v(xdut.xbias.e1r) v(xdut.xbias.c2r) v(xdut.xbias.e2r)
let src = v(source)
let out = v(port2)
let vce_q1 = v(xdut.xpair.c1) - v(xdut.xpair.e1)
let vce_q2 = v(xdut.c2) - v(xdut.xpair.e2)
let vce_q3 = v(xdut.c3) - v(xdut.c2)
let vce_q1r = v(xdut.xbias.c1r) - v(xdut.xbias.e1r)
let vce_q2r = v(xdut.xbias.c2r) - v(xdut.xbias.e2r)
wrdata p1db.dat src out vce_q1 vce_q2 vce_q3 vce_q1r vce_q2r
.endc
.end
