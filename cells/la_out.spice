.subckt la_out inp inn lop lon ib vdd vss

* TAIL MIRROR
* Split tails, joined by metal (node tail), so that the PAM-4 mode can later degenerate this
* stage between them as well.
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=2.24 l=0.5 nf=1 ad=0.65 as=0.65 pd=5.06 ps=5.06 $ 20 uA at gm/ID 10, one finger of the tails' width, 1:25 to each tail
xmtailp tail ib vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=25 ad=8.44 as=8.44 pd=65.8 ps=65.8 $ 0.5 mA at gm/ID 10, VDSAT near 0.16 V
xmtailn tail ib vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=25 ad=8.44 as=8.44 pd=65.8 ps=65.8 $ 0.5 mA at gm/ID 10, VDSAT near 0.16 V

* OUTPUT PAIR
* Switched fully by stage 4's limited swing (0.55 V a side); gm/ID 12 at balance.
xmp lon inp tail vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.07 pd=30.3 ps=37.9 $ 0.5 mA at gm/ID 12, switches fully at about 0.25 V of input
xmn lop inn tail vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.07 pd=30.3 ps=37.9 $ 0.5 mA at gm/ID 12, switches fully at about 0.25 V of input

* LOADS
* Limited swing 2 I RL, about 550 mVpp differential at tt with the mirror's 0.97 mA. The
* resistor corners and temperature move it to about 450 mV (ff_cold) and 645 mV (ss_hot),
* central in 400 to 800 mV; 500 mV at tt would leave ff_cold 10 mV above its bound.
* Output common mode vdd - 0.135 V.
xrlp vdd lop vss sky130_fd_pr__res_high_po w=5.7 l=3.63 $ 280 Ohm, 5.7 um wide for 1 mA when limited
xrln vdd lon vss sky130_fd_pr__res_high_po w=5.7 l=3.63 $ 280 Ohm, 5.7 um wide for 1 mA when limited

* NEUTRALIZATION
* Bandwidth extension for stage 4: the output pair's Miller term (gain 1.45) loads stage 4's
* outputs, and a capacitor from each gate to the drain in phase with it takes it off
* (+4 % of the chain's bandwidth). Not overneutralized: the gain is too low to pay for it.
xcnp inp lop sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF, near the output pair's Cgd
xcnn inn lon sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF, near the output pair's Cgd

* WIRE LOADS
cwire_lop lop vss 5f
cwire_lon lon vss 5f
cwire_tail tail vss 3f
cwire_ib ib vss 2f

.ends la_out
