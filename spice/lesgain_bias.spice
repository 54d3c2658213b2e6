.subckt lesgain_bias IBIAS VMID VBN VBT VCLN VCLP AVDD AVSS

* input with self-biased cascode, IBIAS node is the cascode gate
xrsb IBIAS VBN AVSS sky130_fd_pr__res_high_po w=1 l=30
xmc0 VBN IBIAS NB0 AVSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16  $ 0.25 V across xrsb sets mb0's drain
xmb0 NB0 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16  $ 20 uA reference of the output-stage sinks

* pmos reference
xmc1 VBP IBIAS NB1 AVSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xmb1 NB1 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xmp0 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9

* long-channel reference for the first-stage tails
xmpt VBT VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xmnt VBT VBT AVSS AVSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=16 m=16  $ 16 tail units, 1.25 uA each

* VMID and the clamp taps, AVDD/2 +- 10/34 AVDD
* The taps sit as far out as the drivers' output stages allow at ss, -40 C and
* 1.62 V, so the high-gain clamp releases early out of overload and its knee
* leaks little at the switch point.
xrtop1 AVDD top1 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrtop2 top1 top2 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrtop3 top2 top3 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrtop4 top3 top4 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrtop5 top4 top5 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrtop6 top5 top6 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrtop7 top6 AH AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdh1 AH mdh1 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdh2 mdh1 mdh2 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdh3 mdh2 mdh3 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdh4 mdh3 mdh4 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdh5 mdh4 mdh5 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdh6 mdh5 mdh6 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdh7 mdh6 mdh7 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdh8 mdh7 mdh8 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdh9 mdh8 mdh9 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdh10 mdh9 VMID AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdl1 VMID mdl1 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdl2 mdl1 mdl2 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdl3 mdl2 mdl3 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdl4 mdl3 mdl4 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdl5 mdl4 mdl5 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdl6 mdl5 mdl6 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdl7 mdl6 mdl7 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdl8 mdl7 mdl8 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdl9 mdl8 mdl9 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrmdl10 mdl9 AL AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrbot1 AL bot1 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrbot2 bot1 bot2 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrbot3 bot2 bot3 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrbot4 bot3 bot4 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrbot5 bot4 bot5 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrbot6 bot5 bot6 AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xrbot7 bot6 AVSS AVSS sky130_fd_pr__res_high_po w=1 l=2.5
xcmid VMID AVSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* clamp replicas at 1 uA, their sources on the taps
xmpr VCLN VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1/20 of mp0
xmrn VCLN VCLN AL AVSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9  $ half a clamp
xmrp VCLP VCLP AH AVDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54  $ half a clamp
xmcr VCLP IBIAS NBR AVSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbr NBR VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1/20 of mb0
xcvcln VCLN AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvclp VCLP AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends lesgain_bias
