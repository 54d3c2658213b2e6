.subckt lesgain_driver_hg INP INN OUTP OUTN VMID VBN VBT VCLN VCLP AVDD AVSS

* input and feedback strings, units of two 5.73 x 4.4 um strips
xrinp1 INP rinp1 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinp2 rinp1 rinp2 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinp3 rinp2 rinp3 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinp4 rinp3 rinp4 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinp5 rinp4 rinp5 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinp6 rinp5 rinp6 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinp7 rinp6 rinp7 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinp8 rinp7 rinp8 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinp9 rinp8 rinp9 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinp10 rinp9 rinp10 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinp11 rinp10 rinp11 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinp12 rinp11 SP AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinn1 INN rinn1 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinn2 rinn1 rinn2 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinn3 rinn2 rinn3 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinn4 rinn3 rinn4 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinn5 rinn4 rinn5 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinn6 rinn5 rinn6 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinn7 rinn6 rinn7 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinn8 rinn7 rinn8 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinn9 rinn8 rinn9 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinn10 rinn9 rinn10 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinn11 rinn10 rinn11 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrinn12 rinn11 SN AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp1 OUTP rfbp1 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp2 rfbp1 rfbp2 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp3 rfbp2 rfbp3 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp4 rfbp3 rfbp4 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp5 rfbp4 rfbp5 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp6 rfbp5 rfbp6 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp7 rfbp6 rfbp7 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp8 rfbp7 rfbp8 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp9 rfbp8 rfbp9 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp10 rfbp9 rfbp10 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp11 rfbp10 rfbp11 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp12 rfbp11 rfbp12 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp13 rfbp12 rfbp13 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp14 rfbp13 rfbp14 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp15 rfbp14 rfbp15 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp16 rfbp15 rfbp16 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp17 rfbp16 rfbp17 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp18 rfbp17 rfbp18 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp19 rfbp18 rfbp19 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp20 rfbp19 rfbp20 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp21 rfbp20 rfbp21 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp22 rfbp21 rfbp22 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp23 rfbp22 rfbp23 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp24 rfbp23 rfbp24 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp25 rfbp24 rfbp25 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp26 rfbp25 rfbp26 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp27 rfbp26 rfbp27 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp28 rfbp27 rfbp28 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp29 rfbp28 rfbp29 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp30 rfbp29 rfbp30 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp31 rfbp30 rfbp31 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp32 rfbp31 rfbp32 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp33 rfbp32 rfbp33 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp34 rfbp33 rfbp34 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp35 rfbp34 rfbp35 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp36 rfbp35 rfbp36 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp37 rfbp36 rfbp37 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp38 rfbp37 rfbp38 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp39 rfbp38 rfbp39 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp40 rfbp39 rfbp40 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp41 rfbp40 rfbp41 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp42 rfbp41 rfbp42 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp43 rfbp42 rfbp43 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp44 rfbp43 rfbp44 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp45 rfbp44 rfbp45 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp46 rfbp45 rfbp46 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbp47 rfbp46 SP AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn1 OUTN rfbn1 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn2 rfbn1 rfbn2 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn3 rfbn2 rfbn3 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn4 rfbn3 rfbn4 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn5 rfbn4 rfbn5 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn6 rfbn5 rfbn6 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn7 rfbn6 rfbn7 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn8 rfbn7 rfbn8 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn9 rfbn8 rfbn9 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn10 rfbn9 rfbn10 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn11 rfbn10 rfbn11 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn12 rfbn11 rfbn12 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn13 rfbn12 rfbn13 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn14 rfbn13 rfbn14 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn15 rfbn14 rfbn15 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn16 rfbn15 rfbn16 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn17 rfbn16 rfbn17 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn18 rfbn17 rfbn18 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn19 rfbn18 rfbn19 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn20 rfbn19 rfbn20 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn21 rfbn20 rfbn21 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn22 rfbn21 rfbn22 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn23 rfbn22 rfbn23 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn24 rfbn23 rfbn24 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn25 rfbn24 rfbn25 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn26 rfbn25 rfbn26 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn27 rfbn26 rfbn27 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn28 rfbn27 rfbn28 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn29 rfbn28 rfbn29 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn30 rfbn29 rfbn30 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn31 rfbn30 rfbn31 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn32 rfbn31 rfbn32 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn33 rfbn32 rfbn33 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn34 rfbn33 rfbn34 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn35 rfbn34 rfbn35 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn36 rfbn35 rfbn36 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn37 rfbn36 rfbn37 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn38 rfbn37 rfbn38 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn39 rfbn38 rfbn39 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn40 rfbn39 rfbn40 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn41 rfbn40 rfbn41 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn42 rfbn41 rfbn42 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn43 rfbn42 rfbn43 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn44 rfbn43 rfbn44 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn45 rfbn44 rfbn45 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn46 rfbn45 rfbn46 AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2
xrfbn47 rfbn46 SN AVSS sky130_fd_pr__res_high_po w=5.73 l=4.4 mult=2 m=2

* cancels the feedback strings' distributed lead
* Sized on the extracted cell, where the wiring adds about 10 fF to every string
* node. On this schematic alone the high-gain path therefore lags.
xcleadp OUTP SP sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
xcleadn OUTN SN sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3

* first stage, telescopic for dc gain
xm1 X1 SP TAIL AVSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9  $ weak inversion, gm/id near 20
xm2 X2 SN TAIL AVSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xm0 TAIL VBT AVSS AVSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=44 m=44  $ 44 units of 1.25 uA
xm16 D1 VCN X1 AVSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74  $ short, keeps the pole at x1 far above the clamped crossover
xm17 D2 VCN X2 AVSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xm20 D1 VCP Y1 AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9  $ long, for output resistance
xm21 D2 VCP Y2 AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xm3 Y1 CMFB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=46 m=46  $ half the tail and m14 in cmfb diode units
xm4 Y2 CMFB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=46 m=46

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
xm14 X1 VBT AVSS AVSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 1.25 uA
xm15 X2 VBT AVSS AVSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second stage
xm5 OUTIN D1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54  $ short, keeps the second pole high
xm6 OUTIP D2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54
xm7 OUTIN VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.22  $ 320 uA, sinks the full-scale input current with margin
xm8 OUTIP VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.22

* nulling resistors, zero placed for the clamped loop
* A longer rz lifts the clamped crossover past 300 MHz at ss -40 C, a shorter one
* loses phase at tt. With Cc at 20 um square, l = 4 keeps both above 60 deg.
xrzn D1 ZN AVSS sky130_fd_pr__res_high_po w=1 l=4
xrzp D2 ZP AVSS sky130_fd_pr__res_high_po w=1 l=4
xccn ZN OUTIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccp ZP OUTIP sky130_fd_pr__cap_mim_m3_1 w=20 l=20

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
xm9 CMFB CMS CS9 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 CMR CMREF CS10 AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11 CTAIL VBT AVSS AVSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8  $ 10 uA, same unit as the tail
xm12 CMFB CMFB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xm13 CMR CMR AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8

* output clamps, gates from replicas in the bias block
xmcnp SP VCLN OUTP AVSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22  $ moderate inversion at full scale
xmcnn SN VCLN OUTN AVSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22
xmcpp SP VCLP OUTP AVDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=13.92 ps=24.5
xmcpn SN VCLP OUTN AVDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=13.92 ps=24.5

.ends lesgain_driver_hg
