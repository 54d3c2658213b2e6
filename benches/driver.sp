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
save v(avdd) v(inp) v(inn) v(srcp) v(hgp) v(hgn) v(unp) v(unn) v(vmid)
+ v(xcdach.p7a) v(xcdach.n7a) i(vavdd)

* power of bias and drivers at rest; the arrays draw nothing while tracking
op
let power_mw = -i(vavdd)*v(avdd)*1e3
echo "power_mw = $&power_mw"

* recovery from full-scale overload, three tracking cycles after each step
tran 0.05n {t4}
let array = v(xcdach.p7a) - v(xcdach.n7a)
let out = v(hgp) - v(hgn)
meas tran early1 find array at={t1+edge+107n}
meas tran final1 find array at={t2-5n}
meas tran early2 find array at={t3+edge+107n}
meas tran final2 find array at={t4-5n}
meas tran clamped_plus find out at={t1-5n}
meas tran clamped_minus find out at={t3-5n}
let settle_plus_mv = abs(early1 - final1)*1e3
let settle_minus_mv = abs(early2 - final2)*1e3
let clamp_level_v = max(abs(clamped_plus), abs(clamped_minus))/2
echo "settle_plus_mv = $&settle_plus_mv"
echo "settle_minus_mv = $&settle_minus_mv"
echo "clamp_level_v = $&clamp_level_v"
let rate = abs(deriv(out))
meas tran slew_rise max rate from={t1} to={t1+60n}
meas tran slew_fall max rate from={t3} to={t3+60n}
let slew_vus = min(slew_rise, slew_fall)/1e6
echo "slew_vus = $&slew_vus"

* dc transfer up to 1.2 of full scale at the pins
dc vsrcp {vcm-1.2*full} {vcm+1.2*full} 2m
let pin = v(inp) - v(inn)
let hg = v(hgp) - v(hgn)
let side = v(inp)
meas dc pin_zero find pin at={vcm}
meas dc hg_zero find hg at={vcm}
meas dc side_zero find side at={vcm}
meas dc pin_small find pin at={vcm+kpin*0.02}
meas dc hg_small find hg at={vcm+kpin*0.02}
meas dc side_small find side at={vcm+kpin*0.02}
let gain = (hg_small - hg_zero)/(pin_small - pin_zero)
let pin_rate = (side_small - side_zero)/(kpin*0.02)

* compression at 0.29 V a side, where the high-gain path hands over
let target = hg_zero - 0.58
meas dc pin_edge find pin when hg=target
let compression_pct = 100*(1 - 0.58/abs(gain*(pin_edge - pin_zero)))
echo "compression_pct = $&compression_pct"

* kink of each pin at 0.9 of full scale against its small-signal line
meas dc side_up find side at={vcm+0.9*full}
meas dc side_down find side at={vcm-0.9*full}
let kink_up = abs(side_up - side_zero - pin_rate*0.9*full)
let kink_down = abs(side_down - side_zero + pin_rate*0.9*full)
let kink_mv = max(kink_up, kink_down)*1e3
echo "kink_mv = $&kink_mv"

* noise at the high-gain array, 10 kHz to 2 GHz
noise v(xcdach.p7a, xcdach.n7a) vsrcp dec 20 10k 2g
setplot noise2
let noise_mv = onoise_total*1e3
echo "noise_mv = $&noise_mv"
.endc
.end
