* kobnc bias reference
.subckt kobnc_bias vdd vss ib1 ib2 ibd ibuf vcas

* reference pair
* 50 uA at 30 uA/um, core device length
XMref nmid1 ngate vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=2.26 ps=2.26
* four times XMref, so gm of XMref near 0.82/Rb
XMdegen nmid2 ngate nsource vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=4 ad=1.22 as=1.22 pd=3.13 ps=3.13
XRb nsource vss vss sky130_fd_pr__res_high_po w=1.41 l=7.2

* Bias both cascodes from ngate in weak inversion, so the pair drains sit near 0.25 V without a separate bias.
XMcascref ngate ngate nmid1 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=15.2 as=15.2 pd=11.1 ps=11.1
XMcascdegen pgate ngate nmid2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=15.2 as=15.2 pd=11.1 ps=11.1

* pfet mirror
* 10 units of 5 uA at 1.4 uA/um
XMmirref pmid1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=10 ad=5.58 as=5.58 pd=6.69 ps=6.69
XMcpref ngate pcasc pmid1 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=10 ad=5.58 as=5.58 pd=6.69 ps=6.69
XMmirdiode pmid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=10 ad=5.58 as=5.58 pd=6.69 ps=6.69
XMcpdiode pgate pcasc pmid2 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=10 ad=5.58 as=5.58 pd=6.69 ps=6.69

* The pfet cascode gate comes from a resistor divider, never from the loop, because a loop-fed gate lets the reference lock at zero.
XMcpbias pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=2 ad=1.52 as=1.52 pd=4.37 ps=4.37
* about 0.25 V across the mirror devices
XRcptop pdiode pcasc vss sky130_fd_pr__res_high_po w=0.35 l=28
XRcpbottom pcasc vss vss sky130_fd_pr__res_high_po w=0.35 l=40

* start-up
* XMstart pulls pgate to vss. Tying it between pgate and ngate instead can hold the loop at a low-current point.
* about 3 uA pull-up
XMpullup kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1 ps=1
XMsense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=2.26 ps=2.26
XMstart pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1 ps=1

* output mirrors
XMmir1 mid1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=20 ad=10.7 as=10.7 pd=9.59 ps=9.59
XMcasc1 ib1 pcasc mid1 vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=20 ad=10.7 as=10.7 pd=9.59 ps=9.59
XMmir2 mid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=105 l=0.5 nf=30 ad=15.7 as=15.7 pd=12.5 ps=12.5
XMcasc2 ib2 pcasc mid2 vdd sky130_fd_pr__pfet_01v8 w=105 l=0.5 nf=30 ad=15.7 as=15.7 pd=12.5 ps=12.5
XMmirdac middac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=4 ad=2.54 as=2.54 pd=4.95 ps=4.95
XMcascdac ibd pcasc middac vdd sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=4 ad=2.54 as=2.54 pd=4.95 ps=4.95
XMmirbuf midbuf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=10 ad=5.58 as=5.58 pd=6.69 ps=6.69
XMcascbuf ibuf pcasc midbuf vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=10 ad=5.58 as=5.58 pd=6.69 ps=6.69

* cascode gate output
XMmircas midcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=5 ad=3.04 as=3.04 pd=5.24 ps=5.24
XMcasccas vcas pcasc midcas vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=5 ad=3.04 as=3.04 pd=5.24 ps=5.24
* 14 kohm, about 0.35 V at 25 uA
XRcas vcas casdiode vss sky130_fd_pr__res_high_po w=0.69 l=30
* 25 uA at 12.5 uA/um, Vgs near 0.8 V
XMvcas casdiode casdiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* estimated wire loads
Cwpgate pgate vss 20f
Cwngate ngate vss 10f
Cwpcasc pcasc vss 10f
Cwib1 ib1 vss 20f
Cwib2 ib2 vss 20f
Cwibd ibd vss 20f
Cwibuf ibuf vss 20f
Cwvcas vcas vss 20f
.ends kobnc_bias
