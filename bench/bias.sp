* bias.sp    idle operating point, supply power and reference headroom
.include circuit/gain_block.spice
.include bench/bench_models.spice

Vcc         vcc 0           {vdd}
Xref        iref            bench_reference
Xen         en vcc          bench_enable

* ------------------------------------------------------------------------------
* Quiet ports, output-stage current sensed in the choke
* ------------------------------------------------------------------------------
Rsource     port1 0         50
Xblock1     port1 in        bench_block
Xdut        in out iref en vcc 0    gain_block
Vsense      vcc choke       0
Xchoke      choke out       bench_choke
Xblock2     out port2       bench_block
Rload       port2 0         50

* Figures are taken at the end of a 12 us transient, never from the
* operating point alone, which can fail silently into a transient one.
.control
tran 10n 12u
meas tran supply avg i(Vcc) from=11.5u to=12u
meas tran output avg i(Vsense) from=11.5u to=12u
meas tran reference avg v(iref) from=11.5u to=12u
meas tran supply_volts avg v(vcc) from=11.5u to=12u
let pdc_mw = -supply * supply_volts * 1e3
let ic_out_ma = output * 1e3
let vref_v = reference
echo "pdc_mw = $&pdc_mw"
echo "ic_out_ma = $&ic_out_ma"
echo "vref_v = $&vref_v"
.endc
.end
