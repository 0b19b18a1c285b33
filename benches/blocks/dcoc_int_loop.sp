coral-rx offset integrator alone, input offset, Gm and stability in a closed loop
.include benches/include/trim.sp

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vsupint vddint 0 {vdd}
iref vdd ibias 20u
rref vdd ibias 10meg
xbias ibias ib_tia ib_eq ib_buf ibsnk ib vdd 0 bias

* INPUT COMMON MODE
* The core and the output buffer at zero light set the common mode to the buffer output level
* of the corner, which is where the integrator's tail has the least room. The TIA inputs carry
* no sink current here, which moves the TIA's own levels but not the buffer outputs.
xcore iin_core inn_core tp tn ep en re1 re0 ce1 ce0 ib_tia ib_eq vdd 0 coral_core
xbuf ep en bufp bufn ib_buf vdd 0 outbuf
rmidp bufp mid 1meg
rmidn bufn mid 1meg
ecm cm 0 mid 0 1

* FEEDBACK
* An ideal amplifier of gain -beta closes the loop from vc back to outp around the level
* vset, which stands in for the sink, TIA, equalizer and buffer. Its input draws no current,
* so the voltage injected ahead of it gives the exact loop gain.
.param beta = 1
.param vset = 1.0
vset set 0 {vset}
vinject sense vc dc 0 ac 1
efeedback dp cm sense set {-beta}
rsrcp dp outp 100
rsrcn cm outn 100
cloadp outp 0 150f
cloadn outn 0 150f

xdut outp outn vc ib vddint 0 dcoc_int

* LOAD
vtia tia 0 1.05
rtiap tia iin 1k
rtian tia inn 1k
xsink vc iin inn ibsnk vdd 0 dcoc_sink

* CAPACITOR REPLICA
* Two MIM plates of the integrating capacitor's size, read at the corner to turn the
* integrator's unity-gain frequency into Gm.
vcap capdrive 0 dc 0 ac 1
xcreplica1 capdrive 0 sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xcreplica2 capdrive 0 sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

.control
set num_threads=1

* OPERATING POINT
op
let input_offset_mv = 1000*(v(outp) - v(outn))
echo "input_offset_mv = $&input_offset_mv"
let input_cm_v = v(cm)
echo "input_cm_v = $&input_cm_v"
let vc_v = v(vc)
echo "vc_v = $&vc_v"
let miller_shift_mv = 1000*(v(xdut.mil) - v(xdut.dio))
echo "miller_shift_mv = $&miller_shift_mv"
let tail_margin_v = v(vddint) - v(xdut.cs) - @m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
echo "tail_margin_v = $&tail_margin_v"
let pair_margin_v = v(xdut.cs) - v(xdut.mil) + @m.xdut.xmpp.msky130_fd_pr__pfet_01v8[vdsat]
echo "pair_margin_v = $&pair_margin_v"
let tail_current_ua = 1e6*@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[id]
echo "tail_current_ua = $&tail_current_ua"
let stage2_current_ua = 1e6*@m.xdut.xmcs.msky130_fd_pr__nfet_01v8[id]
echo "stage2_current_ua = $&stage2_current_ua"
let supply_ua = -1e6*i(vsupint)
echo "supply_ua = $&supply_ua"

* LOOP GAIN
ac dec 40 10 100meg
let loop = -v(vc)/v(sense)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0
meas ac phase_at_unity find loop_phase at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
echo "phase_margin_deg = $&phase_margin_deg"
let unity_khz = unity_hz/1e3
echo "unity_khz = $&unity_khz"

* GM
let forward = mag(v(vc)/(v(outp) - v(outn)))
let capacitance = imag(-i(vcap))/(2*pi*frequency)
meas ac forward_10k find forward at=10e3
meas ac cint_f find capacitance at=10e3
let cint_pf = 1e12*cint_f
echo "cint_pf = $&cint_pf"
let gm_int_us = 1e6*forward_10k*2*pi*1e4*cint_f
echo "gm_int_us = $&gm_int_us"
let integrator_unity_khz = 1e-3*forward_10k*1e4
echo "integrator_unity_khz = $&integrator_unity_khz"
.endc
.end
