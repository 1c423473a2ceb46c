switch: on-resistance of the sampler gate
* ----------------------------------------------------------------------------
* switch.sp   on-resistance of the gate cell from 0.4 V to 1.4 V
* ----------------------------------------------------------------------------

* Every gate of bg_sampler is an instance of bg_gate, so one instance stands
* for all of them.

.include ../cells/bg_sampler.spice

* supply and gate drive
vsupply vdd   0 {vdd}
von     on    0 {vdd}
vonb    onb   0 0
vlevel  level 0 0.9

* The far terminal sits 10 mV above the level, so the current through its
* step source gives the on-resistance.
xgate   level far on onb vdd 0 bg_gate
vstep   far   level 0.01

.dc vlevel 0.4 1.4 0.01

.control
run
let ron_kohm = vecmax(0.01/abs(i(vstep)))/1000
print ron_kohm
.endc

.end
