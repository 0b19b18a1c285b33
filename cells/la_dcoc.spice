.subckt la_dcoc lop lon vc_int vc_ctl corp corn ib vdd vss

* BIAS
xmbd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ PMOS diode, 20 uA at gm/ID 10
xmbm nd ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 20 uA into the NMOS diode
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=17 l=1 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16 $ 20 uA at gm/ID 16, 1.2 uA/um, low density for a small VDSAT in the steering tails

* SENSE FILTER
xrsp lop gp vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm
xrsn lon gn vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm
xcsp gp vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF, 1.6 MHz, thirty times the loop's unity gain
xcsn gn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF, 1.6 MHz, thirty times the loop's unity gain

* LEVEL SHIFT
* lop and lon sit within 0.25 V of vdd, above the reach of a pair loaded by a PMOS mirror
* whose VSG is about 1 V. NMOS followers move the pair's inputs down by one VGS.
xmfp vdd gp fp vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ 2 uA at gm/ID 24, wide for a small VGS, area sized for offset
xmfn vdd gn fn vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ 2 uA at gm/ID 24, wide for a small VGS, area sized for offset
xmftp fp nd vss vss sky130_fd_pr__nfet_01v8 w=17 l=20 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16 $ 2 uA, one twentieth of the diode's W/L, long for matching
xmftn fn nd vss vss sky130_fd_pr__nfet_01v8 w=17 l=20 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16 $ 2 uA, one twentieth of the diode's W/L, long for matching

* INTEGRATOR INPUT PAIR
* The pair is degenerated so that it stays linear over about 0.25 V of input. A limited output of
* 0.4 V then only halves the correction's rate, where a bare pair would slew at a quarter.
xmpp mil fp sp vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 86 nA in weak inversion, wide for a small VGS, area sized for offset
xmpn dio fn sn vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 86 nA in weak inversion, wide for a small VGS, area sized for offset
xrdeg sp sn vss sky130_fd_pr__res_high_po w=0.35 l=2150 $ 2 MOhm, Gm 0.67 uS with the pair's 1 MOhm
* The kit's models stop at L = 20 um, so each 86 nA tail is two devices in series.
xmtp1 sp nd tp vss sky130_fd_pr__nfet_01v8 w=2.2 l=19 nf=2 ad=0.64 as=0.64 pd=5.56 ps=5.56 $ upper half of a 2.2 um by 38 um tail, 86 nA
xmtp2 tp nd vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=19 nf=2 ad=0.64 as=0.64 pd=5.56 ps=5.56 $ lower half of a 2.2 um by 38 um tail
xmtn1 sn nd tn vss sky130_fd_pr__nfet_01v8 w=2.2 l=19 nf=2 ad=0.64 as=0.64 pd=5.56 ps=5.56 $ upper half of a 2.2 um by 38 um tail, 86 nA
xmtn2 tn nd vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=19 nf=2 ad=0.64 as=0.64 pd=5.56 ps=5.56 $ lower half of a 2.2 um by 38 um tail

* MIRROR LOADS
xmld dio dio vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 1 um fingers for a lower VSG, long for matching
xmlm mil dio vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 1 um fingers for a lower VSG, long for matching

* SECOND STAGE
* A short second stage keeps its pole well above the loop. A replica of it gives milr, the
* level at which mil rests, so that the start-up switch can park mil there.
xmcs vc_int mil vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 0.94 uA at gm/ID 15, 1 um fingers like the replica
xmsk vc_int nd vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=3.8 nf=2 ad=0.64 as=0.64 pd=5.56 ps=5.56 $ 0.94 uA
xmrep milr milr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ copy of the second stage
xmrk milr nd vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=3.8 nf=2 ad=0.64 as=0.64 pd=5.56 ps=5.56 $ copy of the second stage's sink

* INTEGRATING CAPACITOR
xrz mil cz vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, moves the right half-plane zero to the left
xcint1 vc_int cz sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ half of 10 pF, unity gain near 50 kHz
xcint2 vc_int cz sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ half of 10 pF, unity gain near 50 kHz

* STEERING REFERENCE
xrrt vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm
xrrb vref vss vss sky130_fd_pr__res_high_po w=0.35 l=220 $ 220 kOhm, vref at 0.69 of vdd
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF

* CONTROL GATE FILTER
xrctl vc_ctl ctlf vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm
xcctl ctlf vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, 3.2 MHz

* STEERING PAIR
* Each side has its own tail, and the degeneration sits between the sources, so it drops no
* DC voltage.
xmsp corp ctlf ssp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 100 uA at gm/ID 12, narrow for a small load on s1
xmsn corn vref ssn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 100 uA at gm/ID 12, narrow for a small load on s1
xrst ssp ssn vss sky130_fd_pr__res_high_po w=1 l=9.2 $ 3 kOhm, 0.36 mS of steering
xmstp ssp nd vss vss sky130_fd_pr__nfet_01v8 w=85 l=1 nf=8 ad=24.65 as=24.65 pd=174.64 ps=174.64 $ 100 uA, five times the diode, VDSAT 0.12 V
xmstn ssn nd vss vss sky130_fd_pr__nfet_01v8 w=85 l=1 nf=8 ad=24.65 as=24.65 pd=174.64 ps=174.64 $ 100 uA, five times the diode, VDSAT 0.12 V

* POWER-ON HOLD
* por follows vdd with a 10 us lag. Until it crosses the inverter's threshold the switches
* park vc_int on vref and mil on milr, the levels at which the loop is balanced, and short
* the sensed inputs. Without the short the first stage's full current lands on milr and
* vc_int steps by 0.1 V to 0.2 V at the release.
xrpor vdd por vss sky130_fd_pr__res_high_po w=0.35 l=2150 $ 2 MOhm
xcpor por vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xmi1n hold por vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1p hold por vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1n vc_int hold vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1p vc_int holdb vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2n mil hold milr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2p mil holdb milr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3n gp hold gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3p gp holdb gn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cwire_corp corp vss 5f
cwire_corn corn vss 5f
cwire_mil mil vss 5f
cwire_vc vc_int vss 10f
cwire_ctlf ctlf vss 5f
cwire_sp sp vss 3f
cwire_sn sn vss 3f
.ends la_dcoc
