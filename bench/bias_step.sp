* bias_step.sp    reference step response of the replica bias loop
.include circuit/gain_block.spice
.include bench/bench_models.spice

Vcc         vcc 0           {vdd}
Xen         en vcc          bench_enable

* ------------------------------------------------------------------------------
* Reference 100 uA, stepping to 110 uA in 2 ns at 5 us
* ------------------------------------------------------------------------------
Xref        iref            bench_reference_step edge=5u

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

* The old current is the mean over 3.9 us to 4.9 us, before the edge, and the
* new one the mean over 14 us to 15 us. Overshoot is the furthest excursion
* beyond the new current in the direction of the step, in % of the step and
* never below 0. Settling is the last time the choke current lies outside 2 %
* of the step around the new current, counted from the edge. Every measure is
* preset to a sentinel and checked, because a failed meas leaves its vector as
* it was, and a meas window past the end of the record reads zero without an
* error.
.control
tran 2n 15u 0 10n
let missing = -1e30
let old = missing
let new = missing
meas tran old avg i(Vsense) from=3.9u to=4.9u
meas tran new avg i(Vsense) from=14u to=15u
let measured = (old ne missing) and (new ne missing) and (vecmax(time) ge 15u)
if measured
  let step = new - old
  let after_edge = time ge 5u
  let beyond = (i(Vsense) - new) * step / abs(step) * after_edge
  let outside = abs(i(Vsense) - new) gt 0.02 * abs(step)
  let overshoot_pct = vecmax(beyond) / abs(step) * 100
  if overshoot_pct le 0
    let overshoot_pct = 0
  end
  let settle_us = (vecmax(time * outside) - 5u) * 1e6
  let step_pct = step / old * 100
  echo "overshoot_pct = $&overshoot_pct"
  echo "settle_us = $&settle_us"
  echo "step_pct = $&step_pct"
else
  echo "bias_step: error: a measure did not run or the record ends before 15 us"
end
.endc
.end
