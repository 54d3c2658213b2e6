* lesgain: the channel

.include lesgain_logic.spice

.subckt lesgain INP INN VREF IBIAS CLK RST_N MODE1 MODE0
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 GAIN
+ WORD10 WORD9 WORD8 WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0 VALID
+ AVDD AVSS DVDD DVSS

* bias and drivers
xbias IBIAS VMID VBN VBT VCLN VCLP AVDD AVSS lesgain_bias
xdrive_h INP INN OUTHP OUTHN VMID VBN VBT VCLN VCLP AVDD AVSS lesgain_driver_hg
xdrive_u INP INN OUTUP OUTUN VMID VBN VBT AVDD AVSS lesgain_driver_unity

* routing from the drivers to the arrays, which is not drawn
cwire_hp OUTHP AVSS 30f
cwire_hn OUTHN AVSS 30f
cwire_up OUTUP AVSS 30f
cwire_un OUTUN AVSS 30f

* high-gain array
xsample_h track_a TOPHP TOPHN VMID tgon_h tgonb_h AVDD AVSS lesgain_sampler
xdac_h OUTHP OUTHN TOPHP TOPHN tgon_h tgonb_h enh_a
+ XH7 XH6 XH5 XH4 XH3 XH2 XH1 XH0 XHB7 XHB6 XHB5 XHB4 XHB3 XHB2 XHB1 XHB0
+ YH7 YH6 YH5 YH4 YH3 YH2 YH1 YH0 YHB7 YHB6 YHB5 YHB4 YHB3 YHB2 YHB1 YHB0
+ VREF DVDD AVDD AVSS lesgain_cdac

* unity array
xsample_u track_a TOPUP TOPUN VMID tgon_u tgonb_u AVDD AVSS lesgain_sampler
xdac_u OUTUP OUTUN TOPUP TOPUN tgon_u tgonb_u enu_a
+ XU7 XU6 XU5 XU4 XU3 XU2 XU1 XU0 XUB7 XUB6 XUB5 XUB4 XUB3 XUB2 XUB1 XUB0
+ YU7 YU6 YU5 YU4 YU3 YU2 YU1 YU0 YUB7 YUB6 YUB5 YUB4 YUB3 YUB2 YUB1 YUB0
+ VREF DVDD AVDD AVSS lesgain_cdac

* comparator, on either array
xcompare TOPUP TOPUN TOPHP TOPHN sel_a clkc_a cmp_q cmp_qb AVDD AVSS lesgain_comparator

* controls up to AVDD, decision down to DVDD
xshift_track TRACK TRACKB track_a track_ab AVDD AVSS lesgain_shifter
xshift_clkc CLKC CLKCB clkc_a clkc_ab AVDD AVSS lesgain_shifter
xshift_sel SEL SELB sel_a sel_ab AVDD AVSS lesgain_shifter
xshift_enu ENU ENUB enu_a enu_ab AVDD AVSS lesgain_shifter
xshift_enh ENH ENHB enh_a enh_ab AVDD AVSS lesgain_shifter
xshift_cmp cmp_q cmp_qb CMP CMPB DVDD DVSS lesgain_shifter

* control wiring across the arrays
cwire_track track_a AVSS 40f
cwire_clkc clkc_a AVSS 20f
cwire_sel sel_a AVSS 20f

* pin receivers
xreceive_clk CLK DVSS DVSS DVDD DVDD clk_in sky130_fd_sc_hd__clkbuf_2
xreceive_rst RST_N DVSS DVSS DVDD DVDD rst_n_in sky130_fd_sc_hd__buf_2
xreceive_mode1 MODE1 DVSS DVSS DVDD DVDD mode1_in sky130_fd_sc_hd__buf_2
xreceive_mode0 MODE0 DVSS DVSS DVDD DVDD mode0_in sky130_fd_sc_hd__buf_2

* control logic, co-simulated
xlogic clk_in rst_n_in mode1_in mode0_in CMP TRACK TRACKB CLKC CLKCB SEL SELB ENU ENUB ENH ENHB
+ XU7 XU6 XU5 XU4 XU3 XU2 XU1 XU0 XUB7 XUB6 XUB5 XUB4 XUB3 XUB2 XUB1 XUB0
+ YU7 YU6 YU5 YU4 YU3 YU2 YU1 YU0 YUB7 YUB6 YUB5 YUB4 YUB3 YUB2 YUB1 YUB0
+ XH7 XH6 XH5 XH4 XH3 XH2 XH1 XH0 XHB7 XHB6 XHB5 XHB4 XHB3 XHB2 XHB1 XHB0
+ YH7 YH6 YH5 YH4 YH3 YH2 YH1 YH0 YHB7 YHB6 YHB5 YHB4 YHB3 YHB2 YHB1 YHB0
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 GAIN
+ WORD10 WORD9 WORD8 WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0 VALID lesgain_logic

.ends lesgain
