* Test buffer
.subckt kobnc_buffer outp outn bufp bufn buf_en ibuf vdd vss

* Buffer buf_en
XMinv1n enable_bar buf_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv1p enable_bar buf_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinv2n enable enable_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv2p enable enable_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sink bias diode
* 50 uA at 6 uA/um, gate near 0.8 V
XMdiode ibuf sink_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Disconnect the diode gate and ground the sink gates when disabled
* The diode then takes no current, so ibuf rises to vdd and the bias mirror output carries none.
XMtien ibuf enable sink_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtiep ibuf enable_bar sink_gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpull sink_gate enable_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Current sinks
* 50 times the diode, Vdsat near 0.2 V, long L for low gds
XMsinkp bufp sink_gate vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=40 ad=58 as=58 pd=212 ps=212
XMsinkn bufn sink_gate vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=40 ad=58 as=58 pd=212 ps=212

* Source followers
* 2.4 mA at 40 uA/um, gm near 20 mS
* Keep them narrow because each um adds about 0.9 fF to outp or outn.
XMfolp drain outp bufp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=8.7 pd=61.7 ps=61.7
XMfoln drain outn bufn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=8.7 pd=61.7 ps=61.7

* Drain header
* 5 mA with under 0.2 V drop at ss
XMhead drain enable_bar vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=14.5 pd=103 ps=103

* Keep the follower sources up when disabled
* About 1 uA lifts the drains to vdd, so the followers cut off and their gates show little channel charge.
* Into grounded tester loads this current is the only one that flows.
XMkeep drain enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kobnc_buffer
