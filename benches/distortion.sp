lesgain distortion: both drivers on one 50 ohm source, arrays tracking, a coherent tone near Nyquist
.options num_threads=1

* 31 cycles in 64 samples at 2 MS/s (0.96875 MHz); two periods settle and the last one of the
* 3.1 us run is recorded
.param vcm=0.9 fin={31/64*2e6}
* level 1 puts full scale at the pins through the 50 ohm divider
.param rpin=977 kpin={1+50/rpin} level=1 amplitude={level*kpin*0.8/2}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref 0 0.83

iibias 0 ibsrc 20u
ribias ibsrc 0 10meg
cibias ibsrc 0 1p
xbias ibsrc vmid vbn vbt vcln vclp avdd 0 lesgain_bias

* srcn mirrors srcp about vcm
vsrcp srcp 0 dc {vcm} sin({vcm} {amplitude} {fin})
esrcn srcn cm srcp 0 -1
vsrccm cm 0 {2*vcm}
rsrcp srcp inp 50
rsrcn srcn inn 50

xhg inp inn hgp hgn vmid vbn vbt vcln vclp avdd 0 lesgain_driver_hg
xunity inp inn unp unn vmid vbn vbt avdd 0 lesgain_driver_unity

* both arrays tracking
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
set wr_singlescale
set wr_vecnames
save v(srcp) v(srcn) v(inp) v(inn) v(xcdach.p7a) v(xcdach.n7a) v(xcdacu.p7a) v(xcdacu.n7a)

* full scale, for the unity path
tran 1n 3.1u 0 1n
let pin = v(inp) - v(inn)
let hg = v(xcdach.p7a) - v(xcdach.n7a)
let unity = v(xcdacu.p7a) - v(xcdacu.n7a)
let source = v(srcp) - v(srcn)
wrdata distortion_full.txt pin hg unity source

* -20 dBFS, for the high-gain path
alterparam level = 0.1
reset
tran 1n 3.1u 0 1n
let pin = v(inp) - v(inn)
let hg = v(xcdach.p7a) - v(xcdach.n7a)
let unity = v(xcdacu.p7a) - v(xcdacu.n7a)
wrdata distortion_small.txt pin hg unity
.endc
.end
