coral-rx post-amplifier, input capacitance of each side
.include cells/coral_la.spice

* SUPPLY
vsupply vdd 0 {vdd}
iref_la vdd ibias_la 20u
rref_la vdd ibias_la 10meg

* SOURCE
* The front end's output followers, a few hundred ohm, at their common mode.
vsrcp srcp 0 dc 0.5 ac 0.5
vsrcn srcn 0 dc 0.5 ac -0.5
rsrcp srcp inp 300
rsrcn srcn inn 300

* NEXT STAGE
cloadlp lop 0 100f
cloadln lon 0 100f

xla inp inn lop lon ibias_la vdd 0 coral_la

.control
set num_threads=1

* ADMITTANCE
* The current into inp is read across the source resistor.
ac lin 1 1g 1g
let yin = (v(srcp) - v(inp))/300/v(inp)
let input_cap_ff = 1e15*imag(yin)/(2*pi*1e9)
let yin_n = (v(srcn) - v(inn))/300/v(inn)
let input_cap_n_ff = 1e15*imag(yin_n)/(2*pi*1e9)
echo "input_cap_ff = $&input_cap_ff"
echo "input_cap_n_ff = $&input_cap_n_ff"
.endc
.end
