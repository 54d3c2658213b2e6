lesgain paths: gain ratio, delay skew and supply rejection of the two drivers on one source
.options num_threads=1

.param vcm=0.9

vavdd avdd 0 dc {vdd} ac 0
vdvdd dvdd 0 {dvdd}
vvref vref 0 0.83

iibias 0 ibsrc 20u
ribias ibsrc 0 10meg
cibias ibsrc 0 1p
xbias ibsrc vmid vbn vbt vcln vclp avdd 0 lesgain_bias

* differential source: srcn mirrors srcp about vcm
vsrcp srcp 0 dc {vcm} ac 0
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
save v(avdd) v(inp) v(inn) v(xcdach.p7a) v(xcdach.n7a) v(xcdacu.p7a) v(xcdacu.n7a)

* dc transfer over +-1/8 of full scale at the pins, with some margin for the source drop
dc vsrcp 0.845 0.955 0.01
let pin = v(inp) - v(inn)
let hg = v(xcdach.p7a) - v(xcdach.n7a)
let unity = v(xcdacu.p7a) - v(xcdacu.n7a)
wrdata paths_dc.txt pin hg unity

* signal at 1 MHz, pin to the MSB plates
alter vsrcp acmag = 0.5
ac lin 5 0.9meg 1.1meg
let pin = v(inp) - v(inn)
let hg = (v(xcdach.p7a) - v(xcdach.n7a))/pin
let unity = (v(xcdacu.p7a) - v(xcdacu.n7a))/pin
let hg_re = real(hg)
let hg_im = imag(hg)
let unity_re = real(unity)
let unity_im = imag(unity)
wrdata paths_ac.txt hg_re hg_im unity_re unity_im

* 1 MHz on AVDD alone
alter vsrcp acmag = 0
alter vavdd acmag = 1
ac lin 5 0.9meg 1.1meg
let supply = (v(xcdach.p7a) - v(xcdach.n7a))/v(avdd)
let supply_re = real(supply)
let supply_im = imag(supply)
wrdata paths_supply.txt supply_re supply_im
.endc
.end
