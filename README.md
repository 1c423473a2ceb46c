# balance-gain

balance-gain is a fully differential switched-capacitor amplifier with a gain
of 2 on SKY130 (sky130A). It samples a ±0.5 V differential input in phase φ1
and drives ±1 V differential into the sampling array of a 10-bit SAR ADC in
phase φ2, at 250 kS/s from a 1.7 to 1.9 V supply, over -20 to 85 C. The stage
is a flip-around amplifier built around a folded-cascode OTA with wide-swing
cascodes, and its common mode is held by switched-capacitor feedback that
draws no static current. Every block is a hand-written SPICE subcircuit of
the kit's devices.

```
          +------------------------------ bg_stage -------------------------------+
  inp --->|-+                                                                     |
  inn --->|-+-> bg_sampler ---- sump, sumn ----> bg_ota ---------------------+--->|---> outp
  vcm --->|-+   Cs, Cf and gates <------------- (Cf to the outputs in φ2) ---+--->|---> outn
          |          ^                            ^        ^                 |    |
          |          | φ1, φ1e, φ2                | biases | vcntl           |    |
  clk --->|----> bg_clocks --------------------+  |        |                 |    |
 iref --->|-----------------------------> bg_bias +---> bg_cmfb (Cc, Cr) <---+    |
          +-----------------------------------------------------------------------+
```

bg_ota, bg_bias and bg_cmfb together form bg_core, the part that will be drawn.

## 1. Results

The table gives each row of the specification and the project's own rows,
with the worst figure over the corners. Every figure comes from one run of
`make check` (`signoff run signoff/balance_gain.toml`) on the schematic, with
estimated wire loads and no layout. Corners are tt (1.8 V, 27 C), ss_cold
(1.7 V, -20 C), ss_hot (1.7 V, 85 C), ff_cold (1.9 V, -20 C) and ff_hot
(1.9 V, 85 C), with passives high at ss and low at ff.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| function_tt, abs(Vod - 2 Vid) at the end of φ2 | at most 4 mV | 0.48 mV | tt | schematic |
| function, the same at every corner | at most 4 mV | 0.61 mV | ss_hot | schematic |
| settling, 1.5 us into φ2, ±0.5 V steps | at most 0.1 % | 0.00023 % | ff_cold | schematic |
| gain_error | at most 0.3 % | 0.058 % | ss_hot | schematic |
| phase_margin, differential loop | at least 60 deg | 83.3 deg | ff_cold | schematic |
| cm_phase_margin, common-mode loop | at least 45 deg | 88.7 deg | ff_cold | schematic |
| cm_startup, 50 cycles from either rail | at most 30 mV | 4.0 mV | ff_hot | schematic |
| offset_sigma, 40 seeded samples | at most 2 mV | 1.40 mV | tt | schematic |
| noise at 85 C, a .noise estimate over both phases | at most 150 uVrms | 144.3 uVrms | ff | schematic |
| supply_current, 250 kS/s | at most 27 uA | 20.3 uA | tt | schematic |
| model_agreement | at most 2 mV | not built | | model |
| settling_500k (stretch), 0.7 us into φ2 | at most 0.1 % | 0.058 % | ss_hot | schematic |
| sfdr (stretch) | at least 66 dB | not built | | model |
| input_gm, each input device | at least 60 uS | 71.8 uS | tt | schematic |
| switch_resistance, 0.4 to 1.4 V | at most 10 kOhm | 7.47 kOhm | ss_cold | schematic |
| start_state, 50 cycles against the short start | at most 2 mV | 0.50 mV | ff_hot | schematic |
| clock_gap, φ1 and φ2 apart | 5 to 30 ns | 8.7 to 17.5 ns | ff_cold, ss_hot | schematic |
| clock_lead, φ1e ahead of φ1 | 3 to 10 ns | 4.1 to 7.5 ns | ff_cold, ss_hot | schematic |
| clock_edge, into the estimated gate load | at most 2 ns | 1.27 ns | ss_cold | schematic |
| output_hold, after the rising edge of clk | at least 5 ns | 19.6 ns | ff_cold | schematic |

The model, the layout of bg_core and the rows on its extracted netlist are not
built yet, so nothing here comes from a model or an extraction. The open
items are listed in signoff/pending, which `make check` prints.

## 2. Ports

The ports of bg_stage are listed below.

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, 0 V | one supply for every block |
| inp, inn | input | 0.9 V ± 0.25 V | differential input, sampled in φ1 |
| outp, outn | output | 0.4 to 1.4 V | differential output, 1 pF of MIM each |
| vcm | input | 0.9 V | common-mode reference |
| iref | input | 1 uA into the pin | reference current, drawn from vdd |
| clk | input | 0 V or vdd | 250 kHz, 50% duty; φ1 follows clk high, φ2 clk low |

The outputs are valid from 1.5 us after the falling edge of clk until its
rising edge. The SAR's sampling switch must be open by the rising edge of
clk, because the outputs are shorted in φ1, which starts at least 5 ns after
that edge (19.6 ns at ff_cold).

## 3. Use

The project needs `signoff`, the sign-off tool of this flow, with ngspice and
the sky130A kit under `PDK_ROOT`. Only a run whose last line reads
SIGNOFF PASS is signed off. While rows stay in signoff/pending, the run ends
in SIGNOFF OPEN.

Two commands do all the set-up (tools/setup.sh installs the Debian packages
that are missing) and then run:

```
make demo     # the whole stage at tt over seven input samples, Vod at the end of each φ2
make check    # the test command: signoff run on every configuration in signoff/
```

`make demo` prints vod0 to vod6 for inputs of +0.5, -0.5, +0.333, -0.333,
+0.167, -0.167 and 0 V, and error_mv, the worst abs(Vod - 2 Vid). There is no
Python measurement code yet, so `make check` runs no pytest. Further targets:
`make sim BENCH=noise CORNER=ff_hot` runs one bench at one corner,
`make record-start` repeats the start-state record of the design review, and
`make gmid` prints the gm/Id table behind the budgets.

## 4. Contents

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: bg_ota, bg_bias, bg_cmfb, bg_core, bg_sampler, bg_clocks, bg_stage |
| benches/ | ngspice decks, one for each row, and the shared fixtures stage.inc, start.inc, short_start.inc, steps.inc and amplify.inc |
| char/ | the gm/Id deck of `make gmid` |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/faults/ | the planted faults, each a patch that signoff applies to a copy |
| doc/ | budgets, design review and design notes |
