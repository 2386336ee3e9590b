* noise.sp    noise figure at 2 GHz, 290 K source
.include circuit/gain_block.spice
.include bench/bench_models.spice

Vcc         vcc 0           {vdd}
Xref        iref            bench_reference
Xen         en vcc          bench_enable

* The source and load resistors are noiseless, so the input-referred noise
* is the amplifier's own and F = 1 + Sin / (4 k 290 K Rs).
Vsource     source 0        dc 0 ac 1
Rsource     source port1    50 noisy=0
Xblock1     port1 in        bench_block
Xdut        in out iref en vcc 0    gain_block
Xchoke      vcc out         bench_choke
Xblock2     out port2       bench_block
Rload       port2 0         50 noisy=0

* 0.1 to 20 GHz in steps of 0.1 GHz, so point 19 falls on 2 GHz exactly
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
op
noise v(port2) Vsource lin 200 0.1e9 20e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_at = nf[19]
let f_at = real(frequency[19]) / 1e9
echo "nf_2g_db = $&nf_at"
echo "nf_freq_ghz = $&f_at"
wrdata noise.dat nf
.endc
.end
