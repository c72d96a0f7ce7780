* Analog test bus
.subckt kobnc_bus abus bus_sel0 bus_sel1 vpd outp vb2 vcas vdd vss

* Invert the selects
XMinv0n sel0_bar bus_sel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv0p sel0_bar bus_sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinv1n sel1_bar bus_sel1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv1p sel1_bar bus_sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sense resistor from outp
* 100 kohm in four 25 kohm segments, so outp sees about 1 fF
XRsense1 outp sense1 vss sky130_fd_pr__res_high_po w=0.35 l=24.2
XRsense2 sense1 sense2 vss sky130_fd_pr__res_high_po w=0.35 l=24.2
XRsense3 sense2 sense3 vss sky130_fd_pr__res_high_po w=0.35 l=24.2
XRsense4 sense3 sense vss sky130_fd_pr__res_high_po w=0.35 l=24.2

* CS bias current copy
* The same units and cascode as the core's CS bias mirror, so the copy sees the mirror's own drain voltage.
* Drawn as the mirror is: each pair at the centre of a run of ten, four dummies a side.
XMcopya copymid vb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=0.66 pd=4.33 ps=4.33 sa=2.23 sb=2.71
XMcopyb copymid vb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=0.66 pd=4.33 ps=4.33 sa=2.71 sb=2.23
XMcopyca copy vcas copymid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=0.66 pd=4.33 ps=4.33 sa=2.23 sb=2.71
XMcopycb copy vcas copymid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=0.66 pd=4.33 ps=4.33 sa=2.71 sb=2.23
XMcopycda copymid vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=0.66 pd=4.33 ps=4.33 sa=1.75 sb=3.19
XMcopycdb copymid vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=0.66 pd=4.33 ps=4.33 sa=3.19 sb=1.75

* Select by bus_sel0
* Two switches in series drop under 0.17 V at 150 uA at ss
XMvpdn vpd bus_sel0 low vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2
XMvpdp vpd sel0_bar low vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2
XMsensen sense sel0_bar high vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2
XMsensep sense bus_sel0 high vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2
XMcopyn copy bus_sel0 high vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2
XMcopyp copy sel0_bar high vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2

* Select by bus_sel1
* With 00 the node low floats, so abus is high impedance
XMlown low sel1_bar abus vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2
XMlowp low bus_sel1 abus vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2
XMhighn high bus_sel1 abus vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2
XMhighp high sel1_bar abus vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2
.ends kobnc_bus
