* twotone.sp    two-tone intermodulation, 1.95 and 2.05 GHz
.include circuit/gain_block.spice
.include bench/bench_models.spice

* -20 dBm available per tone from 50 ohm: 63.2 mV peak open-circuit
.param tone = 63.246m

Vcc         vcc 0           {vdd}
Xref        iref            bench_reference
Xen         en vcc          bench_enable

* ------------------------------------------------------------------------------
* Two-tone source and load
* ------------------------------------------------------------------------------
Vtone1      source mid      dc 0 sin(0 {tone} 1.95g)
Vtone2      mid 0           dc 0 sin(0 {tone} 2.05g)
Rsource     source port1    50
Xblock1     port1 in        bench_block
Xdut        in out iref en vcc 0    gain_block
Xchoke      vcc out         bench_choke
Xblock2     out port2       bench_block
Rload       port2 0         50

* The choke and output block ring for about 40 ns after the tones start, so
* 140 ns pass before the 20 ns window, one common period of both tones.
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 2p 160n 0 2p
linearize v(port2)
let out = v(port2)
wrdata twotone.dat out
.endc
.end
