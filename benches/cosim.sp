lesgain logic under co-simulation with a stand-in comparator

.param dvdd=1.8
.param tclk={1/28e6}
.param tstart={10n+2*tclk}
.options num_threads=1

.include ../spice/lesgain_logic.spice

* clock and reset
* two extra cycles ahead of the first sample, for the reset synchroniser
vclk clk_source 0 pulse(0 {dvdd} {tstart-0.25n-2*tclk} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk 50
cclk clk 0 20f
vrst rst_n 0 pwl(0 0 4n 0 4.5n {dvdd})

* mode 0 for the first sample, mode 1 from the second
vmode1 mode1 0 0
vmode0 mode0 0 pwl(0 0 {tstart+14.5*tclk} 0 {tstart+14.5*tclk+0.5n} {dvdd})

* cmp is high at the rising edges that enter even cycles and changes 2 ns after the falling edge,
* so every sample reads code 85
vcmp cmp 0 pulse(0 {dvdd} {tstart+1.5*tclk+2n} 0.5n 0.5n {tclk-0.5n} {2*tclk})

xlogic clk rst_n mode1 mode0 cmp track trackb clkc clkcb sel selb enu enub enh enhb
+ xu7 xu6 xu5 xu4 xu3 xu2 xu1 xu0 xub7 xub6 xub5 xub4 xub3 xub2 xub1 xub0
+ yu7 yu6 yu5 yu4 yu3 yu2 yu1 yu0 yub7 yub6 yub5 yub4 yub3 yub2 yub1 yub0
+ xh7 xh6 xh5 xh4 xh3 xh2 xh1 xh0 xhb7 xhb6 xhb5 xhb4 xhb3 xhb2 xhb1 xhb0
+ yh7 yh6 yh5 yh4 yh3 yh2 yh1 yh0 yhb7 yhb6 yhb5 yhb4 yhb3 yhb2 yhb1 yhb0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 gain
+ word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 valid lesgain_logic

* code and word as numbers
bcode code_value 0 v='(-256*v(code8)+128*v(code7)+64*v(code6)+32*v(code5)+16*v(code4)
+ +8*v(code3)+4*v(code2)+2*v(code1)+1*v(code0))/dvdd'
bword word_value 0 v='(-1024*v(word10)+512*v(word9)+256*v(word8)+128*v(word7)+64*v(word6)+32*v(word5)
+ +16*v(word4)+8*v(word3)+4*v(word2)+2*v(word1)+1*v(word0))/dvdd'

.tran 0.1n {tstart+44*tclk}
.save v(clkc) v(valid) v(gain) v(code_value) v(word_value)

* sequence
.meas tran valid_area integ v(valid) from=0 to={tstart+44*tclk}
.meas tran valid_pulses param='valid_area/(dvdd*tclk)'
.meas tran clkc_area integ v(clkc) from=0 to={tstart+44*tclk}
.meas tran clkc_width trig v(clkc) val={dvdd/2} rise=1 targ v(clkc) val={dvdd/2} fall=1
.meas tran decisions param='clkc_area/(dvdd*clkc_width)'

* results, read as valid falls
.meas tran code_first find v(code_value) when v(valid)={dvdd/2} fall=1
.meas tran gain_first find par('v(gain)/dvdd') when v(valid)={dvdd/2} fall=1
.meas tran word_first find v(word_value) when v(valid)={dvdd/2} fall=1
.meas tran code_second find v(code_value) when v(valid)={dvdd/2} fall=2
.meas tran gain_second find par('v(gain)/dvdd') when v(valid)={dvdd/2} fall=2
.meas tran word_second find v(word_value) when v(valid)={dvdd/2} fall=2
.end
