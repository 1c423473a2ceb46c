.. ----------------------------------------------------------------------------
.. datasheet.rst   balance-gain switched-capacitor stage, gains 2 and 4
.. ----------------------------------------------------------------------------

=====================================
balance-gain datasheet
=====================================

1. Description
==============

balance-gain is a fully differential switched-capacitor amplifier with a
gain of 2 on SKY130 (sky130A). It samples a ±0.5 V differential input in
phase φ1 and drives ±1 V differential into the sampling array of a 10-bit
SAR ADC in phase φ2, at 250 kS/s from one supply of 1.7 to 1.9 V. The pin
gain4 selects a gain of 4 instead, for a ±0.25 V input and the same output
range. The stage
is a flip-around amplifier with bottom-plate sampling onto MIM capacitors,
built around a folded-cascode OTA with wide-swing cascode mirrors. Its
common mode is held by switched-capacitor feedback, which draws no static
current. A transistor-level clock generator derives the non-overlapping
phases and the early phase of bottom-plate sampling from one bench clock,
and a latch of the kit's standard cells holds the gain setting. The whole
stage is delivered as one drawn macro, 159.7 um by 278.0 um, with its LEF
abstract (section 10).

2. Block diagram
================

The stage contains six blocks. bg_ota, bg_bias and bg_cmfb form bg_core,
the drawn core, and bg_gain_sync is the setting latch, placed and routed by
the kit's OpenROAD flow.

.. code-block:: text

            +------------------------------ bg_stage -------------------------------+
    inp --->|-+                                                                     |
    inn --->|-+-> bg_sampler ---- sump, sumn ----> bg_ota ---------------------+--->|---> outp
    vcm --->|-+   Cs, Cf1, Cf2, gates <--------- (Cf to the outputs in φ2) ----+--->|---> outn
            |          ^                            ^        ^                 |    |
            |          | φ1, φ1e, φ2, φ2f, φ2r      | biases | vcntl           |    |
    clk --->|----> bg_clocks --------------------+  |        |                 |    |
            |          ^ g4, g4b                 |  |        |                 |    |
  gain4 --->|----> bg_gain_sync <-- φ1 ----------+  |        |                 |    |
  rst_n --->|-------^                               |        |                 |    |
   iref --->|-----------------------------> bg_bias +---> bg_cmfb (Cc, Cr) <---+    |
            +-----------------------------------------------------------------------+

Each side has four equal 1 pF MIM units. Two form Cs, one is Cf1 and one is
Cf2. In φ1 all four take the input on their bottom plates, with their top
plates at vcm, and the outputs are shorted together. In φ2 Cs goes to vcm
and Cf1 closes the loop around the OTA. At gain 2 Cf2 joins Cf1 on φ2f, and
the output settles toward 4C/2C times the sampled input. At gain 4 Cf2 goes
to vcm with Cs on φ2r, and the output settles toward 4C/C times the input.
Both ratios come from equal units, so neither depends on the fringe of a
unit's edge. φ2f and φ2r are gated from φ2's own drive stage, so their edges
follow φ2's.

3. Pins
=======

The pins of bg_stage are listed below.

==========  =========  ====================  ============================================
Pin         Direction  Level                 Description
==========  =========  ====================  ============================================
vdd, vss    supply     1.7 to 1.9 V, 0 V     one supply for every block
inp, inn    input      0.9 V ± 0.25 V        differential input, sampled in φ1, ± 0.125 V at gain 4
outp, outn  output     0.4 to 1.4 V          differential output, valid at the end of φ2
vcm         input      0.9 V                 common-mode reference, no static current
iref        input      1 uA into the pin     reference current, drawn from vdd
clk         input      0 V or vdd            250 kHz, 50% duty; φ1 while clk is high
gain4       input      0 V or vdd            gain 4 when high, gain 2 when low (section 4)
rst_n       input      0 V or vdd            clears the setting to gain 2 while low; a sample whose φ1 falls after the release takes gain4 (section 4)
==========  =========  ====================  ============================================

The outputs are valid from 1.5 us after the falling edge of clk until its
rising edge. The SAR's sampling switch must open by the rising edge of clk,
because the outputs are shorted in φ1, which begins at least 5 ns after
that edge.

4. Gain setting
===============

The level of gain4 when φ1 falls sets the gain of the sample taken at that
fall, with no added cycle of latency. bg_gain_sync holds the setting in a
latch that is transparent while φ1 is high and holds from the fall of φ1
through φ2, so g4 and g4b move only while φ2 and both gated phases are low.
The first conversion after the clock starts in φ1 uses the pin. gain4 may
change at any time, and it needs no synchronism with clk.

φ1 falls 16.3 ns (ff_cold) to 29.8 ns (ss_hot) after the falling edge of
clk. At every corner the gain follows the rule for a pin change 1 ns before
and 1 ns after the fall of φ1 (gain_switch on the extracted blocks, in the
run that section 6 names). The latch takes the pin through a setup aperture
of under 1 ns ahead of that fall, which depends on the direction of the
change. A fall of gain4 0.5 ns before the fall of φ1 sets the current sample
at tt, ss_hot, ff_cold and ff_hot and misses it at ss_cold (aperture_gain of
gain_switch, the same run), and a rise 0.5 ns before it misses the current
sample at ss_hot and ss_cold. A change of gain4 from 15 ns to 31 ns after
the falling edge of clk therefore sets the gain of either the current
sample or the next one. A change before that window applies to the current
sample, and a change after it to the next.

While rst_n is low the setting is cleared to gain 2 (g4 low, g4b high),
whether the clock runs or is stopped in either phase, and gain4 is ignored.
The latch is transparent while φ1 is high, so a clear released before φ1
falls leaves that sample at the level of gain4 when φ1 falls, not at gain
2.
A clear asserted inside φ2 changes the conversion in progress, because Cf2
then moves from vcm to the output. With the clear 1 us before the end of φ2
the output of a +0.25 V sample at gain 4 reads within 0.24 mV of the gain-2
value (gain_switch, every corner, the same run). A clear later in φ2 leaves the output
between the two gains, and that sample must be discarded.

The latch was taken through the kit's stock OpenROAD flow (sky130hd) at the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a
5% derate. Its SDC places the capture of g4 and g4b 5 ns after the fall of
φ1, at the earliest rise of φ2. The table below gives the flow's figures
from the run that section 6 names.

==================================  ======================================================
Figure                              Value
==================================  ======================================================
Cells                               1 dlrtp_1 (latch with clear), 1 inv_1 (g4b), 4
                                    clkdlybuf4s15_1 (port buffers), 6 tap cells
Area of the cells                   68 um2, on a die of 13.34 um by 11.56 um
Setup slack at the slow corner      4.03 ns against 5 ns after the fall of φ1
Hold slack at the fast corner       5.34 ns, g4 held until φ2 falls
Route and antenna violations        0 and 0
==================================  ======================================================

φ1 drives the latch's gate directly, since a single sink takes no clock
tree. The die holds a grid of met1 rails alone, which the stage joins with
its own straps, and the pins are fixed where the stage's wires meet them
(section 10). The stage's benches simulate the routed netlist at transistor level
with the kit's cell netlists, the port buffers included.

5. Operating conditions
=======================

Every figure of section 6 holds over the conditions below.

=======================  ======================================================
Condition                Range
=======================  ======================================================
Supply                   1.7 to 1.9 V
Temperature              -20 to 85 C
Clock                    250 kHz, 50% duty, edges of 2 ns through 1 kOhm
Input                    ±0.5 V differential at gain 2 and ±0.25 V at gain 4, at 0.9 V common mode, through 2 kOhm
Setting pins             gain4 and rst_n at 0 V or vdd, edges of 2 ns through 1 kOhm
Load                     one MIM capacitor of 22.21 um square on each output, about 1 pF
Reference current        1 uA
=======================  ======================================================

The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V,
85 C), ff_cold (1.9 V, -20 C) and ff_hot (1.9 V, 85 C), with resistors and
capacitors high at ss and low at ff. The noise row runs at 85 C at each
corner.

6. Electrical characteristics
=============================

The first rows are those of the specification, the rest the project's own.
Source "extracted blocks" means that the stage benches simulate bg_core,
bg_sampler and bg_clocks from the capacitance extractions of their layouts
and the latch from its routed netlist, which signoff prints as the
"configured" netlist of every such row, with the routes between the blocks
as loads taken from the extraction of the whole macro (section 9). Source
"whole extraction" means the capacitance extraction of the whole macro, the
latch and every route included (section 10). Source "schematic" means the
sampler's gate cell from its schematic. Source "model" means a figure of the
real-number model of section 8, or a comparison of the model with those same
transistors. Source "flow" means the flow's own timing and reports of
section 4, and "logic bench" the Icarus bench of the latch around the model,
neither of which depends on a corner of the stage. A stretch row gates
nothing.

.. electrical table, generated by tools/datasheet.py

Every figure below comes from .ci/run on a clean clone of 4f328eb. Min and Max span every corner and mismatch sample, and Typ is the figure at tt where the run has exactly one, or the sigma of a statistical row. A row of the gain-4 setting stands in the G=4 columns beside its gain-2 counterpart. A row that holds for both settings has its figures in the G=2 columns, and its note gives the setting that its bench holds.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 6 6 6 6 6 6 6 9 14

   * - Row
     - Parameter
     - Limit
     - Min (G=2)
     - Typ (G=2)
     - Max (G=2)
     - Min (G=4)
     - Typ (G=4)
     - Max (G=4)
     - Unit
     - Source
     - Note
   * - ``function_tt``
     - Worst abs(Vod - 2 Vid) at the end of amplify over the input levels
     - ≤ 4
     - 0.412
     - 0.412
     - 0.412
     -
     -
     -
     - mV
     - extracted blocks
     - tt only; at gain 2
   * - ``function``, ``gain4_function``
     - Worst abs(Vod - 2 Vid) at the end of amplify over the input levels
     - ≤ 4
     - 0.384
     - 0.412
     - 0.515
     - 0.786
     - 0.893
     - 1.07
     - mV
     - extracted blocks
     -
   * - ``settling``, ``gain4_settling``
     - Differential output error 1.5 us after amplify starts
     - ≤ 0.1
     - 0
     -
     - 0.00134
     - 8.01e-5
     -
     - 0.0269
     - \%
     - extracted blocks
     -
   * - ``gain_error``, ``gain4_gain_error``
     - Closed-loop gain error from finite gain and capacitor ratio
     - ≤ 0.3
     - 0.0381
     - 0.0408
     - 0.0522
     - 0.0736
     - 0.0811
     - 0.0988
     - \%
     - extracted blocks
     -
   * - ``phase_margin``, ``gain4_phase_margin``
     - Differential loop phase margin at the amplify-phase feedback factor and load
     - ≥ 60
     - 78.9
     - 81.5
     - 86.3
     - 83.4
     - 84.9
     - 87.2
     - deg
     - extracted blocks
     -
   * - ``cm_phase_margin``
     - Common-mode feedback loop phase margin in the amplify phase
     - ≥ 45
     - 88.4
     - 88.9
     - 90.3
     -
     -
     -
     - deg
     - extracted blocks
     - at gain 2
   * - ``cm_startup``
     - Output common mode against 0.9 V after 50 clock cycles from either rail
     - ≤ 30
     - 2.62
     -
     - 5.57
     -
     -
     -
     - mV
     - extracted blocks
     - at gain 2
   * - ``offset_sigma``
     - Input-referred offset, untrimmed, sigma of 40 seeded mismatch samples at typical
     - ≤ 2
     -
     - 0.969
     -
     -
     -
     -
     - mV
     - extracted blocks
     - sigma of 40 samples; at gain 2
   * - ``noise``, ``gain4_noise``
     - Input-referred noise at 85 C
     - ≤ 150
     - 109
     - 114
     - 121
     - 86
     - 90.6
     - 96
     - uVrms
     - extracted blocks
     - at 85 C
   * - ``supply_current``
     - Average supply current with the clock generator and the reference
     - ≤ 27
     - 20.7
     - 20.7
     - 20.7
     -
     -
     -
     - uA
     - extracted blocks
     - tt only; at gain 2
   * - ``model_agreement``, ``model_gain4_agreement``
     - Model against transistors, differential output at the end of amplify over a set of input steps
     - ≤ 2
     - 0.00861
     - 0.012
     - 0.0216
     - 0.0682
     - 0.0726
     - 0.0943
     - mV
     - model
     -
   * - ``gain_switch``
     - Every sample within 4 mV of the gain that the pin's level at the fall of phi1 gives
     - ≤ 4
     -
     -
     -
     - 0.796
     - 0.86
     - 1.05
     - mV
     - extracted blocks
     -
   * - ``settling_500k``
     - Settling error 0.7 us after amplify starts at 500 kS/s
     - ≤ 0.1
     - 0.0082
     -
     - 0.844
     -
     -
     -
     - \%
     - extracted blocks
     - stretch, not met; at gain 2
   * - ``sfdr``
     - SFDR of the model for a full-scale sine at 250 kS/s
     - ≥ 66
     - 87.2
     - 96.1
     - 96.3
     -
     -
     -
     - dB
     - model
     - stretch; at gain 2
   * - ``phase_margin_core``
     - Differential phase margin of the core alone at the amplify-phase feedback factor and load
     - ≥ 60
     - 77.5
     - 79.6
     - 81.4
     -
     -
     -
     - deg
     - extracted blocks
     - at gain 2, the core alone
   * - ``function_stage``
     - Worst abs(Vod - 2 Vid) at the end of amplify over the input levels
     - ≤ 4
     - 0.473
     - 0.518
     - 0.614
     -
     -
     -
     - mV
     - whole extraction
     - at gain 2
   * - ``settling_stage``
     - Differential output error 1.5 us after amplify starts
     - ≤ 0.1
     - 0
     -
     - 0.00136
     -
     -
     -
     - \%
     - whole extraction
     - at gain 2
   * - ``gain_switch_stage``
     - Every sample within 4 mV of the gain that the pin's level at the fall of phi1 gives
     - ≤ 4
     -
     -
     -
     - 0.962
     - 1.03
     - 1.28
     - mV
     - whole extraction
     -
   * - ``input_gm``
     - Short-circuit transconductance of each side of the OTA in the amplify phase
     - ≥ 60
     - 71.1
     - 71.1
     - 71.1
     -
     -
     -
     - uS
     - extracted blocks
     - tt only; at gain 2
   * - ``gain_end``
     - OTA gain at Vod = -1 V and +1 V in the static amplify phase
     - ≥ 61
     - 62.8
     -
     - 74.7
     -
     -
     -
     - dB
     - extracted blocks
     - at gain 2
   * - ``gain_error_mismatch``, ``gain4_gain_error_mismatch``
     - Closed-loop gain error of every mismatch sample
     - ≤ 0.3
     - 0.0241
     -
     - 0.0559
     - 0.0553
     -
     - 0.122
     - \%
     - extracted blocks
     - 40 mismatch samples
   * - ``switch_resistance``
     - Highest on-resistance of any sampling gate from 0.4 V to 1.4 V
     - ≤ 10
     - 2.48
     - 3.66
     - 7.47
     -
     -
     -
     - kOhm
     - schematic
     -
   * - ``cm_phase_margin_sampling``
     - Common-mode loop phase margin in the sampling phase
     - ≥ 45
     - 85.4
     - 85.8
     - 86
     -
     -
     -
     - deg
     - extracted blocks
     - at gain 2
   * - ``start_state``
     - Output common mode 50 cycles after either rail against the start state of the short benches
     - ≤ 2
     - 0.0167
     -
     - 0.421
     -
     -
     -
     - mV
     - extracted blocks
     - at gain 2
   * - ``clock_gap``
     - Non-overlap of phi1 and phi2
     - 5 to 30
     - 9.2
     -
     - 23.4
     -
     -
     -
     - ns
     - extracted blocks
     - at gain 2 and 4
   * - ``clock_lead``
     - phi1e falls ahead of phi1
     - 3 to 10
     - 4.3
     - 5.8
     - 7.8
     -
     -
     -
     - ns
     - extracted blocks
     - at gain 2 and 4
   * - ``clock_edge``
     - Slowest 10 to 90% edge of the phases at the gates
     - ≤ 2
     - 0.814
     -
     - 1.35
     -
     -
     -
     - ns
     - extracted blocks
     - at gain 2 and 4
   * - ``output_hold``
     - Outputs held apart after the rising edge of clk
     - ≥ 5
     - 22.8
     -
     - 44.5
     -
     -
     -
     - ns
     - extracted blocks
     - at gain 2 and 4
   * - ``model_gain_match``, ``model_gain4_gain_match``
     - Gain error of the model against that of the transistors
     - ≤ 0.01
     - 2.8e-4
     - 2.8e-4
     - 0.00163
     - 0.00625
     - 0.00668
     - 0.00892
     - \%
     - model
     -
   * - ``model_agreement_fast``, ``model_gain4_agreement_fast``
     - Model against transistors at the end of amplify with a 1 MHz clock
     - ≤ 5
     - 0.257
     - 0.538
     - 1.58
     - 0.248
     - 0.248
     - 0.526
     - mV
     - model
     -
   * - ``model_offset``
     - Systematic input offset of the fitted model
     - ≤ 0.5
     - 0.00331
     - 0.00398
     - 0.00482
     -
     -
     -
     - mV
     - model
     - at gain 2
   * - ``model_gain_match_ss_hot``
     - model_gain_match at ss_hot
     - ≤ 0.01
     - 0.00163
     -
     - 0.00163
     -
     -
     -
     - \%
     - model
     - ss_hot only; at gain 2
   * - ``model_agreement_fast_ss_hot``
     - model_agreement_fast at ss_hot
     - ≤ 5
     - 0.257
     -
     - 0.257
     -
     -
     -
     - mV
     - model
     - ss_hot only; at gain 2
   * - ``model_offset_ff_hot``
     - model_offset at ff_hot
     - ≤ 0.5
     - 0.00482
     -
     - 0.00482
     -
     -
     -
     - mV
     - model
     - ff_hot only; at gain 2
   * - ``ratio``
     - Worst charge-gain error of either side against 2 and 4
     - ≤ 0.05
     - 0.00267
     - 0.00299
     - 0.00338
     -
     -
     -
     - \%
     - extracted blocks
     - at gain 2 and 4, the sampler alone
   * - ``clock_gap_block``
     - Every gap between phi1 and phi2
     - 5 to 30
     - 9.09
     -
     - 23.3
     -
     -
     -
     - ns
     - extracted blocks
     - at gain 2 and 4, the generator alone

The rows of the setting latch have no corner. They come from the flow's own slow and fast timing of the routed latch and from the latch's bench around the stage model, and Value is the worst figure of the run against the limit.

.. list-table::
   :header-rows: 1
   :widths: 18 42 8 8 7 10 14

   * - Row
     - Parameter
     - Limit
     - Value
     - Unit
     - Source
     - Note
   * - ``logic_route``
     - Violations left by the detailed router in the latch's final route
     - ≤ 0
     - 0
     - count
     - flow
     -
   * - ``logic_antenna``
     - Antenna violations of the latch's routed wires
     - ≤ 0
     - 0
     - count
     - flow
     -
   * - ``logic_setup_slack``
     - Worst setup slack at the slow corner with a 5% derate
     - ≥ 0
     - 4.03
     - ns
     - flow
     -
   * - ``logic_hold_slack``
     - Worst hold slack at the fast corner with a 5% derate
     - ≥ 0
     - 5.34
     - ns
     - flow
     -
   * - ``logic_bench``
     - Samples of the random bench whose gain breaks the rule of the pin's level at the fall of phi1
     - ≤ 0
     - 0
     - count
     - logic bench
     -
   * - ``logic_unknown``
     - Unknown g4 or g4b after the first clear
     - ≤ 0
     - 0
     - count
     - logic bench
     -
   * - ``logic_reset``
     - Clears with the clock stopped in either phase that leave an unknown output or a gain other than 2
     - ≤ 0
     - 0
     - count
     - logic bench
     -

.. end of electrical table

7. Typical curves
=================

Every curve below is drawn by tools/datasheet.py from the report of the run
that section 6 names, except the noise by device group, which comes from a
diagnostic run on the schematic (``make noise-groups CORNER=ff_cold``).

.. figure:: settling.png

   Full-scale steps of the transistor stage at ss_hot, the slow corner, with
   the fitted model. The right axis gives the error against the final value.

.. figure:: ota_gain.png

   OTA gain against the differential output in the static amplify phase, at
   each corner, from the model bench's headroom sweep.

.. figure:: noise_groups.png

   Input-referred noise of the amplify phase by group of devices, at ff and
   85 C, on the schematic. The sampled kT/C noise is not part of this plot.

.. figure:: model_agreement.png

   Model minus transistors at the end of the amplify phase over the input
   steps, at 250 kS/s and with a 1 MHz clock, at every corner.

.. figure:: model_spectrum.png

   Output spectrum of the model for a full-scale sine at 250 kS/s, 1024
   coherent samples at tt, with sampled noise.

8. Behavioural model
====================

model/bg_stage.sv is a real-number SystemVerilog model that runs in Icarus
Verilog. At each falling edge of clk it samples vs = Vin + Vos + n, with n
the sampled kT/C noise drawn from a seeded generator. T_START after that
edge the output leaves the shorted level 0 and moves toward G(v) vs, where

    G(v) = G0 / (1 + 1/(A(v) β)),  1/A(v) = (1/v) ∫₀ᵛ dv'/a(v'),

a(v) being the OTA's incremental gain at output v and A(v) the large-signal
gain that sets the settled value. The output moves at SR tanh(e/(SR τ)),
with e the error left, which is e/τ for small errors and never faster than
SR. The output holds at the rising edge of clk and returns to 0 after 5 ns.
The input g4 selects the gain-4 set of G0, β, τ, SR and T_START, and the
model reads it at every step of the amplify phase, as the stage takes the
setting from its latch throughout φ2.

The model bench (model/bench.py, bench ``model`` of the stage's
configuration) fits every parameter at each corner from simulations of the
same netlist that the other benches use, and writes them to one parameter
file, bg_params.svh, in the run folder of that corner.

===========  ==============================================  ==================================================
Parameter    Meaning                                         Fitted from
===========  ==============================================  ==================================================
GAIN_IDEAL   G0 = (Cs + Cf)/(Cf + Cx)                        Cs and Cf as evaluated at the corner, found by
                                                             their nets with the overlap beside each unit,
                                                             Cx the extracted coupling from sump to outp
BETA         β = (Cf + Cx)/(Cs + Cf + Cx + Cp)               the same, with Cp the rest of the summing node:
                                                             extracted capacitors, route load and input gates
A_COEF0..8   1/a(v) = Σ cₖ vᵏ                                the headroom sweep, 33 levels from -1 to +1 V
TAU, SLEW    settling and slew rate                          full-scale steps of the stage, 1.2 us windows
T_START      delay from the falling edge of clk              the same steps
VOS          systematic input offset                         the stage with zero input, third amplify phase
NOISE_RMS    input-referred sampled noise                    √(2kT(Cs + Cf + Cp))/(Cs + Cf)
GAIN4_IDEAL  G0 at gain 4, Cs of three units and Cf of one     the capacitor deck with Cf2 on the reference side
GAIN4_BETA   β at gain 4                                     the same
GAIN4_TAU,   settling, slew rate and start delay at gain 4   ±0.25 V steps of the stage at gain 4, 1.2 us
GAIN4_SLEW,                                                  windows
GAIN4_START
===========  ==============================================  ==================================================

The bench then runs the transistor stage and the model over the same twelve
input steps (+0.5, -0.5 and +0.5 V, 0 V, ±0.375, ±0.25, ±0.125 and ±0.4375
V), at 250 kS/s and with a 1 MHz clock, with the model's noise off and
reltol 1e-5 in the transistor decks. It prints the worst difference at the
end of the amplify phase, the gain error of both from the +0.5 V and -0.5 V
steps, the fitted offset, and two SFDR figures of the model for a
full-scale sine of 1024 samples and 101 periods: ``sfdr_db`` with its
sampled noise on, one seeded draw, which the sfdr row reads, and
``sfdr_distortion_db`` with the noise off, the distortion alone. The
bench ``model_gain4`` does the same at gain 4 with its own fit, over the same steps at half the input, and gains its own rows. The
gain-2 bench holds gain4 low and takes no gain-4 fit, so a fault in the
gain-2 fit cannot move the gain-4 rows. Each bench runs its six transistor
decks in parallel, one ngspice thread each. model/tb_bg_stage.sv is the model's self-checking Icarus
bench, which ``make test`` runs.

8.1 Spectrum
------------

``make spectrum`` puts a full-scale staircase sine of 64 samples and 7
periods through the stage on the extracted blocks (reltol 1e-5) at tt and
ss_hot in both settings, in one run at b4c8346, each level held through its
sampling phase, and the model fitted at the same corner through the same
record. The table gives the figures in dB. Beside them are the model
benches' two figures on the 1024-sample record, sfdr_db with noise (noise
on) and sfdr_distortion_db (distortion), from the run that section 6
names. The third harmonic is the largest spur in every case.

==============  ========  ==========  ===========  ===========  ================  ================
Setting and     Model,    Model,      SFDR,        SFDR,        HD3, transistors  HD5, transistors
corner          noise on  distortion  transistors  model        / model (dBc)     / model (dBc)
==============  ========  ==========  ===========  ===========  ================  ================
gain 2, tt      96.1      99.9        99.4         99.9         -99.4 / -99.9     -113.8 / -114.0
gain 2, ss_hot  87.2      88.4        87.7         88.4         -87.7 / -88.4     -95.9 / -96.8
gain 4, tt      90.1      93.9        93.5         93.9         -93.5 / -93.9     -107.6 / -108.0
gain 4, ss_hot  80.9      82.1        81.5         82.1         -81.5 / -82.1     -90.2 / -90.8
==============  ========  ==========  ===========  ===========  ================  ================

The noise lowers the printed sfdr_db by 1.2 dB to 3.8 dB against the
distortion alone, and at tt its largest spur can be a noise bin rather than
a harmonic. The model's third harmonic lies 0.42 dB to 0.69 dB below the
transistors', so its SFDR reads up to 0.69 dB high (balance-gain design
notes, section 7.7). The transistors' SFDR at ss_hot is 87.7 dB at gain 2
and 81.5 dB at gain 4, 21.7 dB and 15.5 dB above the 66 dB of the sfdr row,
which holds gain 2.

9. What was run and what was not
================================

The following was run for the figures of section 6:

- every row of the table at the five corners, with ``signoff run`` through
  ``make check``, the stage on the extracted core, sampler and clock
  generator, each drawn block alone in its own configuration (DRC in
  Magic and KLayout, LVS in netgen, extraction, and one row of its own),
  and the whole macro in its own (DRC, LVS with the latch inside, LEF,
  extraction, and function_stage, settling_stage and gain_switch_stage on
  the extraction of the whole);
- the offset and the mismatch gain error over 40 seeded mismatch samples at
  tt, capacitor mismatch included;
- the model fit and the comparison with the transistors at each corner, at
  gain 2 and at gain 4 in benches of their own;
- the setting latch through the stock OpenROAD flow with its timing at the
  slow and fast corners, and its Icarus bench with the reset test;
- the six planted faults of the stage and one each of the core, the
  sampler and the drawn macro, each of which must fail its check.

The following was not run, or is an estimate:

- Three transient rows run on the extraction of the whole macro. Every
  other row runs on the blocks extracted apart, with the routes between
  them (the summing nodes, the outputs, the phases, g4 and g4b) as loads in
  one include, taken from the whole extraction and rounded up, 3 fF to
  50 fF a net (balance-gain design notes, section 11.5), and with the
  summing-node part in the static benches as well. Coupling between routes
  is carried as load to ground in those rows.
- ngspice has no periodic noise analysis and its devices are silent in a
  transient. The noise row is a .noise estimate of the amplify phase, taken
  no lower than the analytic kT/C of the sampler's MIM devices, and the
  model carries the sampled kT/C noise alone.
- The extracted sampler's capacitors carry the overlap of each unit's
  metal4 over its metal3 plate, about 44 fF beside each 1 pF unit, although
  the kit's MIM model already holds the whole unit. The extracted
  capacitance therefore reads about 4.4% high and the extracted noise about
  2% low. The model counts the overlap with its unit, so its ratios and β
  are unchanged, and the analytic kT/C floor takes the MIM devices alone.
- The sfdr row reads the model's SFDR. The transistors' spectrum is a
  64-sample staircase record, run by ``make spectrum`` outside CI at tt and
  ss_hot (section 8.1), with the input held through each sampling phase, so
  the sampler's tracking of a continuous sine is not simulated.
- Mismatch runs at tt alone. A linear gradient across the sampler array
  is seen by no extraction. The arrangement that cancels it at first order
  is checked from the layout script's table of units.
- The crossings of the ranges (fast and hot at low supply, slow and cold at
  high supply, and passives against transistors) are run by ``make
  crossings`` outside CI, in both settings. Their figures are in
  balance-gain crossings, section 3, and the OTA gain at the ends of the
  swing misses the project's 61 dB at ff, 1.7 V and 85 C.
- Supply rejection and settling after a supply step were not simulated.
- The setting latch's timing is the flow's static timing at its slow and
  fast Liberty corners. Its layout is extracted only with the whole macro,
  and the benches on the blocks extracted apart simulate its routed netlist
  without wire parasitics.
- A pin change inside the latch's aperture is not simulated for
  metastability. The non-overlap gap after the fall of φ1 is left for it.

10. Layout
==========

The stage is delivered as one macro, bg_stage, drawn by layout/bg_stage.tcl
from the GDS of the drawn blocks and the flow's routed GDS of the setting
latch, with wires drawn by coordinates. ``make layout-bg_stage`` writes its
GDS and its LEF abstract, written by Magic, into build/layout. The sampler
sits over the core with the two differential axes on one line, and each
summing node crosses the channel between them on a route of its own,
about 35 um long, on metal4 between vss flanks over a vss metal3 plane.
The inputs, the outputs and vcm leave that channel on metal2 tracks to the
left edge, with vcm between the outputs and the inputs. The clock generator
and the latch sit under the core, and the phases rise beside the core to
the sampler's gate-row end, so no phase runs over the capacitor array. vss
enters on a metal4 strap along the left edge and vdd on one along the
right, with a metal4 strap over the generator's vdd rail. The stage has
zero DRC errors in Magic and KLayout, an LVS match in netgen against the
stage's netlist with the latch's routed netlist and the kit's cell
netlists, and a LEF that signoff checks against the layout, in the run
that section 6 names.

The table gives the outline and area of each block and of the whole, from
the LVS checks of the run that section 6 names, and the latch's from the
flow's die.

============  =====================  ==========  =================================================
Block         Outline                Area        Matching
============  =====================  ==========  =================================================
bg_core       110.1 um by 170.4 um   18,756 um2  input pair as a cross-coupled quad, PMOS sources and sinks in common centroids with end dummies, CMFB array mirrored about the differential axis
bg_sampler    156.6 um by 71.6 um    11,212 um2  twelve 1 pF units in two rows with end dummies, Cs on the centroid of Cf1 and Cf2 in each side, opposite Cf1 offsets, 17 gates of one cell in a row
bg_clocks     93.6 um by 12.5 um     1,167 um2   NMOS row below, PMOS row above, in the order of the netlist
bg_gain_sync  13.3 um by 11.6 um     154 um2     the flow's placement and routing, met1 rails alone, pins fixed by the project
bg_stage      159.7 um by 278.0 um   44,391 um2  the blocks above, with the summing-node routes shielded along their whole length
============  =====================  ==========  =================================================

The pins of the macro lie on its outline, as the LEF gives them. The table
was generated by tools/lef_pins.py from build/layout/bg_stage.lef as
``make layout-bg_stage`` wrote it at 4a8425e, and is in um from the
macro's lower-left corner.

=======  =====  ======  =============
Pin      Layer  Edge    Position
=======  =====  ======  =============
clk      met2   left    y = 4.980
iref     met2   left    y = 79.880
outp     met2   left    y = 197.380
outn     met2   left    y = 198.180
vcm      met2   left    y = 198.980
inn      met2   left    y = 199.780
inp      met2   left    y = 200.580
vss      met4   bottom  x = 1.400
gain4    met2   bottom  x = 113.730
rst_n    met2   bottom  x = 115.570
vdd      met4   bottom  x = 146.615
=======  =====  ======  =============

The table gives the three rows that run on the extraction of the whole
macro beside the same benches on the blocks extracted apart, as worst
figures over the five corners, in the run that section 6 names.

=================  ================  ===========  ==========
Row                Extracted blocks  Whole macro  Limit
=================  ================  ===========  ==========
function           0.52 mV           0.61 mV      4 mV
settling           0.0013%           0.0014%      0.1%
gain_switch        1.06 mV           1.28 mV      4 mV
=================  ================  ===========  ==========

The rows named with ``_stage`` in section 6 run on the extraction of the
whole macro, in which the routes between the blocks are extracted with the
blocks, and the other rows on the extraction of each drawn block apart,
with the routes between them as loads taken from that extraction and
rounded up (balance-gain design notes, section 11.5). The static benches
(loop, noise, headroom and the common-mode loops) take the core and the
sampler apart and run on the blocks' extractions alone. The latch's layout
is extracted only in the whole stage.

.. figure:: bg_stage_layout.png

   Layout of bg_stage, generated by tools/layout_png.py from the GDS that
   ``make layout-bg_stage`` writes. The sampler is at the top, the core in
   the middle and the clock generator with the latch at its right end at
   the bottom.

.. figure:: bg_core_layout.png

   Layout of bg_core, from the same generator and ``make layout``.

.. figure:: bg_sampler_layout.png

   Layout of bg_sampler, from the same generator.

.. figure:: bg_clocks_layout.png

   Layout of bg_clocks, from the same generator.
