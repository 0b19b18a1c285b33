.subckt coral_rx_open iin outp outn ibias inn pdb re1 re0 ce1 ce0 vc_int vc_snk vdd vss
xbias ibias ib_tia ib_eq ib_buf ib_snk ib_int vdd vss bias
xcore iin inn tp tn ep en re1 re0 ce1 ce0 ib_tia ib_eq vdd vss coral_core
xbuf ep en outp outn ib_buf vdd vss outbuf
xint outp outn vc_int ib_int vdd vss dcoc_int
xsnk vc_snk iin inn ib_snk vdd vss dcoc_sink
xpdb pdb vdd vss pd_bias
.ends coral_rx_open

.subckt coral_rx iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd vss
xopen iin outp outn ibias inn pdb re1 re0 ce1 ce0 vc vc vdd vss coral_rx_open
.ends coral_rx
