* startup.sp    enable rising from the off state to settled output current
.include circuit/gain_block.spice
.include bench/bench_models.spice

Vcc         vcc 0           {vdd}
Xref        iref            bench_reference

* ------------------------------------------------------------------------------
* Enable low, rising at 1 us, or high throughout with enabled_from_start = 1
* ------------------------------------------------------------------------------
.param enabled_from_start = 0
Venable     level 0         pulse({enabled_from_start * vdd} {vdd} 1u 1n 1n 100u 200u)
Xen         en level        bench_enable

Rsource     port1 0         50
Xblock1     port1 in        bench_block
Xdut        in out iref en vcc 0    gain_block
Vsense      vcc choke       0
Xchoke      choke out       bench_choke
Xblock2     out port2       bench_block
Rload       port2 0         50

* The final current and the settled Vce of Q1 are the means over 19 us to
* 20 us. Each settling time is the last time its signal lies outside 2 % of
* that mean, counted from the enable edge. The second run holds the enable
* high from the start, and its final current is the one the first must reach.
* Every measure is preset to a sentinel and checked, because a failed meas
* leaves its vector as it was.
.control
let missing = -1e30
tran 2n 20u 0 2n
set started = $curplot
let final = missing
meas tran final avg i(Vsense) from=19u to=20u
let outside = abs(i(Vsense) - final) gt 0.02 * abs(final)
let last_outside = vecmax(time * outside)
let settle_us = (last_outside - 1u) * 1e6
let final_ma = final * 1e3

* Q1 settling and reference peak
let vce_q1 = v(xdut.xpair.c1) - v(xdut.xpair.e1)
let vce_final = missing
meas tran vce_final avg vce_q1 from=19u to=20u
let vce_outside = abs(vce_q1 - vce_final) gt 0.02 * abs(vce_final)
let vce_settle_us = (vecmax(time * vce_outside) - 1u) * 1e6
let reference_peak = missing
meas tran reference_peak max v(iref) from=1u to=20u
let vref_peak_v = reference_peak

alterparam enabled_from_start = 1
reset
tran 10n 20u
let final_held = missing
meas tran final_held avg i(Vsense) from=19u to=20u
let final = {$started}.final
let settle_us = {$started}.settle_us
let final_ma = {$started}.final_ma
let measured = (final ne missing) and (final_held ne missing) and (vecmax({$started}.time) ge 20u) and (vecmax(time) ge 20u)
if measured
  let final_error_pct = abs(final - final_held) / abs(final_held) * 100
  echo "settle_us = $&settle_us"
  echo "final_ma = $&final_ma"
  echo "final_error_pct = $&final_error_pct"
else
  echo "startup: error: a measure did not run or a record ends before 20 us"
end

let vce_final = {$started}.vce_final
let vce_settle_us = {$started}.vce_settle_us
let vref_peak_v = {$started}.vref_peak_v
let follower_measured = (vce_final ne missing) and (vref_peak_v ne missing) and (vecmax({$started}.time) ge 20u)
if follower_measured
  echo "vce_settle_us = $&vce_settle_us"
  echo "vref_peak_v = $&vref_peak_v"
else
  echo "startup: error: the Q1 or reference measure did not run"
end
.endc
.end
