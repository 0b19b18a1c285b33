.include tia.spice
.include eq.spice

.subckt coral_core iin inn tp tn ep en re1 re0 ce1 ce0 ib_tia ib_eq vdd vss
xtia iin inn tp tn ib_tia vdd vss tia
xeq tp tn ep en re1 re0 ce1 ce0 ib_eq vdd vss eq
.ends coral_core
