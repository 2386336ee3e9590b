# Broadband Darlington-cascode gain block on IHP SG13G2

This IP is a 50 ohm RF gain block for the transmit chain of a multi-band
radio, placed between the mixer and the driver. It is a shunt-feedback
Darlington amplifier with a common-base cascode on the output device, which
removes the Miller multiplication of the output device's collector-base
capacitance and takes the output swing on a device whose base is held stiff.
The gain stage runs 50 emitters at 400 uA, near the top of the HBT's fT, and
its degeneration is half rsil and half rppd so that the gain moves little
with temperature. A scaled replica of the Darlington, whose follower base is
tied to its own output collector so that it is its own beta helper, turns a
100 uA reference into the bias. Its all-rsil ballast makes the output-stage
current rise with temperature. The follower's collector is fed through
185 ohm of rsil, whose drop grows with temperature as the Darlington's base
falls, so the follower's Vce at compression stays inside its rating fast and
hot. The collector feeds of the follower and its replica hang from an
sg13_hv PMOS header that ramps on over microseconds after the enable rises,
once the bias has settled, and opens first when it falls, so no HBT conducts
with its collector near the supply on an enable edge. An sg13_hv switch
removes every bias current when the enable is low, and opens the cascode
divider only after the gain stage is off. It runs from 2.5 V +/- 5 % over
-40 C to 85 C and draws 24 mA. The reference must be present before the
enable rises and while it is high.

```
            +---------------- Rf || Cf ------------------------+
            |                                                  |
  in ---+---+-- Cfb --+--> Darlington pair --> Cascode ---------+-- Rout --+--+-- out
        |             |    (Q1, Q2, Re, Cc1)   (Q3, divider, Cb3)          |  |
     RC damper        Rb                                           RC damper  bench choke to vcc
                      |
  iref -----------> Bias mirror (Q1r, Q2r, level shift, Rb copy)
  en -------------> Power switch: shunts the reference node, opens the divider foot
```

## 1. Results

The table gives every row of the specification as judged by
`signoff run signoff/gain_block.toml` (signoff 1.6c, 2026-12-24, on commit
5e5b7bcfdb). The whole amplifier is drawn as one cell, so every figure comes
from its extracted netlist (capacitance only), with the kit's device models,
at the five corners of the specification, except the model rows, which are
measured on the real-number model fitted on that netlist. Typical is the tt
corner, and worst is the worst of tt, ss_cold, ff_hot, ss_hot (slow, hot,
2.375 V) and skew_hot (slow HBTs against fast passives, hot, 2.375 V).

| Row | Limit | Typical | Worst | Worst at | Source | Status |
|-----|-------|---------|-------|----------|--------|--------|
| s21, S21 at 2 GHz | 11.0 to 14.0 dB | 12.59 dB | 11.65 dB | skew_hot | extracted | met |
| bandwidth, upper -3 dB frequency | at least 10 GHz | 13.51 GHz | 10.99 GHz | ss_hot | extracted | met |
| s11, 0.1 to 6 GHz | at most -10 dB | -16.95 dB | -12.75 dB | ss_hot | extracted | met |
| s22, 0.1 to 6 GHz | at most -10 dB | -16.07 dB | -10.72 dB | ss_hot | extracted | met |
| stability, mu and mu' from 10 MHz to 40 GHz | at least 1.05 | 1.115 | 1.097 | skew_hot | extracted | met |
| noise_figure at 2 GHz | at most 5.5 dB | 3.71 dB | 4.70 dB | skew_hot | extracted | met |
| oip3, two-tone, -20 dBm per tone | at least +13 dBm | +23.63 dBm | +21.16 dBm | skew_hot | extracted | met |
| p1db, output (stretch) | at least +5 dBm | +10.67 dBm | +9.43 dBm | skew_hot | extracted | met |
| vce_follower, Q1 peak at P1dB (reported) | at most 1.4 V | 1.18 V | 1.32 V | ff_hot | extracted | met |
| vce_gain, Q2 peak at P1dB (reported) | at most 1.4 V | 1.19 V | 1.36 V | ff_hot | extracted | met |
| vce_cascode, Q3 peak at P1dB (reported) | at most 3.8 V | 2.37 V | 2.45 V | ss_cold | extracted | met |
| vce_replica_follower, Q1r peak (reported) | at most 1.4 V | 0.89 V | 1.12 V | ff_hot | extracted | met |
| vce_replica_output, Q2r peak (reported) | at most 1.4 V | 0.71 V | 0.75 V | ss_cold | extracted | met |
| dc_power, enabled | at most 95 mW | 60.7 mW | | tt only | extracted | met |
| reference_headroom, slow and cold | at most 2.125 V | | 1.902 V | ss_cold only | extracted | met |
| bias_spread, sigma/mean of 30 mismatch samples (reported) | none | 3.5 % | | tt | extracted | measured |
| function_typical, transient gain at 2 GHz | 11.0 to 14.0 dB | 12.59 dB | | tt only | extracted | met |
| function, transient gain at 2 GHz | 11.0 to 14.0 dB | 12.59 dB | 11.64 dB | skew_hot | extracted | met |
| power_down, vcc current with the enable low | at most 10 uA | 0.008 uA | 0.025 uA | ss_hot | extracted | met |
| startup, enable to 2 % of the output current | at most 10 us | 1.60 us | 2.07 us | ss_hot | extracted | met |
| model_oip3, model OIP3 against the transistor two-tone | at most 2.0 dB | 0.93 dB | 1.46 dB | ss_cold | model | met |

The project adds rows of its own to the same run. They are judged like the
specification's, and the reported ones gate nothing. The table gives their
figures from the same run.

| Row | Limit | Typical | Worst | Worst at | Status |
|-----|-------|---------|-------|----------|--------|
| s21_mismatch, S21 in each of 30 mismatch samples | 11.0 to 14.0 dB | | 12.52 to 12.73 dB | tt | met |
| stability_mismatch, mu in each of 30 mismatch samples | at least 1.05 | | 1.111 | tt | met |
| stability_inductance, mu to 40 GHz with the drawn paths' inductance and the input routes | at least 1.05 | 1.079 | 1.062 | skew_hot | met |
| stability_100g, mu to 100 GHz with the same parasitics | at least 1.05 | 1.064 | 1.054 | ff_hot | met |
| noise_figure_routes, noise figure at 2 GHz with the input routes' resistance | at most 5.5 dB | 3.80 dB | 4.79 dB | skew_hot | met |
| bias_loop_margin, replica loop phase margin from a loop-break | at least 45 deg | 116.6 deg | 109.7 deg | ss_cold | met |
| bias_loop_crossover, replica loop unity-gain frequency | at most 10 MHz | 5.02 MHz | 5.86 MHz | ss_cold | met |
| bias_settling, 10 % reference step | at most 3 us | 0.98 us | 1.32 us | ss_hot | met |
| bias_overshoot, 10 % reference step | at most 10 % | 0.0001 % | 0.0001 % | tt | met |
| startup_final, settled current against an amplifier enabled throughout | at most 1 % | 0 % | 0 % | every corner | met |
| startup_follower, enable to Vce1 within 2 % of its settled value | at most 10 us | 0.79 us | 2.45 us | ss_cold | met |
| startup_reference_peak, reference node after the enable | at most 2.125 V | 1.780 V | 2.046 V | ss_cold | met |
| edge_rise_q1, edge_fall_q1, Q1 over the enable edges above 0.1 mA | at most 1.4 V | 0.84 V, 0.79 V | 1.24 V, 0.94 V | ff_hot, ff_hot | met |
| edge_rise_q2, edge_fall_q2, Q2 above 0.1 mA | at most 1.4 V | 1.17 V, 1.15 V | 1.35 V, 1.35 V | ff_hot, ff_hot | met |
| edge_rise_q1r, edge_fall_q1r, Q1r above 5 uA | at most 1.4 V | 0.88 V, 0.98 V | 1.14 V, 1.23 V | ff_hot, ff_hot | met |
| edge_rise_q2r, edge_fall_q2r, Q2r above 5 uA | at most 1.4 V | 1.05 V, 0.77 V | 1.12 V, 0.82 V | ss_cold, ss_cold | met |
| edge_rise_q3, edge_fall_q3, Q3 above 0.1 mA | at most 3.8 V | 1.37 V, 2.07 V | 1.43 V, 2.10 V | ss_cold, ss_cold | met |
| edge_q3_base, Q3 reversed base current in fifteenths of the divider current | at most 1.0 | 0.66 | 0.75 | ff_hot | met |
| mos_stress_edges, sg13_hv MOS largest Vgs, Vds or Vgd over the edges | at most 3.0 V | 2.56 V | 2.67 V | ff_hot | met |
| mos_junction_edges, sg13_hv MOS drain or source to bulk (reported) | at most 1.6 V | 2.56 V | 2.67 V | ff_hot | missed, reported |
| dip_q1 to dip_q2r, worst HBT of Q1, Q2, Q1r and Q2r in a 1 us supply dip with the enable held high | at most 1.4 V | | 1.14 V (dip_q1r) | ff_hot | met |
| dip_q3, Q3 in the dip | at most 3.8 V | 1.84 V | 1.87 V | ss_cold | met |
| dip_q3_base, Q3 reversed base current in the dip | at most 1.0 | 0.34 | 0.49 | ff_hot | met |
| mos_stress_dip, sg13_hv MOS in the dip | at most 3.0 V | 2.57 V | 2.63 V | ff_hot | met |
| loss_q1, Q1 with the reference removed while enabled | at most 1.4 V | 1.57 V | 1.68 V | skew_hot | missed, pending |
| loss_q1r, Q1r with the reference removed while enabled | at most 1.4 V | 1.61 V | 1.75 V | ss_hot | missed, pending |
| loss_q2, loss_q2r, loss_q3, the other HBTs in the same case | at most 1.4 V, 1.4 V, 3.8 V | | 1.35 V, 0.82 V, 1.54 V | ff_hot, ss_cold, ss_cold | met |
| vbc_follower, Q1 forward Vbc settled (reported) | at most 0.3 V | 0.02 V | 0.26 V | ss_hot | met |
| vce_off_gain, Q2 with the enable low (reported) | at most 3.8 V | 2.08 V | 2.34 V | ff_hot | met |
| vce_off_cascode, Q3 with the enable low (reported) | at most 1.4 V | 0.42 V | 0.57 V | ss_cold | met |
| model_gain, model gain at 2 GHz in Icarus | 11.0 to 14.0 dB | 12.67 dB | 11.77 dB | skew_hot | met |
| density_rf, Rf (rppd) RMS at P1dB | at most 1.2 mA/um | 0.99 | 1.12 | ff_hot | met |
| density_rout, Rout (rsil) | at most 2.0 mA/um | 1.40 | 1.45 | ff_hot | met |
| density_ballast, worst Q2 ballast (rsil) | at most 2.0 mA/um | 1.76 | 1.84 | ff_hot | met |
| density_r1, R1 (rppd) | at most 1.2 mA/um | 1.01 | 1.04 | ff_hot | met |
| density_rc1, Rc1 (rsil) | at most 2.0 mA/um | 1.32 | 1.37 | skew_hot | met |
| q3_base_p1db, signed average Q3 base current at the p1db step nearest P1dB, in fifteenths of the divider current | -1.0 to 1.0 | 2.60 | 4.53 | ss_hot | missed, pending |

Four planted faults are patches that the faults check applies to a copy of
the project, and each must turn a passing item into a failing one.

| Fault | Slip | Caught by |
|-------|------|-----------|
| cascode_divider_swapped | Rtop and Rbot lengths exchanged in the circuit and the layout script | s21 |
| feedback_resistor_half | Rf drawn at half its length in the circuit and the layout script | model_gain, on the model fitted on the faulty layout |
| model_cubic_on_output | the model's cubic term taken on the amplified signal | model_oip3 |
| cc1_via_missing | a via stack missing at Cc1 in the layout script | lvs, in the layout configuration |

The drawn amplifier has a configuration of its own,
`signoff/gain_block_layout.toml`, which ends SIGNOFF PASS. The drawn cell
has no violation of the kit's main DRC rule deck, LVS matches 68 devices and
6 ports, extraction gives 1580 fF of wiring, and S21 runs from 11.65 dB
(skew_hot) to 13.24 dB (ss_cold). The density rules were not run, because
the cell is an IP block whose metal fill is done at chip level. The sign-off
command runs no antenna rules, so `make antenna`, part of `make test`, runs
the kit's antenna deck on the cell (31 rules, no violation) and the item
stands in the pending list with a reason that starts with 'tool:'. The
drawn area is 62,508 um2 (339.9 um by 183.9 um) and does not bind. The
picture below is made by `make layout-png` from the GDS that `make layout`
draws.

![Layout of the gain block](doc/layout.png)

The layout configuration ends SIGNOFF PASS. The main configuration ends
SIGNOFF OPEN, because three rows of the project's own are missed and stand
in `signoff/pending` with their figures, each after three recorded
attempts. With the reference removed while the enable is high, Q1 and Q1r
hold themselves on by avalanche at up to 1.68 V and 1.75 V, because the
collector header follows the enable and not the reference (design notes,
entry 28), so the datasheet makes the order of reference and enable an
operating condition. At compression Q3 saturates and draws a forward base
current of up to 4.5 fifteenths of the divider current (ss_hot), which a
stiffer divider only deepens (design notes, entry 30). Every row of the
specification is met, and every HBT stays inside its rating at compression,
on both enable edges and in a supply dip. `.ci/run` on a clean clone with
an empty HOME took 38 minutes on 8 cores, over the 30 minutes that CI aims
at. The main configuration's rows took 20 minutes and its faults check
16 minutes, because two planted faults rerun the model bench at five
corners. The datasheet, `doc/datasheet.rst`, gives
every figure with its source and run, the curves, the reliability figures,
the layout and the model. The real-number model is `model/gain_block_model.sv`,
and its 32-tone dynamic range is in `doc/multitone.rst`. The S-parameters of
the extracted amplifier at tt and at the worst corner for match and
bandwidth are `doc/gain_block_tt.s2p` and `doc/gain_block_ss_hot.s2p`. The
range crossings are in `doc/crossings.rst`, made by `make crossings` on the
extracted netlist. The design review and its findings are in
`doc/design_review.rst`, and each design failure met is in
`doc/design_notes.rst`.

## 2. Blocks

Each block is one hand-written SPICE subcircuit in `circuit/`, built from
the kit's devices only, as listed below.

| Block | File | Function |
|-------|------|----------|
| Darlington pair | `circuit/darlington_pair.spice` | Q1 follower (20 emitters) with its 185 ohm rsil collector feed from the header, Q2 gain stage (50 emitters, rsil ballasts and a shared rppd), Q1 collector bypass and snubber |
| Cascode | `circuit/cascode.spice` | Q3 (20 emitters), rppd divider at 0.75 vcc, two 10 pF base bypass plates and a snubber at each Q3 base |
| Feedback | `circuit/feedback.spice` | Rf (270 ohm, 4 um wide) with 5 fF in parallel, 16.5 pF Cfb, 6.4 ohm Rout, RC dampers at both ports |
| Bias mirror | `circuit/bias_mirror.spice` | replica Q1r and Q2r, all-rsil replica ballast, an sg13_hv NMOS level shift gated by the Q1r base, Rb and its scaled copy, loop compensation |
| Power switch | `circuit/power_switch.spice` | sg13_hv enable inverters, weak reference shunt, delayed-off enable for the divider foot switch, and the PMOS header that feeds the follower collectors (feed), with its gate ramp and a weak pull-down on feed |
| Top | `circuit/gain_block.spice` | the five blocks |

The layout is drawn by `layout/gain_block.py`, one KLayout Python script on
the kit's PCells. The signal path (Darlington pair, cascode, feedback) and
the bias (replica and power switch) are drawn by two functions, each from an
origin of its own. Every HBT has one orientation. Q2 is one row with its
ballasts and Re2 right under it, its collector feed and its base line (e1)
both taken from the centre, and the Q1 bases are strapped from the middle of
the pair. Q2r sits at the end of the Q2 row, about 35 um from the Q3 devices,
with Re2r beside the ballasts. Each Cb3 plate and snubber lies beside its
Q3, and the Cfb bottom plate is on the pad side. The script refuses to draw
a current-carrying strap or via set that breaks the kit's current-density
rule. Capacitors above
the kit's largest MIM device are drawn as two plates in parallel.

The top cell `gain_block` has the ports below.

| Port | Direction | Function |
|------|-----------|----------|
| in | input | RF input, DC coupled at the core, sits at the collector voltage |
| out | output | RF output, fed from vcc through the off-chip choke |
| iref | input | 100 uA reference current, sunk by the replica; present before en rises and while en is high |
| en | input | high enables the amplifier; driven through 1 kohm with 1 ns edges, for which the edge ratings hold |
| vcc | supply | 2.375 V to 2.625 V |
| gnd | supply | ground and substrate |

## 3. Use

The project needs `signoff`, the project's sign-off command, together with
ngspice, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT` and Python 3
with numpy, pytest, klayout, matplotlib, pillow and scikit-rf (pinned in
`requirements.txt`). The layout script runs in
`$PYTHON_EXE`, or in `python3` where that is unset. The last line of a `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

Two commands do the whole set-up and work on a fresh machine:

| Command | What it does |
|---------|--------------|
| `make sim` | installs the Python packages, draws the layout, simulates the extracted amplifier at the typical corner (S-parameters, noise, transient gain, bias) and prints its main figures |
| `make test` | installs the Python packages, runs the pytest checks, draws the layout, runs the kit's antenna deck on it (`make antenna`), then `signoff run` whole on every configuration in `signoff/` |

`make sim CORNER=ss_cold` runs the same benches at another corner. CI runs
`.ci/run`, which installs what it uses and calls `make test`. `make layout`
writes `build/layout/gain_block.gds` and runs as part of both commands.
The targets below are kept out of CI. Each one runs its own simulations
afresh and writes what it keeps in `doc/`.

| Command | What it writes |
|---------|----------------|
| `make layout-png` | `doc/layout.png` from the GDS |
| `make crossings` | the shortest benches at the range crossings, `doc/crossings.rst` |
| `make multitone` | the model fitted at tt and skew_hot driven with 32 tones, `doc/multitone.rst` and `doc/multitone.png` |
| `make touchstone` | a `.s2p` file of the extracted amplifier at each corner in `build/touchstone/`, the tt and ss_hot files in `doc/` |
| `make plots` | the datasheet's curves, `doc/plot_*.png` |
| `make datasheet` | a whole `signoff run` of the main configuration, then the generated tables of `doc/datasheet.rst` |

## 4. Files

The table gives what each folder of the project holds.

| Folder | Contents |
|--------|----------|
| `circuit/` | one subcircuit a file |
| `layout/` | layout script and its picture script |
| `model/` | real-number SystemVerilog model and the testbench that plays sampled records through it |
| `bench/` | ngspice testbenches, the bench-model include, and the inductance, loop-gain and model command benches |
| `measure/` | S-parameter, two-tone, compression, odd-order fit, model-fit, single-tone and loop-gain measurements, the Icarus runner, and the extracted-netlist reader of the command benches |
| `scripts/` | generators of the 32-tone record, the Touchstone files, the datasheet's curves and tables |
| `signoff/` | configurations, copies of the locked limits, pending list |
| `doc/` | datasheet, design review, design notes, crossings table, 32-tone record, Touchstone files and pictures |
| `tests/` | pytest checks, `cases/` with the project's test inputs, `faults/` with the planted faults, the crossings configuration and its table generator |
