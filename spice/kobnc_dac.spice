* kobnc post-distortion DAC
.subckt kobnc_dac vdd vss ibd ibt code0 code1 code2 code3 pd_off vpd

* track M2's threshold
* Two units drawn exactly as M2's, 200 um at 0.25 uA/um (50 uA), so stress and
* length follow M2; 200 um2 holds its offset to about 0.05 code.
XMtrack_1 ibt ibt vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=17.08 as=17.08 pd=112.54 ps=112.54 sa=0.31 sb=0.31 sd=0.33
XMtrack_2 ibt ibt vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=17.08 as=17.08 pd=112.54 ps=112.54 sa=0.31 sb=0.31 sd=0.33

* scale it by 0.76
* From ss to ff the best V_pd moves about 60 mV where this diode moves 50, so no ratio follows
* it alone. The ratio and the string current's offset below code 0 are set together, on the
* two-tone trim tables of the five corners, so that the held code lands within one code and
* 0.5 dB of each corner's best.
* 4.2 kohm, four strips to keep the head mismatch near 0.5%
XRa0 ibt t0 vss sky130_fd_pr__res_high_po w=0.35 l=15.7
XRa1 ibt t0 vss sky130_fd_pr__res_high_po w=0.35 l=15.7
XRa2 ibt t0 vss sky130_fd_pr__res_high_po w=0.35 l=15.7
XRa3 ibt t0 vss sky130_fd_pr__res_high_po w=0.35 l=15.7
* 13.7 kohm, ten string units
XRb0 t0 b1 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRb1 b1 b2 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRb2 b2 b3 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRb3 b3 b4 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRb4 b4 b5 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRb5 b5 b6 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRb6 b6 b7 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRb7 b7 b8 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRb8 b8 b9 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRb9 b9 vss vss sky130_fd_pr__res_high_po w=1.41 l=4.75

* step the string
* 1.37 kohm at 10 uA gives 13.7 mV a code. The string current in Ra and Rb adds 2.4 codes below code 0.
XRu0 t0 t1 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu1 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu2 t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu3 t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu4 t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu5 t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu6 t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu7 t7 t8 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu8 t8 t9 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu9 t9 t10 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu10 t10 t11 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu11 t11 t12 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu12 t12 t13 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu13 t13 t14 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu14 t14 t15 vss sky130_fd_pr__res_high_po w=1.41 l=4.75
XRu15 t15 ibd vss sky130_fd_pr__res_high_po w=1.41 l=4.75

* invert the code bits
XMinv_code0_p code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.29 sb=0.29
XMinv_code0_n code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 sa=0.29 sb=0.29
XMinv_code1_p code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.29 sb=0.29
XMinv_code1_n code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 sa=0.29 sb=0.29
XMinv_code2_p code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.29 sb=0.29
XMinv_code2_n code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 sa=0.29 sb=0.29
XMinv_code3_p code3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.29 sb=0.29
XMinv_code3_n code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 sa=0.29 sb=0.29
XMinv_pd_off_p pd_on pd_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.29 sb=0.29
XMinv_pd_off_n pd_on pd_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 sa=0.29 sb=0.29

* select the tap
XMsw0_0 s0_0 code0_n t0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw0_1 s0_0 code0 t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31
XMsw0_2 s0_1 code0_n t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw0_3 s0_1 code0 t3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31
XMsw0_4 s0_2 code0_n t4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw0_5 s0_2 code0 t5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31
XMsw0_6 s0_3 code0_n t6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw0_7 s0_3 code0 t7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31
XMsw0_8 s0_4 code0_n t8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw0_9 s0_4 code0 t9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31
XMsw0_10 s0_5 code0_n t10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw0_11 s0_5 code0 t11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31
XMsw0_12 s0_6 code0_n t12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw0_13 s0_6 code0 t13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31
XMsw0_14 s0_7 code0_n t14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw0_15 s0_7 code0 t15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31
XMsw1_0 s1_0 code1_n s0_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw1_1 s1_0 code1 s0_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31
XMsw1_2 s1_1 code1_n s0_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw1_3 s1_1 code1 s0_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31
XMsw1_4 s1_2 code1_n s0_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw1_5 s1_2 code1 s0_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31
XMsw1_6 s1_3 code1_n s0_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw1_7 s1_3 code1 s0_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31
XMsw2_0 s2_0 code2_n s1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw2_1 s2_0 code2 s1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31
XMsw2_2 s2_1 code2_n s1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw2_3 s2_1 code2 s1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31
XMsw3_0 tap code3_n s2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
XMsw3_1 tap code3 s2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31

* pass the tap to V_pd
XMon vpd pd_on tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.31 sb=0.79
* pull V_pd down when off
XMoff vpd pd_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.165 as=0.31 pd=1.33 ps=2.62 sa=0.79 sb=0.31

.ends kobnc_dac
