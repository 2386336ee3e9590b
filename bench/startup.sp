* startup.sp    enable rising from the off state to settled output current
.include circuit/gain_block.spice
.include bench/bench_models.spice

Vcc         vcc 0           {vdd}
Xref        iref            bench_reference

* ------------------------------------------------------------------------------
* Enable low, rising at 1 us
* ------------------------------------------------------------------------------
Venable     level 0         pulse(0 {vdd} 1u 1n 1n 100u 200u)
Xen         en level        bench_enable

Rsource     port1 0         50
Xblock1     port1 in        bench_block
Xdut        in out iref en vcc 0    gain_block
Vsense      vcc choke       0
Xchoke      choke out       bench_choke
Xblock2     out port2       bench_block
Rload       port2 0         50

* The final current is the mean over 19 us to 20 us. Settling is the last
* time the choke current lies outside 2 % of it, counted from the enable edge.
.control
tran 2n 20u 0 2n
meas tran final avg i(Vsense) from=19u to=20u
let outside = abs(i(Vsense) - final) gt 0.02 * abs(final)
let last_outside = vecmax(time * outside)
let settle_us = (last_outside - 1u) * 1e6
let final_ma = final * 1e3
echo "settle_us = $&settle_us"
echo "final_ma = $&final_ma"
.endc
.end
