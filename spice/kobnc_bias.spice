* kobnc bias reference
.subckt kobnc_bias vdd vss ib1 ib2 ibd ibt ibuf vcas

* Each device carries the sa, sb and sd of its drawn row, since pfet_01v8 has the stress
* terms too (kvth0 and ku0 in every bin, kvth0 about three times nfet_01v8's). The kit's
* generator puts the diffusion edge 0.31 um from the outer gate and the gates at a 0.48 um
* pitch at l = 0.15, and 0.29 um and a pitch of l + 0.29 um at l = 0.5 and longer (read
* from sky130::sky130_fd_pr__nfet_01v8_draw and _pfet_01v8_draw). Dummy and gap gates are
* tied off and carry no current, so they are left out.

* reference pair
* One row of 80 gates at l = 0.15, two dummies at each end. XMdiode's four fingers sit
* every 19 gates among XMdegen's 64, in common centroid, with a gap gate on each side
* because the two sources differ.
* 200 uA at 30 uA/um, core device length
XMdiode nmid1 ngate vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=4 ad=2.22 as=2.22 pd=2.64 ps=2.64 sa=5.59 sb=5.59 sd=8.97
* 16 times the width of XMdiode at a quarter of its current
* Its fingers are not evenly spaced, so sd is the value that gives the drawn mean
* inverse distance to the diffusion edges.
XMdegen nmid2 ngate nsource vss sky130_fd_pr__nfet_01v8 w=107.52 l=0.15 nf=64 ad=17.74 as=20.51 pd=21.12 ps=24.42 sa=1.27 sb=1.27 sd=0.40
* 4.55 kohm, 50 uA at tt
XRb nsource vss vss sky130_fd_pr__res_high_po w=1.41 l=18.55

* pair cascodes
* Each gate sits a resistor drop above XMvc, a diode near the cascodes' density, so both
* follow the cascode threshold and the pair keeps 150 mV or more above Vdsat at every
* corner. A gate on ngate leaves XMdegen linear, and one fixed gate for both sides cannot
* serve both ss_cold and ff_hot at 1.71 V.
* One row at l = 0.5 with XMvc between the two cascodes, gap gates between the sources.
XMcascref ngate ndiodecas nmid1 vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=11.6 ps=12.18 sa=1.87 sb=20.83 sd=0.29
* 0.5 uA/um, so Vdsat stays near 50 mV under pgate's 0.56 V at ss_cold
XMcascdegen pgate ndegencas nmid2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=5.8 ps=6.38 sa=36.63 sb=1.87 sd=0.29
* about 12 uA, uncascoded because ndegencas sits too near vdd for a cascode
XMmirvc ndegencas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=8 ad=8.12 as=10.15 pd=2.32 ps=2.9 sa=1.87 sb=543.81 sd=0.29
* 6.4 kohm, XMdegen's drain about 0.1 V above XMdiode's
XRvcdegen ndegencas ndiodecas vss sky130_fd_pr__res_high_po w=0.35 l=5.5
* 37 kohm, about 0.34 V on XMdiode at ss_cold
XRvcdiode ndiodecas ncasbase vss sky130_fd_pr__res_high_po w=0.35 l=36
* 1.2 uA/um against the cascodes' 0.5 and 1 uA/um
XMvc ncasbase ncasbase vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=1.16 sa=34.26 sb=18.46 sd=0.29

* pfet mirror
* Every mirror device shares one row of 698 gates at l = 0.5, sources on vdd shared between
* neighbours, two dummies at each end. The copies that need the least accuracy (XMmirvc
* and XMmirtrack at one end, XMmirbuf at the other) stand where the stress moves a
* device's current by 3 to 7%. The cascodes share a second row, gap gates between their
* sources.
* 4 to 1, 7 um fingers at 0.18 uA/um
* The low density keeps Vdsat near 85 mV at ff_hot, which ib1's stack under the core's
* cascode gate needs.
* L = 0.5 at twice the width of L = 1 keeps the gate area and lifts pgate by about 0.1 V,
* which XMcascdegen needs at ss_cold.
XMmirref pmid1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1120 l=0.5 nf=160 ad=162.4 as=164.43 pd=46.4 ps=46.98 sa=265.73 sb=159.87 sd=0.29
XMcpref ngate pcasc pmid1 vdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 nf=40 ad=40.6 as=42.63 pd=11.6 ps=12.18 sa=122.74 sb=35.05 sd=0.29
XMmirdiode pmid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 nf=40 ad=40.6 as=42.63 pd=11.6 ps=12.18 sa=234.13 sb=286.27 sd=0.29
XMcpdiode pgate pcasc pmid2 vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=10 ad=10.15 as=12.18 pd=2.9 ps=3.48 sa=114.05 sb=67.44 sd=0.29

* pfet cascode gate
* The pfet cascode gate comes from a resistor divider, never from the loop, because a loop-fed gate lets the reference lock at zero.
XMcpbias pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 sa=0.29 sb=0.29
* 4 to 6 uA. The narrow diode and the short top resistor let pcasc follow the pfet
* threshold closely, so the mirror devices keep about 0.18 V at ss_cold and the vcas
* cascode keeps its margin at the hot corners.
XRcptop pdiode pcasc vss sky130_fd_pr__res_high_po w=0.35 l=30
XRcpbottom pcasc vss vss sky130_fd_pr__res_high_po w=0.35 l=75

* ib1 cascode gate
* ib1's stack has about 0.42 V at ff_hot, so its cascode gate must follow the pfet
* threshold more steeply than a diode divider can. The divider across XMcp1bias sets
* pcasc1 at 1.31 times its Vgs below vdd. It is not fed from the loop either.
XMcp1bias pcasc1 pcasc1g vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=0.29 sb=0.29
XRc1top vdd pcasc1g vss sky130_fd_pr__res_high_po w=0.35 l=240
XRc1mid pcasc1g pcasc1 vss sky130_fd_pr__res_high_po w=0.35 l=75
XRc1bottom pcasc1 vss vss sky130_fd_pr__res_high_po w=0.35 l=40

* start-up
* XMsense copies XMref, which runs on a mirrored copy of the loop current, so the kick
* holds until the loop carries about the pull-up's 3 uA. It must not sense ngate, which a
* dead loop can leave charged.
* XMstart pulls pgate to vss. Tying it between pgate and ngate instead can hold the loop at a low-current point.
* about 3 uA pull-up
XMpullup kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1 ps=1 sa=0.29 sb=0.29
* drawn beside XMref, sharing its source
XMsense kick casdiode vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.554 as=0.554 pd=0.66 ps=0.66 sa=1.75 sb=1.27
XMstart pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1 ps=1 sa=0.29 sb=0.29

* output mirrors
* 275 uA, so M1 carries about 2.2 mA
* ib1 sits at the core's cascode gate, up to 1.29 V at ff_hot.
* XMcasc1 is twice as wide as the other cascodes for a low Vdsat, and its overlap and
* junction capacitance carry vdd onto ib1 above 100 MHz. Two MIMs on ib1 hold that
* ripple at the level of the narrow cascode, so the supply rejection does not lose.
XMmir1 mid1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1554 l=0.5 nf=222 ad=225.33 as=227.36 pd=64.38 ps=64.96 sa=58.75 sb=317.87 sd=0.29
XMcasc1 ib1 pcasc1 mid1 vdd sky130_fd_pr__pfet_01v8 w=784 l=0.5 nf=112 ad=113.68 as=115.71 pd=32.48 ps=33.06 sa=24.78 sb=76.13 sd=0.29
XCib1a ib1 vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCib1b ib1 vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* 150 uA into the CS mirror
XMmir2 mid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=840 l=0.5 nf=120 ad=121.8 as=123.83 pd=34.8 ps=35.38 sa=392.13 sb=65.07 sd=0.29
XMcasc2 ib2 pcasc mid2 vdd sky130_fd_pr__pfet_01v8 w=210 l=0.5 nf=30 ad=30.45 as=32.48 pd=8.7 ps=9.28 sa=155.13 sb=10.56 sd=0.29
* 10 uA into the DAC string
XMmirdac middac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=8 ad=8.12 as=10.15 pd=2.32 ps=2.9 sa=52.43 sb=493.25 sd=0.29
XMcascdac ibd pcasc middac vdd sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=0.58 ps=1.16 sa=22.41 sb=165.4 sd=0.29
* 70 uA into the DAC tracking device and its divider
XMmirtrack midtrack pgate vdd vdd sky130_fd_pr__pfet_01v8 w=392 l=0.5 nf=56 ad=56.84 as=58.87 pd=16.24 ps=16.82 sa=8.19 sb=499.57 sd=0.29
XMcasctrack ibt pcasc midtrack vdd sky130_fd_pr__pfet_01v8 w=98 l=0.5 nf=14 ad=14.21 as=16.24 pd=4.06 ps=4.64 sa=10.56 sb=167.77 sd=0.29
* 50 uA into the buffer sink diode
XMmirbuf midbuf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 nf=40 ad=40.6 as=42.63 pd=11.6 ps=12.18 sa=518.53 sb=1.87 sd=0.29
XMcascbuf ibuf pcasc midbuf vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=10 ad=10.15 as=12.18 pd=2.9 ps=3.48 sa=1.87 sb=179.62 sd=0.29

* cascode gate output
XMmircas midcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 nf=40 ad=40.6 as=42.63 pd=11.6 ps=12.18 sa=486.93 sb=33.47 sd=0.29
XMcasccas vcas pcasc midcas vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=10 ad=10.15 as=12.18 pd=2.9 ps=3.48 sa=179.62 sb=1.87 sd=0.29
* 5.6 kohm, about 0.28 V at 50 uA
XRcas vcas casdiode vss sky130_fd_pr__res_high_po w=0.69 l=10.7
* Decouple vcas here too, because the L = 0.5 um mirror's noise current into Rcas
* would otherwise reach the cascode gates in the band. The held V_pd code is trimmed
* with these in place, and taking them out moves the two-tone optimum: trim again.
XCvcasa vcas vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCvcasb vcas vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCvcasc vcas vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* XMref runs on a mirrored copy of the reference current, so its own threshold offset moves vcas and never Iref.
* 50 uA at 30 uA/um, core device length
XMref casdiode casdiode vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.554 as=0.554 pd=0.66 ps=0.66 sa=1.27 sb=1.75

* estimated wire loads
Cwpgate pgate vss 40f
Cwngate ngate vss 20f
Cwndiodecas ndiodecas vss 20f
Cwndegencas ndegencas vss 20f
Cwpcasc pcasc vss 20f
Cwpcasc1 pcasc1 vss 20f
Cwib1 ib1 vss 20f
Cwib2 ib2 vss 20f
Cwibd ibd vss 20f
Cwibt ibt vss 20f
Cwibuf ibuf vss 20f
Cwvcas vcas vss 20f
.ends kobnc_bias
