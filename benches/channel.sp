lesgain channel: eight held levels around the switch point and both full-scale samples at one corner
.options num_threads=1 klu
* xspice devices would cut trtol to 1 and triple the run time; 7 is the usual value
.options xtrtol=7
* The comparator's regeneration and the held samples need this tolerance. At 1e-3 with chgtol 1e-15
* a decision on 0.4 LSB reversed and a held sample moved by 1.1 LSB at ss_hot, and with chgtol 1e-16
* the run took as many time points as here.
.options reltol=1e-4

.include ../spice/lesgain.spice

* levels in LSB, at code centres 3 and 8 LSB either side of the 46 LSB switch point
.param tclk=35.714n tsample={14*tclk} tfirst={10n+2*tclk} edge=1n lsb={1.66/512} vcm=0.9
.param l1=38.5 l2=-43.5 l3=49.5 l4=-54.5 l5=43.5 l6=-38.5 l7=54.5 l8=-49.5
* the source is raised by the pin divider of 50 ohm against both drivers' input resistors in parallel
.param rpin=977 kpin={1+50/rpin}
.param h1={kpin*l1*lsb/2} h2={kpin*l2*lsb/2} h3={kpin*l3*lsb/2} h4={kpin*l4*lsb/2}
.param h5={kpin*l5*lsb/2} h6={kpin*l6*lsb/2} h7={kpin*l7*lsb/2} h8={kpin*l8*lsb/2}
* full scale, 0.8 V differential at the pins, with the high-gain path in overload
.param hfull={kpin*0.8/2}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference: 1 ohm, 100 nF on the board, 1 nH of bond wire
vvref vrefsrc 0 0.83
rvref vrefsrc vrefboard 1
cvref vrefboard 0 100n
lvref vrefboard vref 1n

* bias current from a source with finite output resistance
iibias 0 ibsrc 20u
ribias ibsrc 0 10meg
cibias ibsrc 0 1p
vibias ibsrc ibias 0

* input, 50 ohm a pin, each level held for one sample from the start of its tracking, then +full and -full scale
vsrcp srcp 0 pwl(0 {vcm}
+ {tfirst} {vcm} {tfirst+edge} {vcm+h1} {tfirst+1*tsample} {vcm+h1} {tfirst+1*tsample+edge} {vcm+h2}
+ {tfirst+2*tsample} {vcm+h2} {tfirst+2*tsample+edge} {vcm+h3} {tfirst+3*tsample} {vcm+h3} {tfirst+3*tsample+edge} {vcm+h4}
+ {tfirst+4*tsample} {vcm+h4} {tfirst+4*tsample+edge} {vcm+h5} {tfirst+5*tsample} {vcm+h5} {tfirst+5*tsample+edge} {vcm+h6}
+ {tfirst+6*tsample} {vcm+h6} {tfirst+6*tsample+edge} {vcm+h7} {tfirst+7*tsample} {vcm+h7} {tfirst+7*tsample+edge} {vcm+h8}
+ {tfirst+8*tsample} {vcm+h8} {tfirst+8*tsample+edge} {vcm+hfull} {tfirst+9*tsample} {vcm+hfull} {tfirst+9*tsample+edge} {vcm-hfull})
vsrcn srcn 0 pwl(0 {vcm}
+ {tfirst} {vcm} {tfirst+edge} {vcm-h1} {tfirst+1*tsample} {vcm-h1} {tfirst+1*tsample+edge} {vcm-h2}
+ {tfirst+2*tsample} {vcm-h2} {tfirst+2*tsample+edge} {vcm-h3} {tfirst+3*tsample} {vcm-h3} {tfirst+3*tsample+edge} {vcm-h4}
+ {tfirst+4*tsample} {vcm-h4} {tfirst+4*tsample+edge} {vcm-h5} {tfirst+5*tsample} {vcm-h5} {tfirst+5*tsample+edge} {vcm-h6}
+ {tfirst+6*tsample} {vcm-h6} {tfirst+6*tsample+edge} {vcm-h7} {tfirst+7*tsample} {vcm-h7} {tfirst+7*tsample+edge} {vcm-h8}
+ {tfirst+8*tsample} {vcm-h8} {tfirst+8*tsample+edge} {vcm-hfull} {tfirst+9*tsample} {vcm-hfull} {tfirst+9*tsample+edge} {vcm+hfull})
rsrcp srcp inp 50
rsrcn srcn inn 50

* clock, reset and mode through 50 ohm
* two extra cycles ahead of the first sample, for the reset synchroniser
vclk clksrc 0 pulse(0 {dvdd} {tfirst-0.25n-2*tclk} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 4n 0 4.5n {dvdd})
rrst rstsrc rst_n 50
vmode1 mode1src 0 0
rmode1 mode1src mode1 50
vmode0 mode0src 0 0
rmode0 mode0src mode0 50

xdut inp inn vref ibias clk rst_n mode1 mode0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 gain
+ word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 valid
+ avdd 0 dvdd 0 lesgain

* output loads of the modem's logic
cgain gain 0 5f
cvalid valid 0 5f
cword10 word10 0 5f
cword9 word9 0 5f
cword8 word8 0 5f
cword7 word7 0 5f
cword6 word6 0 5f
cword5 word5 0 5f
cword4 word4 0 5f
cword3 word3 0 5f
cword2 word2 0 5f
cword1 word1 0 5f
cword0 word0 0 5f

.control
* the comparator's inputs on both arrays, its clock and select
save v(xdut.track) v(valid) v(gain) v(dvdd) v(avdd) v(inp) v(inn) v(srcp) v(srcn) v(ibias)
+ v(xdut.topup) v(xdut.topun) v(xdut.tophp) v(xdut.tophn) v(xdut.clkc_a) v(xdut.sel_a)
+ v(word10) v(word9) v(word8) v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
+ i(vavdd) i(vdvdd) i(vvref) i(vibias)
tran 0.1n 5.11u 0 1n
let track = v(xdut.track)
let power = -v(avdd)*i(vavdd) - v(dvdd)*i(vdvdd) - 0.83*i(vvref) + v(ibias)*i(vibias)
set wr_singlescale
set wr_vecnames
let clkc = v(xdut.clkc_a)
let sel = v(xdut.sel_a)
let topup = v(xdut.topup)
let topun = v(xdut.topun)
let tophp = v(xdut.tophp)
let tophn = v(xdut.tophn)
wrdata channel.txt track valid gain dvdd avdd inp inn srcp srcn power clkc sel topup topun tophp tophn word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
.endc
.end
