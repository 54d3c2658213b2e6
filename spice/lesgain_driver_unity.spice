.subckt lesgain_driver_unity INP INN OUTP OUTN VMID VBN VBT AVDD AVSS

* input and feedback strings, one 5.73 x 5.7 um strip a unit. The unity
* network loads its output stage with the same resistance as the high-gain
* one, so both loop bandwidths follow the sheet resistance alike.
xrinp1 INP rinp1 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinp2 rinp1 rinp2 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinp3 rinp2 rinp3 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinp4 rinp3 rinp4 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinp5 rinp4 rinp5 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinp6 rinp5 rinp6 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinp7 rinp6 rinp7 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinp8 rinp7 rinp8 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinp9 rinp8 rinp9 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinp10 rinp9 rinp10 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinp11 rinp10 rinp11 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinp12 rinp11 SP AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinn1 INN rinn1 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinn2 rinn1 rinn2 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinn3 rinn2 rinn3 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinn4 rinn3 rinn4 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinn5 rinn4 rinn5 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinn6 rinn5 rinn6 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinn7 rinn6 rinn7 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinn8 rinn7 rinn8 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinn9 rinn8 rinn9 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinn10 rinn9 rinn10 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinn11 rinn10 rinn11 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrinn12 rinn11 SN AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbp1 OUTP rfbp1 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbp2 rfbp1 rfbp2 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbp3 rfbp2 rfbp3 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbp4 rfbp3 rfbp4 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbp5 rfbp4 rfbp5 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbp6 rfbp5 rfbp6 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbp7 rfbp6 rfbp7 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbp8 rfbp7 rfbp8 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbp9 rfbp8 rfbp9 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbp10 rfbp9 rfbp10 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbp11 rfbp10 rfbp11 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbp12 rfbp11 SP AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbn1 OUTN rfbn1 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbn2 rfbn1 rfbn2 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbn3 rfbn2 rfbn3 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbn4 rfbn3 rfbn4 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbn5 rfbn4 rfbn5 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbn6 rfbn5 rfbn6 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbn7 rfbn6 rfbn7 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbn8 rfbn7 rfbn8 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbn9 rfbn8 rfbn9 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbn10 rfbn9 rfbn10 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbn11 rfbn10 rfbn11 AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7
xrfbn12 rfbn11 SN AVSS sky130_fd_pr__res_high_po w=5.73 l=5.7

* lead across each feedback string, sized as N*Cu/6 for the earlier two-strip
* units; the compensation caps below are trimmed with it in place
xcleadp OUTP SP sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xcleadn OUTN SN sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65

* first stage, telescopic for dc gain
xm1 X1 SP TAIL AVSS sky130_fd_pr__nfet_01v8_lvt w=19.09 l=0.5 nf=4 ad=3.691 as=3.691 pd=1.16 ps=13.89  $ the high-gain pair's current density, four fingers for a common-centroid quad
xm2 X2 SN TAIL AVSS sky130_fd_pr__nfet_01v8_lvt w=19.09 l=0.5 nf=4 ad=3.691 as=3.691 pd=1.16 ps=13.89
xm0 TAIL VBT AVSS AVSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=21 m=21  $ 21 units, beta*gbw near the high-gain path's
xm16 D1 VCN X1 AVSS sky130_fd_pr__nfet_01v8_lvt w=9.545 l=0.25 nf=4 ad=1.384 as=2.768 pd=0.58 ps=10.71  $ short, keeps the pole at x1 far above the clamped crossover; four fingers for a quad
xm17 D2 VCN X2 AVSS sky130_fd_pr__nfet_01v8_lvt w=9.545 l=0.25 nf=4 ad=1.384 as=2.768 pd=0.58 ps=10.71
xm20 D1 VCP Y1 AVDD sky130_fd_pr__pfet_01v8_lvt w=19.09 l=1 nf=4 ad=2.768 as=4.152 pd=1.16 ps=11.29  $ long, for output resistance
xm21 D2 VCP Y2 AVDD sky130_fd_pr__pfet_01v8_lvt w=19.09 l=1 nf=4 ad=2.768 as=4.152 pd=1.16 ps=11.29
xm3 Y1 CMFB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=23 m=23  $ half the tail and m14 in cmfb diode units
xm4 Y2 CMFB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=23 m=23

* cascode gates
* VCN rides on TAIL, so the pair keeps its drain-source voltage over the input
* common mode. The standard-vt diode against the lvt cascode sets about 0.17 V
* there, which still leaves the cascode saturated at ss -40 C, where m5 takes 1 V.
xm18 VCN VCN TAIL AVSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ standard vt against the lvt cascode
xm19 VCN CMFB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2  $ two cmfb diode units
xm22 VCP VCP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about 0.3 V across m3 and m4
xm23 VCP VBT AVSS AVSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one tail unit

* With both outputs low the clamps drag the summing nodes below the pair's
* threshold and the loads turn off. These sinks then pull D1 and D2 down
* through the cascodes, so the output stage lifts the outputs out of that state.
xm14 X1 VBT AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=2 m=2  $ 1.25 uA, two fingers in a quad with m15
xm15 X2 VBT AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=2 m=2

* second stage
xm5 OUTIN D1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54  $ short, keeps the second pole high
xm6 OUTIP D2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54
xm7 OUTIN VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.22  $ 320 uA, sinks the full-scale input current with margin
xm8 OUTIP VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.22

* nulling resistors, zero placed for the clamped loop
xrzn D1 ZN AVSS sky130_fd_pr__res_high_po w=1 l=5.7
xrzp D2 ZP AVSS sky130_fd_pr__res_high_po w=1 l=5.7
* Cc 11 % above the high-gain path's sets the two group delays equal across the
* corners (paths bench on the extracted drivers).
xccn ZN OUTIN sky130_fd_pr__cap_mim_m3_1 w=21.05 l=21.05
xccp ZP OUTIP sky130_fd_pr__cap_mim_m3_1 w=21.05 l=21.05

* output resistors, the loop-gain probe points
xroutp OUTIP OUTP AVSS sky130_fd_pr__res_high_po w=5.73 l=1 mult=2 m=2
xroutn OUTIN OUTN AVSS sky130_fd_pr__res_high_po w=5.73 l=1 mult=2 m=2

* common-mode feedback
xrcmp OUTP CMS AVSS sky130_fd_pr__res_high_po w=0.69 l=80
xrcmn OUTN CMS AVSS sky130_fd_pr__res_high_po w=0.69 l=80
xccmp OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xccmn OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* The arrays' top plates move VMID, so the reference is filtered here to keep
* that path out of the common-mode loop.
xrref VMID CMREF AVSS sky130_fd_pr__res_high_po w=0.69 l=100
xcref CMREF AVSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* degeneration holds the common-mode crossover near 10 MHz
xrdeg9 CS9 CTAIL AVSS sky130_fd_pr__res_high_po w=0.69 l=40
xrdeg10 CS10 CTAIL AVSS sky130_fd_pr__res_high_po w=0.69 l=40
xm9 CMFB CMS CS9 AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4  $ four fingers, interleaved with m10
xm10 CMR CMREF CS10 AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
xm11 CTAIL VBT AVSS AVSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8  $ 10 uA, same unit as the tail
xm12 CMFB CMFB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xm13 CMR CMR AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8

* copies of the high-gain clamps, held off, for equal loads
xmcnp SP AVSS OUTP AVSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22
xmcnn SN AVSS OUTN AVSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22
xmcpp SP AVDD OUTP AVDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=13.92 ps=24.5
xmcpn SN AVDD OUTN AVDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=13.92 ps=24.5

.ends lesgain_driver_unity
