* kobnc LNA core
.subckt kobnc_core rf_in outp outn pk1 pk2 vdd vss ib1 ib2 ibd ibt vcas code0 code1 code2 code3 pd_off vpd vb2

* CG input device
* 2.2 mA at 46 uA/um, gm+gmb near 20 mS
* M1 and its replica share one diffusion run on rf_in: two dummies, eight
* M1 fingers, the two replica fingers, eight M1 fingers, two dummies.
XM1a d1 g1 rf_in vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.96 as=3.96 pd=26.64 ps=26.64 sa=1.27 sb=6.07 sd=0.33
XM1b d1 g1 rf_in vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.96 as=3.96 pd=26.64 ps=26.64 sa=6.07 sb=1.27 sd=0.33
* The inner dummy at each run end sits between M1's outer source and a vss
* strip, so it is an off device on rf_in; the outer dummies are all on vss.
XM1da rf_in vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.495 as=0.495 pd=3.33 ps=3.33 sa=0.79 sb=9.91
XM1db rf_in vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.495 as=0.495 pd=3.33 ps=3.33 sa=9.91 sb=0.79

* CG cascode
* Its source pole at d1 gives outp the lag that M2's cascode gives outn. Fingers
* of 4.5 um put the pole where the balance holds at every corner, and their
* lower Vgs leaves M1 more Vds.
* The cascode and the replica's cascode share the run above M1's in the same
* order, with a dummy either side of the replica pair.
XM1ca outp ib1 d1 vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.94 as=5.94 pd=38.64 ps=38.64 sa=1.27 sb=7.03 sd=0.33
XM1cb outp ib1 d1 vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.94 as=5.94 pd=38.64 ps=38.64 sa=7.03 sb=1.27 sd=0.33
* The inner end dummies sit between d1 and vss strips, off. The dummies that
* part d1 from the replica's r1 have their gates on r1, which sits 25 to 35 mV
* below d1 by the cascodes' DIBL, so they are off too.
XM1cda d1 vss vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83 sa=0.79 sb=10.87
XM1cdb d1 vss vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83 sa=10.87 sb=0.79
XM1cdc d1 r1 r1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83 sa=5.11 sb=6.55
XM1cdd r1 r1 d1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=0.7425 as=0.7425 pd=4.83 ps=4.83 sa=6.55 sb=5.11
* R1, 190 ohm
XR1a outp pk1 vss sky130_fd_pr__res_high_po w=5.73 l=5.42
XR1b outp pk1 vss sky130_fd_pr__res_high_po w=5.73 l=5.42

* M1 bias
* The replica is a cascoded copy of M1 and its cascode at M1's density, so the
* two drains sit alike and I1/ib1 is the width ratio, 8. Its source is rf_in
* itself, so no DC path that the board gives rf_in moves M1 against it.
XM1rc b1 ib1 r1 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.485 as=1.485 pd=9.66 ps=9.66 sa=5.59 sb=5.59 sd=0.33
XM1r r1 b1 rf_in vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.99 as=0.99 pd=6.66 ps=6.66 sa=5.11 sb=5.11 sd=0.33
* ib1 is also the cascode gate, about 0.2 V above the replica's gate by the
* drop on Rsc. The MIMs on ib1 shunt the mirror's noise current away from
* rf_in, and Rsc keeps the replica a diode at RF, so that it cancels most of
* its own noise. ib1 rides on rf_in's DC, which a series DC block lifts by
* 0.06 V, so Rsc is kept short enough that ib1's output cascode still has
* 70 mV at ff_hot there; M1 keeps 78 mV at ss_hot.
XRsc ib1 b1 vss sky130_fd_pr__res_high_po w=1.41 l=2.0
XCib1a ib1 vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCib1b ib1 vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRg1 b1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=20
* gate decoupling, 4.4 pF
XCg1a g1 vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCg1b g1 vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCg1c g1 vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* CS device
* Cc2, 4.4 pF
XCc2a g2 rf_in sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCc2b g2 rf_in sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCc2c g2 rf_in sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRg2 vb2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=60
* 7.5 mA at 19 uA/um, g3 small and compressive
XM2_1 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=17.08 as=17.08 pd=112.54 ps=112.54 sa=0.31 sb=0.31 sd=0.33
XM2_2 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=17.08 as=17.08 pd=112.54 ps=112.54 sa=0.31 sb=0.31 sd=0.33
XM2_3 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=17.08 as=17.08 pd=112.54 ps=112.54 sa=0.31 sb=0.31 sd=0.33
XM2_4 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=17.08 as=17.08 pd=112.54 ps=112.54 sa=0.31 sb=0.31 sd=0.33
* cascode
* Four units of 25, one over each M2 unit, so each carries its own run's stress.
XMcas_1 outn vcas d2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=17.08 as=17.08 pd=112.54 ps=112.54 sa=0.31 sb=0.31 sd=0.33
XMcas_2 outn vcas d2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=17.08 as=17.08 pd=112.54 ps=112.54 sa=0.31 sb=0.31 sd=0.33
XMcas_3 outn vcas d2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=17.08 as=17.08 pd=112.54 ps=112.54 sa=0.31 sb=0.31 sd=0.33
XMcas_4 outn vcas d2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=17.08 as=17.08 pd=112.54 ps=112.54 sa=0.31 sb=0.31 sd=0.33
XCcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* R2, 46.8 ohm
XR2a outn pk2 vss sky130_fd_pr__res_high_po w=5.73 l=3.7
XR2b outn pk2 vss sky130_fd_pr__res_high_po w=5.73 l=3.7
XR2c outn pk2 vss sky130_fd_pr__res_high_po w=5.73 l=3.7
XR2d outn pk2 vss sky130_fd_pr__res_high_po w=5.73 l=3.7
XR2e outn pk2 vss sky130_fd_pr__res_high_po w=5.73 l=3.7
XR2f outn pk2 vss sky130_fd_pr__res_high_po w=5.73 l=3.7

* CS bias mirror
* Copy M2 and its cascode at 1:50, so the diode drain sits at M2's drain voltage.
* Each pair of mirror fingers sits at the centre of its own run of ten, four
* dummies a side, which puts their stress within about 3% of an M2 unit's
* average at every corner; an isolated finger carries about 0.6 of it.
XMb2a db2 vb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=0.66 pd=4.33 ps=4.33 sa=2.23 sb=2.71
XMb2b db2 vb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=0.66 pd=4.33 ps=4.33 sa=2.71 sb=2.23
XMb2ca ib2 vcas db2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=0.66 pd=4.33 ps=4.33 sa=2.23 sb=2.71
XMb2cb ib2 vcas db2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=0.66 pd=4.33 ps=4.33 sa=2.71 sb=2.23
* The cascode run's inner dummies sit between db2 and vss strips, off.
XMb2cda db2 vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=0.66 pd=4.33 ps=4.33 sa=1.75 sb=3.19
XMb2cdb db2 vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=0.66 pd=4.33 ps=4.33 sa=3.19 sb=1.75
* The link keeps ib2 and vb2 as separate pins on one net.
XRb2 ib2 vb2 vss sky130_fd_pr__res_high_po w=1.41 l=2

* outn padding
* Make R2*C2 equal R1*C1, so supply ripple reaches both outputs as common mode
* and the two outputs balance. The padding is an nfet in inversion, not a MIM:
* the MIM's corner spread (11%) against the fixed mixer load swung the phase
* error from +4.8 to -6.8 degrees over the corners; the oxide's (3.5%) keeps it
* within 4.
XMpad vss outn vss vss sky130_fd_pr__nfet_01v8 w=165 l=1 nf=33 ad=24.65 as=24.65 pd=179.86 ps=179.86 sa=0.29 sb=0.29 sd=0.29

* post-distortion device
XCpd gpd outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRpd vpd gpd vss sky130_fd_pr__res_high_po w=0.35 l=60
* IC below 1 at the top code
XMpd outn gpd vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.3 nf=18 ad=7.83 as=8.7 pd=59.22 ps=65.8 sa=0.29 sb=0.29 sd=0.29

* V_pd DAC
Xdac vdd vss ibd ibt code0 code1 code2 code3 pd_off vpd kobnc_dac

.ends kobnc_core
