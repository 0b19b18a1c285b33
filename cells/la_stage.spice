.subckt la_stage inp inn outp outn ib vdd vss

* TAIL MIRROR
* Split tails of 0.5 mA each, the tail chosen for the PAM-4 mode: their drains are joined by
* metal (node tail) for now, and the PAM-4 mode will cut that strap and put a degeneration
* resistor with its switch between them. The mirror gives 0.94 to 0.97 mA over the corners.
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=2.24 l=0.5 nf=1 ad=0.65 as=0.65 pd=5.06 ps=5.06 $ 20 uA at gm/ID 10, one finger of the tails' width, 1:25 to each tail
xmtailp tail ib vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=25 ad=8.44 as=8.44 pd=65.8 ps=65.8 $ 0.5 mA at gm/ID 10, VDSAT near 0.16 V, margin 0.27 V or more at ss_hot
xmtailn tail ib vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=25 ad=8.44 as=8.44 pd=65.8 ps=65.8 $ 0.5 mA at gm/ID 10, VDSAT near 0.16 V, margin 0.27 V or more at ss_hot

* INPUT PAIR
* I RL 0.55 V keeps the pair saturated while limited, which leaves gm/ID about 14 for 11 dB.
* L 0.18 um, not 0.15: gm/gds 33 against 17.5 at the same width, so the pair's own output
* resistance no longer takes 1.5 dB off each stage (9.0 dB a stage at L 0.15, W 32 um).
* Even finger count, so that the drains are the inner strips with half the junction area.
xmp outn inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.18 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9 $ 0.5 mA at gm/ID 14, 6.8 mS, 10.4 dB a stage with RL and gds
xmn outp inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.18 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9 $ 0.5 mA at gm/ID 14, 6.8 mS, 10.4 dB a stage with RL and gds

* LOADS
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=3.57 $ 550 Ohm, 0.55 V limited drop at tt, output common mode vdd - 0.275 V
xrln vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=3.57 $ 550 Ohm, 0.55 V limited drop at tt, output common mode vdd - 0.275 V

* NEUTRALIZATION
* Bandwidth extension. Each input sees a capacitor Cn to the output in phase with it, so the
* previous stage's node carries Cgs + Cgd (1 + A) - Cn (A - 1) instead of Cgs + Cgd (1 + A).
* Without it the chain gives 1.34 GHz at tt (under 13.2 GHz a stage). Cn is about twice the
* pair's Cgd (overneutralized): 19 fF gives 1.80 GHz, 22.4 fF 2.04 GHz with no AC peaking, 26.6 fF
* 2.25 GHz with 2.7 dB of peaking at ss_cold. MIM, not MOS capacitors: no junction on the
* outputs, and the value holds over the limited swing. Top plates on the gates.
xcnp inp outp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 22.4 fF, about twice Cgd, 2.04 to 2.52 GHz over the corners
xcnn inn outn sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 22.4 fF, about twice Cgd, 2.04 to 2.52 GHz over the corners

* WIRE LOADS
cwire_outp outp vss 4f
cwire_outn outn vss 4f
cwire_tail tail vss 3f
cwire_ib ib vss 2f

.ends la_stage
