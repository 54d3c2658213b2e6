lesgain settle: high-gain recovery from full-scale overload, and full-scale codes after it
.options num_threads=1 klu
* xspice devices would cut trtol to 1 and triple the run time; 7 is the usual value
.options xtrtol=7
* a 1 LSB comparator decision is only settled numerically at this tolerance; at 1e-3 it flips with the integration method
.options reltol=1e-4

.include ../spice/lesgain.spice

.param tclk=35.714n tsample={14*tclk} tfirst={10n+2*tclk} edge=1n lsb={1.66/512} vcm=0.9
.param rpin=977 kpin={1+50/rpin}
* full scale, the 45 LSB level just under the switch point, and the 5 V/us ramp out of overload
.param full={kpin*0.8/2} near={kpin*45*lsb/2} slope={kpin*5e6/2} tramp={(full-near)/slope}
* the linear reference ramps at half that slope within +-43 LSB, long enough to reach its steady lag
.param swing={kpin*43*lsb/2} tlinear={swing/(slope/2)}
.param t2={tfirst+2*tsample} t3={tfirst+3*tsample} t5={tfirst+5*tsample} t6={tfirst+6*tsample}
.param t8={tfirst+8*tsample} s8={t8+3*tclk} s9={tfirst+9*tsample+3*tclk}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

vvref vrefsrc 0 0.83
rvref vrefsrc vrefboard 1
cvref vrefboard 0 100n
lvref vrefboard vref 1n

iibias 0 ibsrc 20u
ribias ibsrc 0 10meg
cibias ibsrc 0 1p
vibias ibsrc ibias 0

* samples: warm-up, zero, +full, -45, -45, -full, +45, +45, slow ramp through zero, ramp out of +full
* both ramps run on past their sampling instants, so the slope there is read cleanly
vsrcp srcp 0 pwl(0 {vcm}
+ {t2} {vcm} {t2+edge} {vcm+full} {t3} {vcm+full} {t3+edge} {vcm-near}
+ {t5} {vcm-near} {t5+edge} {vcm-full} {t6} {vcm-full} {t6+edge} {vcm+near}
+ {t8} {vcm+near} {t8+edge} {vcm+swing} {s8-tlinear} {vcm+swing} {s8+tlinear} {vcm-swing}
+ {s8+3*tclk} {vcm-swing} {s8+3*tclk+edge} {vcm+full} {s9-tramp} {vcm+full} {s9+20e-9} {vcm+near-20e-9*slope})
vsrcn srcn 0 pwl(0 {vcm}
+ {t2} {vcm} {t2+edge} {vcm-full} {t3} {vcm-full} {t3+edge} {vcm+near}
+ {t5} {vcm+near} {t5+edge} {vcm+full} {t6} {vcm+full} {t6+edge} {vcm-near}
+ {t8} {vcm-near} {t8+edge} {vcm-swing} {s8-tlinear} {vcm-swing} {s8+tlinear} {vcm+swing}
+ {s8+3*tclk} {vcm+swing} {s8+3*tclk+edge} {vcm-full} {s9-tramp} {vcm-full} {s9+20e-9} {vcm-near+20e-9*slope})
rsrcp srcp inp 50
rsrcn srcn inn 50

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
save v(xdut.track) v(valid) v(gain) v(dvdd) v(inp) v(inn) v(srcp) v(srcn) v(xdut.outhp) v(xdut.outhn)
+ v(word10) v(word9) v(word8) v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
tran 0.1n 5.18u 0 1n
let track = v(xdut.track)
let hgp = v(xdut.outhp)
let hgn = v(xdut.outhn)
set wr_singlescale
set wr_vecnames
wrdata settle.txt track valid gain dvdd inp inn srcp srcn hgp hgn word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
.endc
.end
