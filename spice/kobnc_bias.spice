* kobnc bias reference
.subckt kobnc_bias vdd vss ib1 ib2 ibd ibt ibuf vcas

* reference pair
* Run the pair at four times Iref, because the threshold offset of a single 1.68 um device moves Iref by about 20% (one sigma).
* 200 uA at 30 uA/um, core device length
XMdiode nmid1 ngate vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=4 ad=1.22 as=1.22 pd=3.13 ps=3.13
* 16 times the width of XMdiode at a quarter of its current, so Rb drops about 0.2 V
XMdegen nmid2 ngate nsource vss sky130_fd_pr__nfet_01v8 w=107.52 l=0.15 nf=64 ad=15.8 as=15.8 pd=20.5 ps=20.5
XRb nsource vss vss sky130_fd_pr__res_high_po w=1.41 l=15.9

* Bias both cascodes from ngate in weak inversion, so the pair drains sit near 0.22 V without a separate bias.
XMcascref ngate ngate nmid1 vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=40 ad=29.7 as=29.7 pd=16.9 ps=16.9
XMcascdegen pgate ngate nmid2 vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.97 as=7.97 pd=8.19 ps=8.19

* pfet mirror
* 4 to 1, 7 um fingers at 0.71 uA/um, L=1 for matching
XMmirref pmid1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=1 nf=40 ad=41.6 as=41.6 pd=18.9 ps=18.9
XMcpref ngate pcasc pmid1 vdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 nf=40 ad=41.6 as=41.6 pd=18.9 ps=18.9
XMmirdiode pmid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 nf=10 ad=11.2 as=11.2 pd=10.2 ps=10.2
XMcpdiode pgate pcasc pmid2 vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=10 ad=11.2 as=11.2 pd=10.2 ps=10.2

* The pfet cascode gate comes from a resistor divider, never from the loop, because a loop-fed gate lets the reference lock at zero.
XMcpbias pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38
* 4 uA, about 0.25 V across the mirror devices
XRcptop pdiode pcasc vss sky130_fd_pr__res_high_po w=0.35 l=70
XRcpbottom pcasc vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* start-up
* XMstart pulls pgate to vss. Tying it between pgate and ngate instead can hold the loop at a low-current point.
* about 3 uA pull-up
XMpullup kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1 ps=1
XMsense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=2.26 ps=2.26
XMstart pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1 ps=1

* output mirrors
XMmir1 mid1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=1 nf=40 ad=41.6 as=41.6 pd=18.9 ps=18.9
XMcasc1 ib1 pcasc mid1 vdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 nf=40 ad=41.6 as=41.6 pd=18.9 ps=18.9
XMmir2 mid2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=210 l=1 nf=30 ad=31.5 as=31.5 pd=16 ps=16
XMcasc2 ib2 pcasc mid2 vdd sky130_fd_pr__pfet_01v8 w=210 l=0.5 nf=30 ad=31.5 as=31.5 pd=16 ps=16
* 10 uA into the DAC string
XMmirdac middac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMcascdac ibd pcasc middac vdd sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* 70 uA into the DAC tracking device and its divider
XMmirtrack midtrack pgate vdd vdd sky130_fd_pr__pfet_01v8 w=98 l=1 nf=14 ad=14.21 as=16.24 pd=102.1 ps=116.6
XMcasctrack ibt pcasc midtrack vdd sky130_fd_pr__pfet_01v8 w=98 l=0.5 nf=14 ad=14.21 as=16.24 pd=102.1 ps=116.6
XMmirbuf midbuf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 nf=10 ad=11.2 as=11.2 pd=10.2 ps=10.2
XMcascbuf ibuf pcasc midbuf vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=10 ad=11.2 as=11.2 pd=10.2 ps=10.2

* cascode gate output
XMmircas midcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 nf=10 ad=11.2 as=11.2 pd=10.2 ps=10.2
XMcasccas vcas pcasc midcas vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=10 ad=11.2 as=11.2 pd=10.2 ps=10.2
* 5.6 kohm, about 0.28 V at 50 uA
XRcas vcas casdiode vss sky130_fd_pr__res_high_po w=0.69 l=10.7
* XMref runs on a mirrored copy of the reference current, so its own threshold offset moves vcas and never Iref.
* 50 uA at 30 uA/um, core device length
XMref casdiode casdiode vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=2.26 ps=2.26

* estimated wire loads
Cwpgate pgate vss 40f
Cwngate ngate vss 20f
Cwpcasc pcasc vss 20f
Cwib1 ib1 vss 20f
Cwib2 ib2 vss 20f
Cwibd ibd vss 20f
Cwibt ibt vss 20f
Cwibuf ibuf vss 20f
Cwvcas vcas vss 20f
.ends kobnc_bias
