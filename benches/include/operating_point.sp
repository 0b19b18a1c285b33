.control
set num_threads=1

* OPERATING POINT
* ngspice falls back to a short transient when every DC method fails, and that leaves
* the photodiode's 1 uF return uncharged. A true DC point has no volt across its 2 kOhm.
op
let pd_resistor_mv = 1000*(v(iin) - v(pdret))
echo "pd_resistor_mv = $&pd_resistor_mv"
if abs(pd_resistor_mv) > 1
  echo "Error: no DC operating point, the photodiode resistor carries $&pd_resistor_mv mV"
end
let dummy_resistor_mv = 1000*(v(inn) - v(dumret))
echo "dummy_resistor_mv = $&dummy_resistor_mv"
if abs(dummy_resistor_mv) > 1
  echo "Error: no DC operating point, the dummy photodiode's resistor carries $&dummy_resistor_mv mV"
end

* LEVELS
let tia_in_v = v(iin)
let tia_out_v = v(xdut.xopen.tp)
let eq_out_v = v(xdut.xopen.ep)
let buf_out_v = v(outp)
let vc_v = v(xdut.vc)
echo "tia_in_v = $&tia_in_v"
echo "tia_out_v = $&tia_out_v"
echo "eq_out_v = $&eq_out_v"
echo "buf_out_v = $&buf_out_v"
echo "vc_v = $&vc_v"

* PHOTODIODE BIAS
let pdb_v = v(pdb)
let reverse_bias_v = v(pdb) - v(iin)
echo "pdb_v = $&pdb_v"
echo "reverse_bias_v = $&reverse_bias_v"

* CORE TAILS
* The core is simulated from its extraction, where devices are renumbered, so its tails
* are read from their labelled nets. Their VDSAT comes from the core's block bench.
* With wire resistance each net is split into pieces and one of them keeps the net's name.
* The pieces of these two nets lie within 8 mV of each other at the tail currents.
let tia_tail_v = v(xdut.xopen.xcore.xtia_tail)
let eq_source_v = v(xdut.xopen.xcore.xeq_sp)
echo "tia_tail_v = $&tia_tail_v"
echo "eq_source_v = $&eq_source_v"

* HEADROOM
* VDS minus VDSAT of the sinks that sit lowest at the slow corners.
let buf_sink_margin_v = v(outp) - @m.xdut.xopen.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin_v = v(iin) - v(xdut.xopen.xsnk.ssnk) - @m.xdut.xopen.xsnk.xmsnk.msky130_fd_pr__nfet_01v8[vdsat]
let reserve_margin_v = v(inn) - v(xdut.xopen.xsnk.sres) - @m.xdut.xopen.xsnk.xmres1.msky130_fd_pr__nfet_01v8[vdsat]
let int_tail_margin_v = v(vdd) - v(xdut.xopen.xint.cs) - abs(@m.xdut.xopen.xint.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
echo "buf_sink_margin_v = $&buf_sink_margin_v"
echo "sink_margin_v = $&sink_margin_v"
echo "reserve_margin_v = $&reserve_margin_v"
echo "int_tail_margin_v = $&int_tail_margin_v"
.endc
