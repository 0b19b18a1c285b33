.include cells/coral_rx.spice
.include benches/include/trim.sp

* SUPPLY
vsupply vdd 0 {vdd}

* REFERENCE CURRENT
iref vdd ibias 20u
rref vdd ibias 10meg

* PHOTODIODE
.param cpd=0.3p
cpd iin 0 {cpd}
rpd iin pdret 2k
cpdret pdret 0 1u

* DUMMY PHOTODIODE
* dummy_error is its relative mismatch to the photodiode in both parts.
.param dummy_error=0
cdum inn 0 {cpd*(1+dummy_error)}
rdum inn dumret {2k*(1+dummy_error)}
cdumret dumret 0 1u

* NEXT STAGE
cloadp outp 0 150f
cloadn outn 0 150f
