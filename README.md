# Broadband Darlington-cascode gain block on IHP SG13G2

This IP is a 50 ohm RF gain block for the transmit chain of a multi-band
radio, placed between the mixer and the driver. It is a shunt-feedback
Darlington amplifier with a common-base cascode on the output device, which
removes the Miller multiplication of the output device's collector-base
capacitance and takes the output swing on a device whose base is held stiff.
A scaled replica of the Darlington, whose follower base is tied to its own
output collector so that it is its own beta helper, turns a 100 uA reference
into the bias. An sg13_hv switch removes every bias current when the enable
is low. It runs from 2.5 V +/- 5 % over -40 C to 85 C and draws 25 mA.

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
`signoff run signoff/gain_block.toml` (signoff 1.6c, 2026-12-23). Every
figure comes from the schematic netlists with estimated wire loads. No layout
exists yet, so nothing here is from an extracted layout, and no model has been
built. Worst is the worst of the tt, ss_cold and ff_hot corners.

| Row | Limit | Typical | Worst | Worst at | Source | Status |
|-----|-------|---------|-------|----------|--------|--------|
| s21, S21 at 2 GHz | 11.0 to 14.0 dB | 12.25 dB | 11.49 dB | ff_hot | schematic | met |
| bandwidth, upper -3 dB frequency | at least 10 GHz | 14.57 GHz | 13.16 GHz | ss_cold | schematic | met |
| s11, 0.1 to 6 GHz | at most -10 dB | -19.33 dB | -19.33 dB | tt | schematic | met |
| s22, 0.1 to 6 GHz | at most -10 dB | -12.48 dB | -12.48 dB | tt | schematic | met |
| stability, mu and mu' from 10 MHz to 40 GHz | at least 1.05 | 1.166 | 1.158 | ff_hot | schematic | met |
| noise_figure at 2 GHz | at most 5.5 dB | 4.21 dB | 4.76 dB | ff_hot | schematic | met |
| oip3, two-tone, -20 dBm per tone | at least +13 dBm | +23.94 dBm | +23.43 dBm | ff_hot | schematic | met |
| p1db, output (stretch) | at least +5 dBm | +10.60 dBm | +10.60 dBm | tt | schematic | met |
| vce_follower, Q1 peak at P1dB (reported) | at most 1.4 V | 1.40 V | 1.71 V | ff_hot | schematic | missed at ff_hot |
| vce_gain, Q2 peak at P1dB (reported) | at most 1.4 V | 1.20 V | 1.36 V | ff_hot | schematic | met |
| vce_cascode, Q3 peak at P1dB (reported) | at most 3.8 V | 2.37 V | 2.55 V | ss_cold | schematic | met |
| vce_replica_follower, Q1r peak (reported) | at most 1.4 V | 1.02 V | 1.24 V | ff_hot | schematic | met |
| vce_replica_output, Q2r peak (reported) | at most 1.4 V | 1.13 V | 1.22 V | ss_cold | schematic | met |
| dc_power, enabled | at most 95 mW | 63.3 mW | | tt only | schematic | met |
| reference_headroom, slow and cold | at most 2.125 V | | 1.915 V | ss_cold only | schematic | met |
| bias_spread, sigma/mean of 30 mismatch samples (reported) | none | 3.3 % | | tt | schematic | measured |
| function_typical, transient gain at 2 GHz | 11.0 to 14.0 dB | 12.25 dB | | tt only | schematic | met |
| function, transient gain at 2 GHz | 11.0 to 14.0 dB | 12.25 dB | 11.48 dB | ff_hot | schematic | met |
| power_down, vcc current with the enable low | at most 10 uA | 0.023 uA | 0.037 uA | ss_cold | schematic | met |
| startup, enable to 2 % of the output current | at most 10 us | 1.53 us | 1.76 us | ss_cold | schematic | met |
| model_oip3, model against transistors | at most 2.0 dB | | | | model | not built |

The run ends SIGNOFF OPEN. Every item that fails or is not built yet stands
in `signoff/pending` with its reason: the model and its row, the 32-tone
model bench, the layout with its DRC, LVS and extracted configuration, the
datasheet, the model and layout faults, the range crossings, and the
vce_follower row missed at the fast hot corner.

## 2. Blocks

Each block is one hand-written SPICE subcircuit in `circuit/`, built from
the kit's devices only.

| Block | File | Function |
|-------|------|----------|
| Darlington pair | `circuit/darlington_pair.spice` | Q1 follower (10 emitters), Q2 gain stage (200 emitters with rsil ballast), Q1 collector bypass |
| Cascode | `circuit/cascode.spice` | Q3 (40 emitters), rppd divider at 0.75 vcc, 20 pF base bypass |
| Feedback | `circuit/feedback.spice` | Rf with 20 fF in parallel, 14 pF Cfb, 10 ohm Rout, RC dampers at both ports |
| Bias mirror | `circuit/bias_mirror.spice` | replica Q1r and Q2r, level shift, Rb and its scaled copy, loop compensation |
| Power switch | `circuit/power_switch.spice` | sg13_hv inverter, reference shunt and divider foot switch |
| Top | `circuit/gain_block.spice` | the five blocks and the estimated wire loads, Cfb bottom plate included |

The top cell `gain_block` has the ports below.

| Port | Direction | Function |
|------|-----------|----------|
| in | input | RF input, DC coupled at the core, sits at the collector voltage |
| out | output | RF output, fed from vcc through the off-chip choke |
| iref | input | 100 uA reference current, sunk by the replica |
| en | input | high enables the amplifier |
| vcc | supply | 2.375 V to 2.625 V |
| gnd | supply | ground and substrate |

## 3. Use

The project needs `signoff`, the project's sign-off command, together with
ngspice, the IHP SG13G2 PDK under `$PDK_ROOT` and Python 3 with numpy and
pytest (pinned in `requirements.txt`). The last line of a `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

Two commands do the whole set-up and work on a fresh machine:

| Command | What it does |
|---------|--------------|
| `make sim` | installs the Python packages, simulates the amplifier at the typical corner (S-parameters, noise, transient gain, bias) and prints its main figures |
| `make test` | installs the Python packages, runs the pytest checks of the measurements, then `signoff run` whole on every configuration in `signoff/` |

`make sim CORNER=ss_cold` runs the same benches at another corner. CI runs
`.ci/run`, which installs what it uses and calls `make test`.

## 4. Files

| Folder | Contents |
|--------|----------|
| `circuit/` | one subcircuit a file |
| `bench/` | ngspice testbenches and the bench-model include |
| `measure/` | S-parameter, two-tone, compression and single-tone measurements |
| `signoff/` | configuration, copy of the locked limits, pending list |
| `doc/` | design review and design notes |
| `tests/` | pytest checks of the measurements, `faults/` with the planted faults |
