* tone_sweep.sp    fundamental gain at 2 GHz over fine drive steps
.include circuit/gain_block.spice
.include bench/bench_models.spice

Vcc         vcc 0           {vdd}
Xref        iref            bench_reference
Xen         en vcc          bench_enable

* ------------------------------------------------------------------------------
* Stepped 2 GHz drive
* ------------------------------------------------------------------------------
* Steps of 120 ns at -20, -17, -14, -11, -8 and -5 dBm available, given as
* open-circuit peak volts, fine enough that the odd terms up to the fifth are
* told apart below 0.5 dB of compression. The last 40 ns of a step are analysed.
Vamplitude  amplitude 0     pwl(
+   0n 0.063246   120n 0.063246   121n 0.089337   240n 0.089337
+   241n 0.12619  360n 0.12619    361n 0.17825    480n 0.17825
+   481n 0.25179  600n 0.25179    601n 0.35566    720n 0.35566)
Bsource     source 0        V = v(amplitude) * sin(2*pi*2e9*time)
Rsource     source port1    50
Xblock1     port1 in        bench_block
Xdut        in out iref en vcc 0    gain_block
Xchoke      vcc out         bench_choke
Xblock2     out port2       bench_block
Rload       port2 0         50

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 5p 720n 0 5p
linearize v(source) v(port2)
let src = v(source)
let out = v(port2)
wrdata tone_sweep.dat src out
.endc
.end
