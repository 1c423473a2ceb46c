sampler gate on-resistance
* ----------------------------------------------------------------------------
* switch.sp   on-resistance of each sampler gate
* ----------------------------------------------------------------------------

.include ../cells/bg_sampler.spice

* supply and gate drive
vsupply vdd   0 {vdd}
von     on    0 {vdd}
vonb    onb   0 0
vlevel  level 0 0.9

* gates under test
* Each far terminal sits 10 mV above the shared level, so the current through
* its step source gives the on-resistance.
xinput     level input     on onb vdd 0 bg_gate
xsumming   level summing   on onb vdd 0 bg_gate
xreference level reference on onb vdd 0 bg_gate
xfeedback  level feedback  on onb vdd 0 bg_gate
xshort     level short     on onb vdd 0 bg_gate
vinput     input     level 0.01
vsumming   summing   level 0.01
vreference reference level 0.01
vfeedback  feedback  level 0.01
vshort     short     level 0.01

.dc vlevel 0.4 1.4 0.01

.control
run

* highest on-resistance in kOhm
let ron_input_kohm     = vecmax(0.01 / abs(i(vinput)))     / 1000
let ron_summing_kohm   = vecmax(0.01 / abs(i(vsumming)))   / 1000
let ron_reference_kohm = vecmax(0.01 / abs(i(vreference))) / 1000
let ron_feedback_kohm  = vecmax(0.01 / abs(i(vfeedback)))  / 1000
let ron_short_kohm     = vecmax(0.01 / abs(i(vshort)))     / 1000
compose ron_gates_kohm values $&ron_input_kohm $&ron_summing_kohm $&ron_reference_kohm $&ron_feedback_kohm $&ron_short_kohm
let ron_kohm = vecmax(ron_gates_kohm)

echo "ron_input_kohm = $&ron_input_kohm"
echo "ron_summing_kohm = $&ron_summing_kohm"
echo "ron_reference_kohm = $&ron_reference_kohm"
echo "ron_feedback_kohm = $&ron_feedback_kohm"
echo "ron_short_kohm = $&ron_short_kohm"
echo "ron_kohm = $&ron_kohm"
.endc

.end
