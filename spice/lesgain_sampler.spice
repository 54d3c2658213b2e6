.subckt lesgain_sampler TRACK TOPP TOPN VMID TGON TGONB AVDD AVSS

* top-plate switch gate
xn_in trackb TRACK AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_in trackb TRACK AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_top top_on trackb AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_top top_on trackb AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top-plate switches
* LVT at l = 0.25 conducts more than at 0.15 near mid-supply at ss -40 C (reverse short-channel
* effect), about 1.9 kohm against 2 pF there
xs_p TOPP top_on VMID AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs_n TOPN top_on VMID AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs_pn TOPP top_on TOPN AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* delay to the input gates, about 1 ns at tt from two long-channel stages
xn_d1 delay1 top_on AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_d1 delay1 top_on AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_d2 delay2 delay1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_d2 delay2 delay1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_d3 delay3 delay2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_d3 delay3 delay2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_d4 delay4 delay3 AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_d4 delay4 delay3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input gate drivers, 36 gates and wire each (up to 270 fF on TGON and 460 fF on TGONB at
* ss -40 C over the input range), widened with the input gates to keep the gate edges
xn_tgon TGON delay3 AVSS AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xp_tgon TGON delay3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xn_tgonb TGONB delay4 AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xp_tgonb TGONB delay4 AVDD AVDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=6 ad=2.9 as=3.867 pd=21.74 ps=28.99

.ends lesgain_sampler
