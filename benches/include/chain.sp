.include cells/coral_rx.spice
.include benches/include/trim.sp

* SUPPLY
vsupply vdd 0 {vdd}

* REFERENCE CURRENT
iref vdd ibias 20u
rref vdd ibias 10meg

* PHOTODIODE
cpd iin 0 0.3p
rpd iin pdret 2k
cpdret pdret 0 1u

* DUMMY RETURN
cdret dret 0 1u

* NEXT STAGE
cloadp outp 0 150f
cloadn outn 0 150f
