.include benches/include/chain.sp
.include cells/coral_la.spice

* POST-AMPLIFIER REFERENCE CURRENT
iref_la vdd ibias_la 20u
rref_la vdd ibias_la 10meg

* NEXT STAGE
* The clock and data recovery's input.
cloadlp lop 0 100f
cloadln lon 0 100f
