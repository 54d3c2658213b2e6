lesgain settle: high-gain recovery from full-scale overload, drivers, bias, samplers and arrays
.options num_threads=1 klu

.param tclk=35.714n tsample={14*tclk} tfirst={10n+2*tclk} edge=1n lsb={1.66/512} vcm=0.9
* logic outputs change 0.45 ns after a clock edge with 0.2 ns edges, as the receiver, the bridges
* and the co-simulated logic give them in the channel
.param dlogic=0.45n tlogic=0.2n
.func tc(n, c) {tfirst + n*tsample + c*tclk + dlogic}
.func sampling(n) {tfirst + n*tsample + 3*tclk}

* the source is raised by the pin divider of 50 ohm against both drivers' input resistors in parallel
.param rpin=977 kpin={1+50/rpin}
.param full={kpin*0.8/2} near={kpin*45*lsb/2} slope={kpin*5e6/2}

* Each overload ramp passes aim at the source shift after its sampling instant. The arrays hold
* the input of about 12 ns earlier, so the shift is near -12 ns; .control corrects it from a
* short run up to both ramps.
.param aim={kpin*45.45*lsb/2} shift_plus=-12n shift_minus=-12n
.param tramp={(full-aim)/slope}
.param ramp_plus={sampling(2)+shift_plus} ramp_minus={sampling(4)+shift_minus}

* The linear reference is the same 5 V/us ramp, begun at -64 LSB, where the high-gain path is
* still linear, and holding about +45 LSB on the arrays. At this slope the first stage's lag is
* no longer proportional to the slope, so a slower reference scaled up reads it short. The ramp
* has run for about 71 ns, six time constants at ss_hot, at its sampling instant.
.param start={kpin*64*lsb/2} reference={sampling(5)-14n} tlinear={(aim+start)/slope}

* samples: warm-up, +full, ramp out of +full, -full, ramp out of -full, reference ramp, +full,
* step to -45, -45, -full, step to +45, +45
* Codes and paths are those that the channel gives from the value held on the unity array. They
* set the array patterns, and so the charge that each array's bottom plates return to its driver
* when tracking resumes.
.param c0=0 c1=246 c2=178 c3=-247 c4=-179 c5=178 c6=246 c7=-177 c8=-177 c9=-247 c10=176 c11=176
.param h0=1 h1=0 h2=1 h3=0 h4=1 h5=1 h6=0 h7=1 h8=1 h9=0 h10=1 h11=1
.csparam lsb={lsb} half={vdd/2} shift_plus={shift_plus} shift_minus={shift_minus}
.csparam aim_stop={sampling(4)+5n} stop={sampling(11)+5n}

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

* input, 50 ohm a pin; steps come with a 1 ns edge as tracking starts, and the reference ramp
* starts from its level set during the conversion before
vsrcp srcp 0 pwl(0 {vcm}
+ {tc(1,0)} {vcm} {tc(1,0)+edge} {vcm+full} {ramp_plus-tramp} {vcm+full} {ramp_plus+30n} {vcm+aim-30n*slope}
+ {tc(3,0)} {vcm+aim-30n*slope} {tc(3,0)+edge} {vcm-full} {ramp_minus-tramp} {vcm-full} {ramp_minus+30n} {vcm-aim+30n*slope}
+ {tc(4,11)} {vcm-aim+30n*slope} {tc(4,11)+edge} {vcm-start} {reference-tlinear} {vcm-start} {reference+25n} {vcm+aim+25n*slope}
+ {tc(6,0)} {vcm+aim+25n*slope} {tc(6,0)+edge} {vcm+full} {tc(7,0)} {vcm+full} {tc(7,0)+edge} {vcm-near}
+ {tc(9,0)} {vcm-near} {tc(9,0)+edge} {vcm-full} {tc(10,0)} {vcm-full} {tc(10,0)+edge} {vcm+near})
vsrcn srcn 0 pwl(0 {vcm}
+ {tc(1,0)} {vcm} {tc(1,0)+edge} {vcm-full} {ramp_plus-tramp} {vcm-full} {ramp_plus+30n} {vcm-aim+30n*slope}
+ {tc(3,0)} {vcm-aim+30n*slope} {tc(3,0)+edge} {vcm+full} {ramp_minus-tramp} {vcm+full} {ramp_minus+30n} {vcm+aim-30n*slope}
+ {tc(4,11)} {vcm+aim-30n*slope} {tc(4,11)+edge} {vcm+start} {reference-tlinear} {vcm+start} {reference+25n} {vcm-aim-25n*slope}
+ {tc(6,0)} {vcm-aim-25n*slope} {tc(6,0)+edge} {vcm-full} {tc(7,0)} {vcm-full} {tc(7,0)+edge} {vcm+near}
+ {tc(9,0)} {vcm+near} {tc(9,0)+edge} {vcm+full} {tc(10,0)} {vcm+full} {tc(10,0)+edge} {vcm-near})
rsrcp srcp inp 50
rsrcn srcn inn 50

* bias and drivers
xbias ibias vmid vbn vbt vcln vclp avdd 0 lesgain_bias
xdrive_h inp inn outhp outhn vmid vbn vbt vcln vclp avdd 0 lesgain_driver_hg
xdrive_u inp inn outup outun vmid vbn vbt avdd 0 lesgain_driver_unity
cwire_hp outhp 0 30f
cwire_hn outhn 0 30f
cwire_up outup 0 30f
cwire_un outun 0 30f

* high-gain array
xsample_h track_a tophp tophn vmid tgon_h tgonb_h avdd 0 lesgain_sampler
xdac_h outhp outhn tophp tophn tgon_h tgonb_h enh_a
+ xh7 xh6 xh5 xh4 xh3 xh2 xh1 xh0 xhb7 xhb6 xhb5 xhb4 xhb3 xhb2 xhb1 xhb0
+ yh7 yh6 yh5 yh4 yh3 yh2 yh1 yh0 yhb7 yhb6 yhb5 yhb4 yhb3 yhb2 yhb1 yhb0
+ vref dvdd avdd 0 lesgain_cdac

* unity array
xsample_u track_a topup topun vmid tgon_u tgonb_u avdd 0 lesgain_sampler
xdac_u outup outun topup topun tgon_u tgonb_u enu_a
+ xu7 xu6 xu5 xu4 xu3 xu2 xu1 xu0 xub7 xub6 xub5 xub4 xub3 xub2 xub1 xub0
+ yu7 yu6 yu5 yu4 yu3 yu2 yu1 yu0 yub7 yub6 yub5 yub4 yub3 yub2 yub1 yub0
+ vref dvdd avdd 0 lesgain_cdac

* controls up to AVDD
xshift_track track trackb track_a track_ab avdd 0 lesgain_shifter
xshift_enu enu enub enu_a enu_ab avdd 0 lesgain_shifter
xshift_enh enh enhb enh_a enh_ab avdd 0 lesgain_shifter
cwire_track track_a 0 40f

* Every control source is referenced to ground. Complements from E sources, or from sources
* in series with DVDD, took about 40 Newton iterations a time step.

* tracking in cycles 0 to 2, unity array enabled from cycle 3
vtrack track 0 pulse({dvdd} 0 {tc(0,3)} {tlogic} {tlogic} {11*tclk-tlogic} {tsample})
vtrackb trackb 0 pulse(0 {dvdd} {tc(0,3)} {tlogic} {tlogic} {11*tclk-tlogic} {tsample})
venu enu 0 pulse(0 {dvdd} {tc(0,3)} {tlogic} {tlogic} {11*tclk-tlogic} {tsample})
venub enub 0 pulse({dvdd} 0 {tc(0,3)} {tlogic} {tlogic} {11*tclk-tlogic} {tsample})

* high-gain array enabled from cycle 5 on the samples that it converts
.subckt lesgain_settle_enable out complement=0
.func drive(l) {dvdd*(complement + (1-2*complement)*l)}
vwave out 0 pwl(0 {drive(0)}
+ {tc(0,5)} {drive(0)} {tc(0,5)+tlogic} {drive(h0)} {tc(1,0)} {drive(h0)} {tc(1,0)+tlogic} {drive(0)}
+ {tc(1,5)} {drive(0)} {tc(1,5)+tlogic} {drive(h1)} {tc(2,0)} {drive(h1)} {tc(2,0)+tlogic} {drive(0)}
+ {tc(2,5)} {drive(0)} {tc(2,5)+tlogic} {drive(h2)} {tc(3,0)} {drive(h2)} {tc(3,0)+tlogic} {drive(0)}
+ {tc(3,5)} {drive(0)} {tc(3,5)+tlogic} {drive(h3)} {tc(4,0)} {drive(h3)} {tc(4,0)+tlogic} {drive(0)}
+ {tc(4,5)} {drive(0)} {tc(4,5)+tlogic} {drive(h4)} {tc(5,0)} {drive(h4)} {tc(5,0)+tlogic} {drive(0)}
+ {tc(5,5)} {drive(0)} {tc(5,5)+tlogic} {drive(h5)} {tc(6,0)} {drive(h5)} {tc(6,0)+tlogic} {drive(0)}
+ {tc(6,5)} {drive(0)} {tc(6,5)+tlogic} {drive(h6)} {tc(7,0)} {drive(h6)} {tc(7,0)+tlogic} {drive(0)}
+ {tc(7,5)} {drive(0)} {tc(7,5)+tlogic} {drive(h7)} {tc(8,0)} {drive(h7)} {tc(8,0)+tlogic} {drive(0)}
+ {tc(8,5)} {drive(0)} {tc(8,5)+tlogic} {drive(h8)} {tc(9,0)} {drive(h8)} {tc(9,0)+tlogic} {drive(0)}
+ {tc(9,5)} {drive(0)} {tc(9,5)+tlogic} {drive(h9)} {tc(10,0)} {drive(h9)} {tc(10,0)+tlogic} {drive(0)}
+ {tc(10,5)} {drive(0)} {tc(10,5)+tlogic} {drive(h10)} {tc(11,0)} {drive(h10)} {tc(11,0)+tlogic} {drive(0)}
+ {tc(11,5)} {drive(0)} {tc(11,5)+tlogic} {drive(h11)} {tc(12,0)} {drive(h11)} {tc(12,0)+tlogic} {drive(0)})
.ends lesgain_settle_enable
xenh enh lesgain_settle_enable
xenhb enhb lesgain_settle_enable complement=1

* One control waveform at DVDD over the twelve samples, or its complement. A DAC bit k is set on
* entry to cycle 13-k on the array that converts the sample, to the bit of the code in offset
* binary or (inverse=1) its complement, and every bit is cleared as tracking resumes. On the
* unity array the threshold bits take the sign, or its complement, for cycle 4.
.subckt lesgain_settle_wave out k=0 high=0 threshold=0 inverse=0 complement=0
.param unit={pow(2, k+1)} entry={13-k}
.func bit(c) {floor((c+256)/unit) - 2*floor((c+256)/(2*unit))}
.func used(h) {high*h + (1-high)*(1-h)}
.func level(c) {inverse + (1-2*inverse)*bit(c)}
.func drive(l) {dvdd*(complement + (1-2*complement)*l)}
.func sign(c) {threshold*(inverse + (1-2*inverse)*(c >= 0 ? 1 : 0))}
vwave out 0 pwl(0 {drive(0)}
+ {tc(0,4)} {drive(0)} {tc(0,4)+tlogic} {drive(sign(c0))} {tc(0,5)} {drive(sign(c0))} {tc(0,5)+tlogic} {drive(0)}
+ {tc(0,entry)} {drive(0)} {tc(0,entry)+tlogic} {drive(used(h0)*level(c0))} {tc(1,0)} {drive(used(h0)*level(c0))} {tc(1,0)+tlogic} {drive(0)}
+ {tc(1,4)} {drive(0)} {tc(1,4)+tlogic} {drive(sign(c1))} {tc(1,5)} {drive(sign(c1))} {tc(1,5)+tlogic} {drive(0)}
+ {tc(1,entry)} {drive(0)} {tc(1,entry)+tlogic} {drive(used(h1)*level(c1))} {tc(2,0)} {drive(used(h1)*level(c1))} {tc(2,0)+tlogic} {drive(0)}
+ {tc(2,4)} {drive(0)} {tc(2,4)+tlogic} {drive(sign(c2))} {tc(2,5)} {drive(sign(c2))} {tc(2,5)+tlogic} {drive(0)}
+ {tc(2,entry)} {drive(0)} {tc(2,entry)+tlogic} {drive(used(h2)*level(c2))} {tc(3,0)} {drive(used(h2)*level(c2))} {tc(3,0)+tlogic} {drive(0)}
+ {tc(3,4)} {drive(0)} {tc(3,4)+tlogic} {drive(sign(c3))} {tc(3,5)} {drive(sign(c3))} {tc(3,5)+tlogic} {drive(0)}
+ {tc(3,entry)} {drive(0)} {tc(3,entry)+tlogic} {drive(used(h3)*level(c3))} {tc(4,0)} {drive(used(h3)*level(c3))} {tc(4,0)+tlogic} {drive(0)}
+ {tc(4,4)} {drive(0)} {tc(4,4)+tlogic} {drive(sign(c4))} {tc(4,5)} {drive(sign(c4))} {tc(4,5)+tlogic} {drive(0)}
+ {tc(4,entry)} {drive(0)} {tc(4,entry)+tlogic} {drive(used(h4)*level(c4))} {tc(5,0)} {drive(used(h4)*level(c4))} {tc(5,0)+tlogic} {drive(0)}
+ {tc(5,4)} {drive(0)} {tc(5,4)+tlogic} {drive(sign(c5))} {tc(5,5)} {drive(sign(c5))} {tc(5,5)+tlogic} {drive(0)}
+ {tc(5,entry)} {drive(0)} {tc(5,entry)+tlogic} {drive(used(h5)*level(c5))} {tc(6,0)} {drive(used(h5)*level(c5))} {tc(6,0)+tlogic} {drive(0)}
+ {tc(6,4)} {drive(0)} {tc(6,4)+tlogic} {drive(sign(c6))} {tc(6,5)} {drive(sign(c6))} {tc(6,5)+tlogic} {drive(0)}
+ {tc(6,entry)} {drive(0)} {tc(6,entry)+tlogic} {drive(used(h6)*level(c6))} {tc(7,0)} {drive(used(h6)*level(c6))} {tc(7,0)+tlogic} {drive(0)}
+ {tc(7,4)} {drive(0)} {tc(7,4)+tlogic} {drive(sign(c7))} {tc(7,5)} {drive(sign(c7))} {tc(7,5)+tlogic} {drive(0)}
+ {tc(7,entry)} {drive(0)} {tc(7,entry)+tlogic} {drive(used(h7)*level(c7))} {tc(8,0)} {drive(used(h7)*level(c7))} {tc(8,0)+tlogic} {drive(0)}
+ {tc(8,4)} {drive(0)} {tc(8,4)+tlogic} {drive(sign(c8))} {tc(8,5)} {drive(sign(c8))} {tc(8,5)+tlogic} {drive(0)}
+ {tc(8,entry)} {drive(0)} {tc(8,entry)+tlogic} {drive(used(h8)*level(c8))} {tc(9,0)} {drive(used(h8)*level(c8))} {tc(9,0)+tlogic} {drive(0)}
+ {tc(9,4)} {drive(0)} {tc(9,4)+tlogic} {drive(sign(c9))} {tc(9,5)} {drive(sign(c9))} {tc(9,5)+tlogic} {drive(0)}
+ {tc(9,entry)} {drive(0)} {tc(9,entry)+tlogic} {drive(used(h9)*level(c9))} {tc(10,0)} {drive(used(h9)*level(c9))} {tc(10,0)+tlogic} {drive(0)}
+ {tc(10,4)} {drive(0)} {tc(10,4)+tlogic} {drive(sign(c10))} {tc(10,5)} {drive(sign(c10))} {tc(10,5)+tlogic} {drive(0)}
+ {tc(10,entry)} {drive(0)} {tc(10,entry)+tlogic} {drive(used(h10)*level(c10))} {tc(11,0)} {drive(used(h10)*level(c10))} {tc(11,0)+tlogic} {drive(0)}
+ {tc(11,4)} {drive(0)} {tc(11,4)+tlogic} {drive(sign(c11))} {tc(11,5)} {drive(sign(c11))} {tc(11,5)+tlogic} {drive(0)}
+ {tc(11,entry)} {drive(0)} {tc(11,entry)+tlogic} {drive(used(h11)*level(c11))} {tc(12,0)} {drive(used(h11)*level(c11))} {tc(12,0)+tlogic} {drive(0)})
.ends lesgain_settle_wave

* x and y drive the two halves of DAC bit k, and xb and yb are their complements at DVDD
.subckt lesgain_settle_bit x xb y yb k=0 high=0 threshold=0
xx x lesgain_settle_wave k={k} high={high} threshold={threshold}
xxb xb lesgain_settle_wave k={k} high={high} threshold={threshold} complement=1
xy y lesgain_settle_wave k={k} high={high} threshold={threshold} inverse=1
xyb yb lesgain_settle_wave k={k} high={high} threshold={threshold} inverse=1 complement=1
.ends lesgain_settle_bit

xbit_h7 xh7 xhb7 yh7 yhb7 lesgain_settle_bit k=7 high=1
xbit_h6 xh6 xhb6 yh6 yhb6 lesgain_settle_bit k=6 high=1
xbit_h5 xh5 xhb5 yh5 yhb5 lesgain_settle_bit k=5 high=1
xbit_h4 xh4 xhb4 yh4 yhb4 lesgain_settle_bit k=4 high=1
xbit_h3 xh3 xhb3 yh3 yhb3 lesgain_settle_bit k=3 high=1
xbit_h2 xh2 xhb2 yh2 yhb2 lesgain_settle_bit k=2 high=1
xbit_h1 xh1 xhb1 yh1 yhb1 lesgain_settle_bit k=1 high=1
xbit_h0 xh0 xhb0 yh0 yhb0 lesgain_settle_bit k=0 high=1
xbit_u7 xu7 xub7 yu7 yub7 lesgain_settle_bit k=7
xbit_u6 xu6 xub6 yu6 yub6 lesgain_settle_bit k=6
xbit_u5 xu5 xub5 yu5 yub5 lesgain_settle_bit k=5 threshold=1
xbit_u4 xu4 xub4 yu4 yub4 lesgain_settle_bit k=4
xbit_u3 xu3 xub3 yu3 yub3 lesgain_settle_bit k=3 threshold=1
xbit_u2 xu2 xub2 yu2 yub2 lesgain_settle_bit k=2 threshold=1
xbit_u1 xu1 xub1 yu1 yub1 lesgain_settle_bit k=1 threshold=1
xbit_u0 xu0 xub0 yu0 yub0 lesgain_settle_bit k=0

.control
save v(avdd) v(inp) v(inn) v(xsample_u.top_on) v(xsample_h.top_on)
+ v(xdac_u.p7a) v(xdac_u.n7a) v(xdac_h.p7a) v(xdac_h.n7a)

* Aim both overload ramps at 45.45 LSB on the unity array, which is linear, so one correction
* lands them. The top-plate switches disturb the plates from about 0.7 ns before their gate
* crosses AVDD/2, so the held value is the plates' trend over the 2 ns before that, carried to
* the instant.
tran 0.1n $&aim_stop 0 1n
let unity = v(xdac_u.p7a) - v(xdac_u.n7a)
meas tran instant_plus when v(xsample_u.top_on)=$&half fall=3
meas tran instant_minus when v(xsample_u.top_on)=$&half fall=5
let late_plus = instant_plus - 1e-9
let early_plus = instant_plus - 3e-9
let late_minus = instant_minus - 1e-9
let early_minus = instant_minus - 3e-9
meas tran late_value_plus find unity at=$&late_plus
meas tran early_value_plus find unity at=$&early_plus
meas tran late_value_minus find unity at=$&late_minus
meas tran early_value_minus find unity at=$&early_minus
let rate_plus = (late_value_plus - early_value_plus)/2e-9
let rate_minus = (late_value_minus - early_value_minus)/2e-9
let held_plus = late_value_plus + rate_plus*1e-9
let held_minus = late_value_minus + rate_minus*1e-9
let aimed_plus = shift_plus + (45.45*lsb - abs(held_plus))/abs(rate_plus)
let aimed_minus = shift_minus + (45.45*lsb - abs(held_minus))/abs(rate_minus)
alterparam shift_plus = $&aimed_plus
alterparam shift_minus = $&aimed_minus
reset

tran 0.1n $&stop 0 1n
let onu = v(xsample_u.top_on)
let onh = v(xsample_h.top_on)
let pin = v(inp) - v(inn)
let unity = v(xdac_u.p7a) - v(xdac_u.n7a)
let hg = v(xdac_h.p7a) - v(xdac_h.n7a)
set wr_singlescale
set wr_vecnames
wrdata settle.txt avdd onu onh pin unity hg
.endc
.end
