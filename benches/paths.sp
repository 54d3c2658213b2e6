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

* Starts of every inner node of the drivers, set from the first operating point in .control.
* Newton finds no operating point from 0 V on the gates of the output devices, and at ff_cold
* not from those gates alone either.
.param start_hg_d1=0 start_hg_d2=0 start_hg_x1=0 start_hg_x2=0 start_hg_y1=0 start_hg_y2=0 start_hg_vcn=0 start_hg_vcp=0 start_hg_cmfb=0 start_hg_cmr=0 start_hg_tail=0 start_hg_ctail=0 start_hg_cs9=0 start_hg_cs10=0 start_hg_outin=0 start_hg_outip=0 start_hg_cms=0 start_hg_cmref=0 start_hg_zn=0 start_hg_zp=0 start_hg_sp=0 start_hg_sn=0
.param start_unity_d1=0 start_unity_d2=0 start_unity_x1=0 start_unity_x2=0 start_unity_y1=0 start_unity_y2=0 start_unity_vcn=0 start_unity_vcp=0 start_unity_cmfb=0 start_unity_cmr=0 start_unity_tail=0 start_unity_ctail=0 start_unity_cs9=0 start_unity_cs10=0 start_unity_outin=0 start_unity_outip=0 start_unity_cms=0 start_unity_cmref=0 start_unity_zn=0 start_unity_zp=0 start_unity_sp=0 start_unity_sn=0
.nodeset v(xhg.d1)={start_hg_d1} v(xhg.d2)={start_hg_d2} v(xhg.x1)={start_hg_x1} v(xhg.x2)={start_hg_x2} v(xhg.y1)={start_hg_y1} v(xhg.y2)={start_hg_y2}
+ v(xhg.vcn)={start_hg_vcn} v(xhg.vcp)={start_hg_vcp} v(xhg.cmfb)={start_hg_cmfb} v(xhg.cmr)={start_hg_cmr} v(xhg.tail)={start_hg_tail} v(xhg.ctail)={start_hg_ctail}
+ v(xhg.cs9)={start_hg_cs9} v(xhg.cs10)={start_hg_cs10} v(xhg.outin)={start_hg_outin} v(xhg.outip)={start_hg_outip} v(xhg.cms)={start_hg_cms} v(xhg.cmref)={start_hg_cmref}
+ v(xhg.zn)={start_hg_zn} v(xhg.zp)={start_hg_zp} v(xhg.sp)={start_hg_sp} v(xhg.sn)={start_hg_sn}
.nodeset v(xunity.d1)={start_unity_d1} v(xunity.d2)={start_unity_d2} v(xunity.x1)={start_unity_x1} v(xunity.x2)={start_unity_x2} v(xunity.y1)={start_unity_y1} v(xunity.y2)={start_unity_y2}
+ v(xunity.vcn)={start_unity_vcn} v(xunity.vcp)={start_unity_vcp} v(xunity.cmfb)={start_unity_cmfb} v(xunity.cmr)={start_unity_cmr} v(xunity.tail)={start_unity_tail} v(xunity.ctail)={start_unity_ctail}
+ v(xunity.cs9)={start_unity_cs9} v(xunity.cs10)={start_unity_cs10} v(xunity.outin)={start_unity_outin} v(xunity.outip)={start_unity_outip} v(xunity.cms)={start_unity_cms} v(xunity.cmref)={start_unity_cmref}
+ v(xunity.zn)={start_unity_zn} v(xunity.zp)={start_unity_zp} v(xunity.sp)={start_unity_sp} v(xunity.sn)={start_unity_sn}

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

* The switch controls at their levels while tracking. From 0 V the top-plate and input switches
* are off, the plates and top plates have no conducting path, and Newton fails at ff_cold.
.nodeset v(xsamplerh.trackb)=0 v(xsamplerh.top_on)={vdd} v(xsamplerh.delay1)=0 v(xsamplerh.delay2)={vdd}
+ v(xsamplerh.delay3)=0 v(xsamplerh.delay4)={vdd} v(tgonh)={vdd} v(tgonbh)=0
+ v(xcdach.enable_b)={vdd} v(xcdach.enable)=0
.nodeset v(xsampleru.trackb)=0 v(xsampleru.top_on)={vdd} v(xsampleru.delay1)=0 v(xsampleru.delay2)={vdd}
+ v(xsampleru.delay3)=0 v(xsampleru.delay4)={vdd} v(tgonu)={vdd} v(tgonbu)=0
+ v(xcdacu.enable_b)={vdd} v(xcdacu.enable)=0

.control
set wr_singlescale
set wr_vecnames

* Newton finds no operating point from 0 V on the gates of the drivers' output devices (the
* first-stage outputs d1 and d2), and once a sweep point has needed source stepping every later
* point needs it too: each of the 14 operating points took 100 to 190 s. So one operating point
* is found the slow way (source stepping here), and every analysis after it starts from its
* inner nodes and converges in a few Newton steps. reset keeps the mismatch sample.
op
foreach node d1 d2 x1 x2 y1 y2 vcn vcp cmfb cmr tail ctail cs9 cs10 outin outip cms cmref zn zp sp sn
  let start = v(xhg.$node)
  alterparam start_hg_$node = $&start
  let start = v(xunity.$node)
  alterparam start_unity_$node = $&start
end
reset
* Newton from that start converges in a few steps on most samples, so a tight tolerance costs
* little and keeps the dc slopes to a few parts in 1e6
option reltol=1e-6
* A sweep point that Newton, gmin and source stepping all miss falls back to a transient from
* rest. After 10 us, the default, the unity driver at ss, -40 C can still be in a slow state
* with both outputs near 0.3 V, which is not an equilibrium, and that point then reads 29 mV
* off. That state ended 14 us later, so the fallback runs 100 us.
optran 1 1 1 100n 100u 0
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
