.subckt lesgain_logic CLK RST_N MODE1 MODE0 CMP TRACK TRACKB CLKC CLKCB SEL SELB ENU ENUB ENH ENHB
+ XU7 XU6 XU5 XU4 XU3 XU2 XU1 XU0
+ XUB7 XUB6 XUB5 XUB4 XUB3 XUB2 XUB1 XUB0
+ YU7 YU6 YU5 YU4 YU3 YU2 YU1 YU0
+ YUB7 YUB6 YUB5 YUB4 YUB3 YUB2 YUB1 YUB0
+ XH7 XH6 XH5 XH4 XH3 XH2 XH1 XH0
+ XHB7 XHB6 XHB5 XHB4 XHB3 XHB2 XHB1 XHB0
+ YH7 YH6 YH5 YH4 YH3 YH2 YH1 YH0
+ YHB7 YHB6 YHB5 YHB4 YHB3 YHB2 YHB1 YHB0
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 GAIN
+ WORD10 WORD9 WORD8 WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0 VALID

* inputs
ain [CLK RST_N MODE1 MODE0 CMP]
+ [dclk drst_n dmode1 dmode0 dcmp] logic_in

* controller
* d_cosim passes the Verilog top's ports in declaration order, the inputs in one node list and the
* outputs in the other, and the first node of each port is its most significant bit. So the lists
* below follow the port order of this subcircuit. The Icarus shim keeps each port in one 32-bit
* word, so the outputs are split into four ports of at most 32 bits.
acore [dclk drst_n dmode1 dmode0 dcmp]
+ [dtrack dtrackb dclkc dclkcb dsel dselb denu denub denh denhb
+ dxu7 dxu6 dxu5 dxu4 dxu3 dxu2 dxu1 dxu0
+ dxub7 dxub6 dxub5 dxub4 dxub3 dxub2 dxub1 dxub0
+ dyu7 dyu6 dyu5 dyu4 dyu3 dyu2 dyu1 dyu0
+ dyub7 dyub6 dyub5 dyub4 dyub3 dyub2 dyub1 dyub0
+ dxh7 dxh6 dxh5 dxh4 dxh3 dxh2 dxh1 dxh0
+ dxhb7 dxhb6 dxhb5 dxhb4 dxhb3 dxhb2 dxhb1 dxhb0
+ dyh7 dyh6 dyh5 dyh4 dyh3 dyh2 dyh1 dyh0
+ dyhb7 dyhb6 dyhb5 dyhb4 dyhb3 dyhb2 dyhb1 dyhb0
+ dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dgain
+ dword10 dword9 dword8 dword7 dword6 dword5 dword4 dword3 dword2 dword1 dword0 dvalid] logic_core

* outputs
aout [dtrack dtrackb dclkc dclkcb dsel dselb denu denub denh denhb
+ dxu7 dxu6 dxu5 dxu4 dxu3 dxu2 dxu1 dxu0
+ dxub7 dxub6 dxub5 dxub4 dxub3 dxub2 dxub1 dxub0
+ dyu7 dyu6 dyu5 dyu4 dyu3 dyu2 dyu1 dyu0
+ dyub7 dyub6 dyub5 dyub4 dyub3 dyub2 dyub1 dyub0
+ dxh7 dxh6 dxh5 dxh4 dxh3 dxh2 dxh1 dxh0
+ dxhb7 dxhb6 dxhb5 dxhb4 dxhb3 dxhb2 dxhb1 dxhb0
+ dyh7 dyh6 dyh5 dyh4 dyh3 dyh2 dyh1 dyh0
+ dyhb7 dyhb6 dyhb5 dyhb4 dyhb3 dyhb2 dyhb1 dyhb0
+ dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dgain
+ dword10 dword9 dword8 dword7 dword6 dword5 dword4 dword3 dword2 dword1 dword0 dvalid]
+ [TRACK TRACKB CLKC CLKCB SEL SELB ENU ENUB ENH ENHB
+ XU7 XU6 XU5 XU4 XU3 XU2 XU1 XU0
+ XUB7 XUB6 XUB5 XUB4 XUB3 XUB2 XUB1 XUB0
+ YU7 YU6 YU5 YU4 YU3 YU2 YU1 YU0
+ YUB7 YUB6 YUB5 YUB4 YUB3 YUB2 YUB1 YUB0
+ XH7 XH6 XH5 XH4 XH3 XH2 XH1 XH0
+ XHB7 XHB6 XHB5 XHB4 XHB3 XHB2 XHB1 XHB0
+ YH7 YH6 YH5 YH4 YH3 YH2 YH1 YH0
+ YHB7 YHB6 YHB5 YHB4 YHB3 YHB2 YHB1 YHB0
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 GAIN
+ WORD10 WORD9 WORD8 WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0 VALID] logic_out

* the delays stand for a flop's clock to output
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lesgain_cosim.vvp"] delay=0.3n
.model logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n
.ends lesgain_logic
