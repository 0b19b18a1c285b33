coral-rx whole chain, output offset with the offset loop settled
.include benches/include/chain.sp

xdut iin outp outn ibias dret re1 re0 ce1 ce0 vdd 0 coral_rx
ipd 0 iin dc {iavg}

.control
set num_threads=1

* OPERATING POINT
op
let pd_resistor_mv = 1000*(v(iin) - v(pdret))
echo "pd_resistor_mv = $&pd_resistor_mv"
if abs(pd_resistor_mv) > 1
  echo "Error: no DC operating point, the photodiode resistor carries $&pd_resistor_mv mV"
end

* HEADROOM
* VDS minus VDSAT of the tails and sinks that sit lowest at the slow corners.
let tia_tail_margin_v = v(xdut.xopen.xcore.xtia.tail) - @m.xdut.xopen.xcore.xtia.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let eq_tail_margin_v = v(xdut.xopen.xcore.xeq.sp) - @m.xdut.xopen.xcore.xeq.xmtailp.msky130_fd_pr__nfet_01v8[vdsat]
let buf_sink_margin_v = v(outp) - @m.xdut.xopen.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
echo "tia_tail_margin_v = $&tia_tail_margin_v"
echo "eq_tail_margin_v = $&eq_tail_margin_v"
echo "buf_sink_margin_v = $&buf_sink_margin_v"

* OFFSET
let offset_mv = 1000*(v(outp) - v(outn))
echo "offset_mv = $&offset_mv"

* INTEGRATOR RANGE
* vc must stay 0.15 V inside the 0.3 V to 1.4 V range of the integrator's output.
let vc_v = v(xdut.vc)
let vc_margin_low_v = vc_v - 0.3
let vc_margin_high_v = 1.4 - vc_v
echo "vc_v = $&vc_v"
echo "vc_margin_low_v = $&vc_margin_low_v"
echo "vc_margin_high_v = $&vc_margin_high_v"
.endc
.end
