lesgain startup: bias, VMID and both output common modes after AVDD rises
.options num_threads=1

.param vcm=0.9 tramp=1u

vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 {dvdd}
vvref vref 0 0.83

iibias 0 ibsrc 20u
ribias ibsrc 0 10meg
cibias ibsrc 0 1p
xbias ibsrc vmid vbn vbt vcln vclp avdd 0 lesgain_bias

vsrcp srcp 0 {vcm}
vsrcn srcn 0 {vcm}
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
set wr_singlescale
set wr_vecnames
save v(avdd) v(vmid) v(vbn) v(vbt) v(vcln) v(vclp) v(hgp) v(hgn) v(unp) v(unn)
tran 2n 12u
let avdd = v(avdd)
let vmid = v(vmid)
let vbn = v(vbn)
let vbt = v(vbt)
let vcln = v(vcln)
let vclp = v(vclp)
let hgcm = (v(hgp) + v(hgn))/2
let unitycm = (v(unp) + v(unn))/2
wrdata startup.txt avdd vmid vbn vbt vcln vclp hgcm unitycm
.endc
.end
