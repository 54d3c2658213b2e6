lesgain driver: overload recovery, slew, clamp, input kink, noise and power of the drivers
.options num_threads=1

* kpin turns a pin level into a source level; each pin sees two 1.9 kohm input strings
.param vcm=0.9 kpin={1+50/965} lsb={1.66/512}
.param full={kpin*0.8/2} near={kpin*45*lsb/2} edge=1n
.param t1=300n t2=700n t3=1000n t4=1400n

vavdd avdd 0 dc {vdd} ac 0
vdvdd dvdd 0 {dvdd}
vvref vref 0 0.83

iibias 0 ibsrc 20u
ribias ibsrc 0 10meg
cibias ibsrc 0 1p
xbias ibsrc vmid vbn vbt vcln vclp avdd 0 lesgain_bias

* +full scale, -45 LSB, -full scale, +45 LSB; srcn mirrors srcp about vcm
vsrcp srcp 0 dc {vcm} ac 0 pwl(0 {vcm+full} {t1} {vcm+full} {t1+edge} {vcm-near}
+ {t2} {vcm-near} {t2+edge} {vcm-full} {t3} {vcm-full} {t3+edge} {vcm+near})
esrcn srcn cm srcp 0 -1
vsrccm cm 0 {2*vcm}
rsrcp srcp inp 50
rsrcn srcn inn 50

xhg inp inn hgp hgn vmid vbn vbt vcln vclp avdd 0 lesgain_driver_hg
xunity inp inn unp unn vmid vbn vbt avdd 0 lesgain_driver_unity

xsamplerh avdd tophp tophn vmid tgonh tgonbh avdd 0 lesgain_sampler
xcdach hgp hgn tophp tophn tgonh tgonbh 0
+ 0 0 0 0 0 0 0 0 dvdd dvdd dvdd dvdd dvdd dvdd dvdd dvdd
+ 0 0 0 0 0 0 0 0 dvdd dvdd dvdd dvdd dvdd dvdd dvdd dvdd
+ vref dvdd avdd 0 lesgain_cdac
xsampleru avdd topup topun vmid tgonu tgonbu avdd 0 lesgain_sampler
xcdacu unp unn topup topun tgonu tgonbu 0
+ 0 0 0 0 0 0 0 0 dvdd dvdd dvdd dvdd dvdd dvdd dvdd dvdd
+ 0 0 0 0 0 0 0 0 dvdd dvdd dvdd dvdd dvdd dvdd dvdd dvdd
+ vref dvdd avdd 0 lesgain_cdac

.control
* power of bias and drivers at rest; the arrays draw nothing while tracking
op
let power_mw = -i(vavdd)*v(avdd)*1e3
echo "power_mw = $&power_mw"

* noise at the high-gain array, 10 kHz to 2 GHz
noise v(xcdach.p7a, xcdach.n7a) vsrcp dec 20 10k 2g
setplot noise2
let noise_mv = onoise_total*1e3
echo "noise_mv = $&noise_mv"

save v(avdd) v(inp) v(inn) v(srcp) v(hgp) v(hgn) v(unp) v(unn) v(vmid)
+ v(xcdach.p7a) v(xcdach.n7a) i(vavdd)

* recovery from full-scale overload, three tracking cycles after each step
* (the times below follow t1 to t4 and edge)
tran 0.05n 1400n
let array = v(xcdach.p7a) - v(xcdach.n7a)
let out = v(hgp) - v(hgn)
meas tran early1 find array at=408n
meas tran final1 find array at=695n
meas tran early2 find array at=1108n
meas tran final2 find array at=1395n
meas tran clamped_plus find out at=295n
meas tran clamped_minus find out at=995n
let settle_plus_mv = abs(early1 - final1)*1e3
let settle_minus_mv = abs(early2 - final2)*1e3
let clamp_level_v = max(abs(clamped_plus), abs(clamped_minus))/2
echo "settle_plus_mv = $&settle_plus_mv"
echo "settle_minus_mv = $&settle_minus_mv"
echo "clamp_level_v = $&clamp_level_v"
let rate = abs(deriv(out))
meas tran slew_rise max rate from=300n to=360n
meas tran slew_fall max rate from=1000n to=1060n
let slew_vus = min(slew_rise, slew_fall)/1e6
echo "slew_vus = $&slew_vus"

* dc transfer up to 1.2 of full scale at the pins (0.4207 V = full at the source)
dc vsrcp 0.395 1.405 10m
let pin = v(inp) - v(inn)
let hg = v(hgp) - v(hgn)
let side = v(inp)
meas dc pin_zero find pin at=0.9
meas dc hg_zero find hg at=0.9
meas dc side_zero find side at=0.9
meas dc pin_small find pin at=0.921036
meas dc hg_small find hg at=0.921036
meas dc side_small find side at=0.921036
let gain = (hg_small - hg_zero)/(pin_small - pin_zero)
let pin_rate = (side_small - side_zero)/0.021036

* compression at 0.29 V a side, where the high-gain path hands over
let target = hg_zero - 0.58
meas dc pin_edge find pin when hg=target
let compression_pct = 100*(1 - 0.58/abs(gain*(pin_edge - pin_zero)))
echo "compression_pct = $&compression_pct"

* kink of each pin at 0.9 of full scale against its small-signal line
meas dc side_up find side at=1.278655
meas dc side_down find side at=0.521345
let kink_up = abs(side_up - side_zero - pin_rate*0.378655)
let kink_down = abs(side_down - side_zero + pin_rate*0.378655)
let kink_mv = max(kink_up, kink_down)*1e3
echo "kink_mv = $&kink_mv"
meas dc pin_up find pin at=1.278655
let kink_diff_mv = abs(pin_up - pin_zero - (pin_small - pin_zero)*0.378655/0.021036)*1e3
echo "kink_diff_mv = $&kink_diff_mv"

.endc
.end
