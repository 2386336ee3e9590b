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

.control
op
noise v(port2) Vsource lin 3 1.9e9 2.1e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_at = nf[1]
let f_at = real(frequency[1]) / 1e9
echo "nf_2g_db = $&nf_at"
echo "nf_freq_ghz = $&f_at"
.endc
.end
