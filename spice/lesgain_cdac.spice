* lesgain_cdac: split binary capacitor array with bottom-plate switches

.subckt lesgain_cdac INP INN TOPP TOPN TGON TGONB EN X7 X6 X5 X4 X3 X2 X1 X0 XB7 XB6 XB5 XB4 XB3 XB2 XB1 XB0 Y7 Y6 Y5 Y4 Y3 Y2 Y1 Y0 YB7 YB6 YB5 YB4 YB3 YB2 YB1 YB0 VREF DVDD AVDD AVSS

* dac enable, never while the input gates conduct
xn_nand1 enable_b EN nand_mid AVSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xn_nand2 nand_mid TGONB AVSS AVSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp_nand1 enable_b EN AVDD AVDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp_nand2 enable_b TGONB AVDD AVDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xn_en enable enable_b AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_en enable enable_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rail switches, one set a side
* The enable devices are shared by the plates of one side, so a single LVT
* device with the full 0.83 V of drive passes VREF to each plate. While
* disabled the plates of a side may share a rail, which moves no top-plate charge.
xpe_p vref_p enable_b VREF AVDD sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
xne_p gnd_p enable AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpe_n vref_n enable_b VREF AVDD sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
xne_n gnd_n enable AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* p7a
xcp7a TOPP p7a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=180.897
xtn_p7a INP TGON p7a AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtp_p7a INP TGONB p7a AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpd_p7a p7a X7 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnd_p7a p7a X7 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p7b
xcp7b TOPP p7b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=180.897
xtn_p7b INP TGON p7b AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtp_p7b INP TGONB p7b AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpd_p7b p7b YB7 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnd_p7b p7b YB7 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p6a
xcp6a TOPP p6a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=90.373
xtn_p6a INP TGON p6a AVSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtp_p6a INP TGONB p6a AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_p6a p6a X6 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnd_p6a p6a X6 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p6b
xcp6b TOPP p6b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=90.373
xtn_p6b INP TGON p6b AVSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtp_p6b INP TGONB p6b AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_p6b p6b YB6 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnd_p6b p6b YB6 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p5a
xcp5a TOPP p5a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=45.112
xtn_p5a INP TGON p5a AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtp_p5a INP TGONB p5a AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_p5a p5a X5 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd_p5a p5a X5 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* p5b
xcp5b TOPP p5b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=45.112
xtn_p5b INP TGON p5b AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtp_p5b INP TGONB p5b AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_p5b p5b YB5 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd_p5b p5b YB5 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* p4a
xcp4a TOPP p4a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=22.481
xtn_p4a INP TGON p4a AVSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.25 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xtp_p4a INP TGONB p4a AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_p4a p4a X4 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd_p4a p4a X4 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p4b
xcp4b TOPP p4b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=22.481
xtn_p4b INP TGON p4b AVSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.25 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xtp_p4b INP TGONB p4b AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_p4b p4b YB4 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd_p4b p4b YB4 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p3a
xcp3a TOPP p3a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=11.165
xtn_p3a INP TGON p3a AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_p3a INP TGONB p3a AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd_p3a p3a X3 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd_p3a p3a X3 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p3b
xcp3b TOPP p3b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=11.165
xtn_p3b INP TGON p3b AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_p3b INP TGONB p3b AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd_p3b p3b YB3 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd_p3b p3b YB3 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p2a
xcp2a TOPP p2a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=5.508
xtn_p2a INP TGON p2a AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_p2a INP TGONB p2a AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_p2a p2a X2 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnd_p2a p2a X2 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p2b
xcp2b TOPP p2b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=5.508
xtn_p2b INP TGON p2b AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_p2b INP TGONB p2b AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_p2b p2b YB2 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnd_p2b p2b YB2 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p1a
xcp1a TOPP p1a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=2.679
xtn_p1a INP TGON p1a AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_p1a INP TGONB p1a AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_p1a p1a X1 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd_p1a p1a X1 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p1b
xcp1b TOPP p1b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=2.679
xtn_p1b INP TGON p1b AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_p1b INP TGONB p1b AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_p1b p1b YB1 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd_p1b p1b YB1 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p0a
xcp0a TOPP p0a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=1.264
xtn_p0a INP TGON p0a AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_p0a INP TGONB p0a AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_p0a p0a X0 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd_p0a p0a X0 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p0b
xcp0b TOPP p0b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=1.264
xtn_p0b INP TGON p0b AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_p0b INP TGONB p0b AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_p0b p0b YB0 vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd_p0b p0b YB0 gnd_p AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy, its halves tied to the rails
xcpda TOPP vref_p sky130_fd_pr__cap_mim_m3_1 w=1.264 l=1.264
xtn_pda INP TGON vref_p AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_pda INP TGONB vref_p AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpdb TOPP gnd_p sky130_fd_pr__cap_mim_m3_1 w=1.264 l=1.264
xtn_pdb INP TGON gnd_p AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_pdb INP TGONB gnd_p AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n7a
xcn7a TOPN n7a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=180.897
xtn_n7a INN TGON n7a AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtp_n7a INN TGONB n7a AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpd_n7a n7a Y7 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnd_n7a n7a Y7 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n7b
xcn7b TOPN n7b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=180.897
xtn_n7b INN TGON n7b AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtp_n7b INN TGONB n7b AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpd_n7b n7b XB7 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnd_n7b n7b XB7 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n6a
xcn6a TOPN n6a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=90.373
xtn_n6a INN TGON n6a AVSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtp_n6a INN TGONB n6a AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_n6a n6a Y6 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnd_n6a n6a Y6 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n6b
xcn6b TOPN n6b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=90.373
xtn_n6b INN TGON n6b AVSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtp_n6b INN TGONB n6b AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_n6b n6b XB6 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnd_n6b n6b XB6 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n5a
xcn5a TOPN n5a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=45.112
xtn_n5a INN TGON n5a AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtp_n5a INN TGONB n5a AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_n5a n5a Y5 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd_n5a n5a Y5 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* n5b
xcn5b TOPN n5b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=45.112
xtn_n5b INN TGON n5b AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtp_n5b INN TGONB n5b AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_n5b n5b XB5 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd_n5b n5b XB5 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* n4a
xcn4a TOPN n4a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=22.481
xtn_n4a INN TGON n4a AVSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.25 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xtp_n4a INN TGONB n4a AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_n4a n4a Y4 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd_n4a n4a Y4 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n4b
xcn4b TOPN n4b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=22.481
xtn_n4b INN TGON n4b AVSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.25 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xtp_n4b INN TGONB n4b AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_n4b n4b XB4 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd_n4b n4b XB4 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n3a
xcn3a TOPN n3a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=11.165
xtn_n3a INN TGON n3a AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_n3a INN TGONB n3a AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd_n3a n3a Y3 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd_n3a n3a Y3 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n3b
xcn3b TOPN n3b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=11.165
xtn_n3b INN TGON n3b AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_n3b INN TGONB n3b AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd_n3b n3b XB3 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd_n3b n3b XB3 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n2a
xcn2a TOPN n2a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=5.508
xtn_n2a INN TGON n2a AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_n2a INN TGONB n2a AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_n2a n2a Y2 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnd_n2a n2a Y2 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n2b
xcn2b TOPN n2b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=5.508
xtn_n2b INN TGON n2b AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_n2b INN TGONB n2b AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_n2b n2b XB2 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnd_n2b n2b XB2 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n1a
xcn1a TOPN n1a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=2.679
xtn_n1a INN TGON n1a AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_n1a INN TGONB n1a AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_n1a n1a Y1 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd_n1a n1a Y1 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n1b
xcn1b TOPN n1b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=2.679
xtn_n1b INN TGON n1b AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_n1b INN TGONB n1b AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_n1b n1b XB1 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd_n1b n1b XB1 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n0a
xcn0a TOPN n0a sky130_fd_pr__cap_mim_m3_1 w=1.264 l=1.264
xtn_n0a INN TGON n0a AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_n0a INN TGONB n0a AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_n0a n0a Y0 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd_n0a n0a Y0 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n0b
xcn0b TOPN n0b sky130_fd_pr__cap_mim_m3_1 w=1.264 l=1.264
xtn_n0b INN TGON n0b AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_n0b INN TGONB n0b AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_n0b n0b XB0 vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd_n0b n0b XB0 gnd_n AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy, its halves tied to the rails
xcnda TOPN vref_n sky130_fd_pr__cap_mim_m3_1 w=1.264 l=1.264
xtn_nda INN TGON vref_n AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_nda INN TGONB vref_n AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcndb TOPN gnd_n sky130_fd_pr__cap_mim_m3_1 w=1.264 l=1.264
xtn_ndb INN TGON gnd_n AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp_ndb INN TGONB gnd_n AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_topp TOPP AVSS 60f
cw_topn TOPN AVSS 60f
cw_tgon TGON AVSS 30f
cw_tgonb TGONB AVSS 30f
cw_enable_b enable_b AVSS 20f
cw_enable enable AVSS 20f

.ends lesgain_cdac
