lesgain loop: differential and common-mode loop gains of both drivers, array on and off
.options num_threads=1

* Each loop is broken at the small resistor between a driver's output stage and its
* output pin (xroutp, xroutn). A current across the resistor stands for a series
* voltage of I*R, a current into the pin is the shunt injection, and the two runs
* give Middlebrook's double-injection loop gain. R is found from the step that a
* 20 uA probe current makes at DC. A 1 uA step is about 64 uV, below the operating
* point's tolerance, and gave R with the wrong sign in the clamped state.

.param vcm=0.9

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref 0 0.83

* copy a: both drivers with their arrays in tracking
iibiasa 0 ibsrca 20u
ribiasa ibsrca 0 10meg
cibiasa ibsrca 0 1p
xbiasa ibsrca vmida vbna vbta vclna vclpa avdd 0 lesgain_bias

vsrcpa srcpa 0 {vcm}
vsrcna srcna 0 {vcm}
rsrcpa srcpa inpa 50
rsrcna srcna inna 50
xhga inpa inna hgpa hgna vmida vbna vbta vclna vclpa avdd 0 lesgain_driver_hg
xunitya inpa inna unpa unna vmida vbna vbta avdd 0 lesgain_driver_unity

xsamplerha avdd tophpa tophna vmida tgonha tgonbha avdd 0 lesgain_sampler
xcdacha hgpa hgna tophpa tophna tgonha tgonbha 0
+ 0 0 0 0 0 0 0 0 dvdd dvdd dvdd dvdd dvdd dvdd dvdd dvdd
+ 0 0 0 0 0 0 0 0 dvdd dvdd dvdd dvdd dvdd dvdd dvdd dvdd
+ vref dvdd avdd 0 lesgain_cdac
xsamplerua avdd topupa topuna vmida tgonua tgonbua avdd 0 lesgain_sampler
xcdacua unpa unna topupa topuna tgonua tgonbua 0
+ 0 0 0 0 0 0 0 0 dvdd dvdd dvdd dvdd dvdd dvdd dvdd dvdd
+ 0 0 0 0 0 0 0 0 dvdd dvdd dvdd dvdd dvdd dvdd dvdd dvdd
+ vref dvdd avdd 0 lesgain_cdac

* The switch controls at their levels while tracking. From 0 V the top-plate and input switches
* are off, the plates and top plates have no conducting path, and Newton fails at ff_cold.
.nodeset v(xsamplerha.trackb)=0 v(xsamplerha.top_on)={vdd} v(xsamplerha.delay1)=0 v(xsamplerha.delay2)={vdd}
+ v(xsamplerha.delay3)=0 v(xsamplerha.delay4)={vdd} v(tgonha)={vdd} v(tgonbha)=0
+ v(xcdacha.enable_b)={vdd} v(xcdacha.enable)=0
.nodeset v(xsamplerua.trackb)=0 v(xsamplerua.top_on)={vdd} v(xsamplerua.delay1)=0 v(xsamplerua.delay2)={vdd}
+ v(xsamplerua.delay3)=0 v(xsamplerua.delay4)={vdd} v(tgonua)={vdd} v(tgonbua)=0
+ v(xcdacua.enable_b)={vdd} v(xcdacua.enable)=0

* copy o: the same drivers unloaded
iibiaso 0 ibsrco 20u
ribiaso ibsrco 0 10meg
cibiaso ibsrco 0 1p
xbiaso ibsrco vmido vbno vbto vclno vclpo avdd 0 lesgain_bias

vsrcpo srcpo 0 {vcm}
vsrcno srcno 0 {vcm}
rsrcpo srcpo inpo 50
rsrcno srcno inno 50
xhgo inpo inno hgpo hgno vmido vbno vbto vclno vclpo avdd 0 lesgain_driver_hg
xunityo inpo inno unpo unno vmido vbno vbto avdd 0 lesgain_driver_unity

* Starts of every inner node of the drivers, set at each input point from an operating point
* found the slow way (see .control). Newton finds no operating point from 0 V on the gates of
* the output devices, and at ff_cold not from those gates alone either.
.param start_hga_d1=0 start_hga_d2=0 start_hga_x1=0 start_hga_x2=0 start_hga_y1=0 start_hga_y2=0 start_hga_vcn=0 start_hga_vcp=0 start_hga_cmfb=0 start_hga_cmr=0 start_hga_tail=0 start_hga_ctail=0 start_hga_cs9=0 start_hga_cs10=0 start_hga_outin=0 start_hga_outip=0 start_hga_cms=0 start_hga_cmref=0 start_hga_zn=0 start_hga_zp=0 start_hga_sp=0 start_hga_sn=0
.param start_unitya_d1=0 start_unitya_d2=0 start_unitya_x1=0 start_unitya_x2=0 start_unitya_y1=0 start_unitya_y2=0 start_unitya_vcn=0 start_unitya_vcp=0 start_unitya_cmfb=0 start_unitya_cmr=0 start_unitya_tail=0 start_unitya_ctail=0 start_unitya_cs9=0 start_unitya_cs10=0 start_unitya_outin=0 start_unitya_outip=0 start_unitya_cms=0 start_unitya_cmref=0 start_unitya_zn=0 start_unitya_zp=0 start_unitya_sp=0 start_unitya_sn=0
.param start_hgo_d1=0 start_hgo_d2=0 start_hgo_x1=0 start_hgo_x2=0 start_hgo_y1=0 start_hgo_y2=0 start_hgo_vcn=0 start_hgo_vcp=0 start_hgo_cmfb=0 start_hgo_cmr=0 start_hgo_tail=0 start_hgo_ctail=0 start_hgo_cs9=0 start_hgo_cs10=0 start_hgo_outin=0 start_hgo_outip=0 start_hgo_cms=0 start_hgo_cmref=0 start_hgo_zn=0 start_hgo_zp=0 start_hgo_sp=0 start_hgo_sn=0
.param start_unityo_d1=0 start_unityo_d2=0 start_unityo_x1=0 start_unityo_x2=0 start_unityo_y1=0 start_unityo_y2=0 start_unityo_vcn=0 start_unityo_vcp=0 start_unityo_cmfb=0 start_unityo_cmr=0 start_unityo_tail=0 start_unityo_ctail=0 start_unityo_cs9=0 start_unityo_cs10=0 start_unityo_outin=0 start_unityo_outip=0 start_unityo_cms=0 start_unityo_cmref=0 start_unityo_zn=0 start_unityo_zp=0 start_unityo_sp=0 start_unityo_sn=0
.nodeset v(xhga.d1)={start_hga_d1} v(xhga.d2)={start_hga_d2} v(xhga.x1)={start_hga_x1} v(xhga.x2)={start_hga_x2} v(xhga.y1)={start_hga_y1} v(xhga.y2)={start_hga_y2}
+ v(xhga.vcn)={start_hga_vcn} v(xhga.vcp)={start_hga_vcp} v(xhga.cmfb)={start_hga_cmfb} v(xhga.cmr)={start_hga_cmr} v(xhga.tail)={start_hga_tail} v(xhga.ctail)={start_hga_ctail}
+ v(xhga.cs9)={start_hga_cs9} v(xhga.cs10)={start_hga_cs10} v(xhga.outin)={start_hga_outin} v(xhga.outip)={start_hga_outip} v(xhga.cms)={start_hga_cms} v(xhga.cmref)={start_hga_cmref}
+ v(xhga.zn)={start_hga_zn} v(xhga.zp)={start_hga_zp} v(xhga.sp)={start_hga_sp} v(xhga.sn)={start_hga_sn}
.nodeset v(xunitya.d1)={start_unitya_d1} v(xunitya.d2)={start_unitya_d2} v(xunitya.x1)={start_unitya_x1} v(xunitya.x2)={start_unitya_x2} v(xunitya.y1)={start_unitya_y1} v(xunitya.y2)={start_unitya_y2}
+ v(xunitya.vcn)={start_unitya_vcn} v(xunitya.vcp)={start_unitya_vcp} v(xunitya.cmfb)={start_unitya_cmfb} v(xunitya.cmr)={start_unitya_cmr} v(xunitya.tail)={start_unitya_tail} v(xunitya.ctail)={start_unitya_ctail}
+ v(xunitya.cs9)={start_unitya_cs9} v(xunitya.cs10)={start_unitya_cs10} v(xunitya.outin)={start_unitya_outin} v(xunitya.outip)={start_unitya_outip} v(xunitya.cms)={start_unitya_cms} v(xunitya.cmref)={start_unitya_cmref}
+ v(xunitya.zn)={start_unitya_zn} v(xunitya.zp)={start_unitya_zp} v(xunitya.sp)={start_unitya_sp} v(xunitya.sn)={start_unitya_sn}
.nodeset v(xhgo.d1)={start_hgo_d1} v(xhgo.d2)={start_hgo_d2} v(xhgo.x1)={start_hgo_x1} v(xhgo.x2)={start_hgo_x2} v(xhgo.y1)={start_hgo_y1} v(xhgo.y2)={start_hgo_y2}
+ v(xhgo.vcn)={start_hgo_vcn} v(xhgo.vcp)={start_hgo_vcp} v(xhgo.cmfb)={start_hgo_cmfb} v(xhgo.cmr)={start_hgo_cmr} v(xhgo.tail)={start_hgo_tail} v(xhgo.ctail)={start_hgo_ctail}
+ v(xhgo.cs9)={start_hgo_cs9} v(xhgo.cs10)={start_hgo_cs10} v(xhgo.outin)={start_hgo_outin} v(xhgo.outip)={start_hgo_outip} v(xhgo.cms)={start_hgo_cms} v(xhgo.cmref)={start_hgo_cmref}
+ v(xhgo.zn)={start_hgo_zn} v(xhgo.zp)={start_hgo_zp} v(xhgo.sp)={start_hgo_sp} v(xhgo.sn)={start_hgo_sn}
.nodeset v(xunityo.d1)={start_unityo_d1} v(xunityo.d2)={start_unityo_d2} v(xunityo.x1)={start_unityo_x1} v(xunityo.x2)={start_unityo_x2} v(xunityo.y1)={start_unityo_y1} v(xunityo.y2)={start_unityo_y2}
+ v(xunityo.vcn)={start_unityo_vcn} v(xunityo.vcp)={start_unityo_vcp} v(xunityo.cmfb)={start_unityo_cmfb} v(xunityo.cmr)={start_unityo_cmr} v(xunityo.tail)={start_unityo_tail} v(xunityo.ctail)={start_unityo_ctail}
+ v(xunityo.cs9)={start_unityo_cs9} v(xunityo.cs10)={start_unityo_cs10} v(xunityo.outin)={start_unityo_outin} v(xunityo.outip)={start_unityo_outip} v(xunityo.cms)={start_unityo_cms} v(xunityo.cmref)={start_unityo_cmref}
+ v(xunityo.zn)={start_unityo_zn} v(xunityo.zp)={start_unityo_zp} v(xunityo.sp)={start_unityo_sp} v(xunityo.sn)={start_unityo_sn}

* probes across the output resistors: series (n) and shunt (s), each side
inhgpa xhga.outip hgpa dc 0 ac 0
inhgna xhga.outin hgna dc 0 ac 0
ishgpa 0 hgpa dc 0 ac 0
ishgna 0 hgna dc 0 ac 0
inunitypa xunitya.outip unpa dc 0 ac 0
inunityna xunitya.outin unna dc 0 ac 0
isunitypa 0 unpa dc 0 ac 0
isunityna 0 unna dc 0 ac 0

inhgpo xhgo.outip hgpo dc 0 ac 0
inhgno xhgo.outin hgno dc 0 ac 0
ishgpo 0 hgpo dc 0 ac 0
ishgno 0 hgno dc 0 ac 0
inunitypo xunityo.outip unpo dc 0 ac 0
inunityno xunityo.outin unno dc 0 ac 0
isunitypo 0 unpo dc 0 ac 0
isunityno 0 unno dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let iprobe = 20u
let vcm = 0.9

* differential pin voltages; from 0.3 V on the high-gain clamps conduct
let points = vector(6)
let points[0] = 0
let points[1] = 0.3
let points[2] = -0.3
let points[3] = 0.5
let points[4] = 0.8
let points[5] = -0.8

let k = 0
while k < length(points)
  set point = $&k
  let vp = vcm + points[k]/2
  let vn = vcm - points[k]/2
  alter vsrcpa dc = vp
  alter vsrcna dc = vn
  alter vsrcpo dc = vp
  alter vsrcno dc = vn

  * One operating point at this input by gmin or source stepping, whose inner nodes
  * start every analysis below, so each converges in a few Newton steps (at +-0.8 V, with the
  * high-gain clamps conducting, they still need gmin stepping). reset keeps the mismatch sample
  * and drops the alters, so the input is set again.
  op
  foreach node d1 d2 x1 x2 y1 y2 vcn vcp cmfb cmr tail ctail cs9 cs10 outin outip cms cmref zn zp sp sn
    let start = v(xhga.$node)
    alterparam start_hga_$node = $&start
    let start = v(xunitya.$node)
    alterparam start_unitya_$node = $&start
    let start = v(xhgo.$node)
    alterparam start_hgo_$node = $&start
    let start = v(xunityo.$node)
    alterparam start_unityo_$node = $&start
  end
  reset
  alter vsrcpa dc = vp
  alter vsrcna dc = vn
  alter vsrcpo dc = vp
  alter vsrcno dc = vn

  * output resistors from the step that the probe current makes; the step is a small
  * difference of two operating points, so both are solved to a tight tolerance
  option reltol=1e-7
  op
  set opzero = "$curplot"
  alter inhgpa dc = iprobe
  alter inhgna dc = iprobe
  alter inunitypa dc = iprobe
  alter inunityna dc = iprobe
  alter inhgpo dc = iprobe
  alter inhgno dc = iprobe
  alter inunitypo dc = iprobe
  alter inunityno dc = iprobe
  op
  set opplot = "$curplot"
  option reltol=1e-3
  let rhgpa = ((v(hgpa) - v(xhga.outip)) - ({$opzero}.v(hgpa) - {$opzero}.v(xhga.outip)))/iprobe
  let rhgna = ((v(hgna) - v(xhga.outin)) - ({$opzero}.v(hgna) - {$opzero}.v(xhga.outin)))/iprobe
  let runitypa = ((v(unpa) - v(xunitya.outip)) - ({$opzero}.v(unpa) - {$opzero}.v(xunitya.outip)))/iprobe
  let runityna = ((v(unna) - v(xunitya.outin)) - ({$opzero}.v(unna) - {$opzero}.v(xunitya.outin)))/iprobe
  let rhgpo = ((v(hgpo) - v(xhgo.outip)) - ({$opzero}.v(hgpo) - {$opzero}.v(xhgo.outip)))/iprobe
  let rhgno = ((v(hgno) - v(xhgo.outin)) - ({$opzero}.v(hgno) - {$opzero}.v(xhgo.outin)))/iprobe
  let runitypo = ((v(unpo) - v(xunityo.outip)) - ({$opzero}.v(unpo) - {$opzero}.v(xunityo.outip)))/iprobe
  let runityno = ((v(unno) - v(xunityo.outin)) - ({$opzero}.v(unno) - {$opzero}.v(xunityo.outin)))/iprobe
  alter inhgpa dc = 0
  alter inhgna dc = 0
  alter inunitypa dc = 0
  alter inunityna dc = 0
  alter inhgpo dc = 0
  alter inhgno dc = 0
  alter inunitypo dc = 0
  alter inunityno dc = 0

  * hg differential loop
  alter inhgpa acmag = 1
  alter inhgna acmag = -1
  alter inhgpo acmag = 1
  alter inhgno acmag = -1
  ac dec 20 10 5g
  set vplot = "$curplot"
  let vb = (v(hgpa) - v(hgna))
  let rv_on = (vb - ({$opplot}.rhgpa + {$opplot}.rhgna))/vb
  let vb = (v(hgpo) - v(hgno))
  let rv_off = (vb - ({$opplot}.rhgpo + {$opplot}.rhgno))/vb
  alter inhgpa acmag = 0
  alter inhgna acmag = 0
  alter ishgpa acmag = 1
  alter ishgna acmag = -1
  alter inhgpo acmag = 0
  alter inhgno acmag = 0
  alter ishgpo acmag = 1
  alter ishgno acmag = -1
  ac dec 20 10 5g
  let ia = (v(hgpa) - v(xhga.outip))/{$opplot}.rhgpa - (v(hgna) - v(xhga.outin))/{$opplot}.rhgna
  let ri_on = ia/(2 - ia)
  let ia = (v(hgpo) - v(xhgo.outip))/{$opplot}.rhgpo - (v(hgno) - v(xhgo.outin))/{$opplot}.rhgno
  let ri_off = ia/(2 - ia)
  alter ishgpa acmag = 0
  alter ishgna acmag = 0
  alter ishgpo acmag = 0
  alter ishgno acmag = 0
  let on_rv_re = real({$vplot}.rv_on)
  let on_rv_im = imag({$vplot}.rv_on)
  let on_ri_re = real(ri_on)
  let on_ri_im = imag(ri_on)
  let off_rv_re = real({$vplot}.rv_off)
  let off_rv_im = imag({$vplot}.rv_off)
  let off_ri_re = real(ri_off)
  let off_ri_im = imag(ri_off)
  wrdata loop_hgdm_{$point}.txt on_rv_re on_rv_im on_ri_re on_ri_im off_rv_re off_rv_im off_ri_re off_ri_im

  * hg common-mode loop
  alter inhgpa acmag = 1
  alter inhgna acmag = 1
  alter inhgpo acmag = 1
  alter inhgno acmag = 1
  ac dec 20 10 5g
  set vplot = "$curplot"
  let vb = (v(hgpa) + v(hgna))
  let rv_on = (vb - ({$opplot}.rhgpa + {$opplot}.rhgna))/vb
  let vb = (v(hgpo) + v(hgno))
  let rv_off = (vb - ({$opplot}.rhgpo + {$opplot}.rhgno))/vb
  alter inhgpa acmag = 0
  alter inhgna acmag = 0
  alter ishgpa acmag = 1
  alter ishgna acmag = 1
  alter inhgpo acmag = 0
  alter inhgno acmag = 0
  alter ishgpo acmag = 1
  alter ishgno acmag = 1
  ac dec 20 10 5g
  let ia = (v(hgpa) - v(xhga.outip))/{$opplot}.rhgpa + (v(hgna) - v(xhga.outin))/{$opplot}.rhgna
  let ri_on = ia/(2 - ia)
  let ia = (v(hgpo) - v(xhgo.outip))/{$opplot}.rhgpo + (v(hgno) - v(xhgo.outin))/{$opplot}.rhgno
  let ri_off = ia/(2 - ia)
  alter ishgpa acmag = 0
  alter ishgna acmag = 0
  alter ishgpo acmag = 0
  alter ishgno acmag = 0
  let on_rv_re = real({$vplot}.rv_on)
  let on_rv_im = imag({$vplot}.rv_on)
  let on_ri_re = real(ri_on)
  let on_ri_im = imag(ri_on)
  let off_rv_re = real({$vplot}.rv_off)
  let off_rv_im = imag({$vplot}.rv_off)
  let off_ri_re = real(ri_off)
  let off_ri_im = imag(ri_off)
  wrdata loop_hgcm_{$point}.txt on_rv_re on_rv_im on_ri_re on_ri_im off_rv_re off_rv_im off_ri_re off_ri_im

  * unity differential loop
  alter inunitypa acmag = 1
  alter inunityna acmag = -1
  alter inunitypo acmag = 1
  alter inunityno acmag = -1
  ac dec 20 10 5g
  set vplot = "$curplot"
  let vb = (v(unpa) - v(unna))
  let rv_on = (vb - ({$opplot}.runitypa + {$opplot}.runityna))/vb
  let vb = (v(unpo) - v(unno))
  let rv_off = (vb - ({$opplot}.runitypo + {$opplot}.runityno))/vb
  alter inunitypa acmag = 0
  alter inunityna acmag = 0
  alter isunitypa acmag = 1
  alter isunityna acmag = -1
  alter inunitypo acmag = 0
  alter inunityno acmag = 0
  alter isunitypo acmag = 1
  alter isunityno acmag = -1
  ac dec 20 10 5g
  let ia = (v(unpa) - v(xunitya.outip))/{$opplot}.runitypa - (v(unna) - v(xunitya.outin))/{$opplot}.runityna
  let ri_on = ia/(2 - ia)
  let ia = (v(unpo) - v(xunityo.outip))/{$opplot}.runitypo - (v(unno) - v(xunityo.outin))/{$opplot}.runityno
  let ri_off = ia/(2 - ia)
  alter isunitypa acmag = 0
  alter isunityna acmag = 0
  alter isunitypo acmag = 0
  alter isunityno acmag = 0
  let on_rv_re = real({$vplot}.rv_on)
  let on_rv_im = imag({$vplot}.rv_on)
  let on_ri_re = real(ri_on)
  let on_ri_im = imag(ri_on)
  let off_rv_re = real({$vplot}.rv_off)
  let off_rv_im = imag({$vplot}.rv_off)
  let off_ri_re = real(ri_off)
  let off_ri_im = imag(ri_off)
  wrdata loop_unitydm_{$point}.txt on_rv_re on_rv_im on_ri_re on_ri_im off_rv_re off_rv_im off_ri_re off_ri_im

  * unity common-mode loop
  alter inunitypa acmag = 1
  alter inunityna acmag = 1
  alter inunitypo acmag = 1
  alter inunityno acmag = 1
  ac dec 20 10 5g
  set vplot = "$curplot"
  let vb = (v(unpa) + v(unna))
  let rv_on = (vb - ({$opplot}.runitypa + {$opplot}.runityna))/vb
  let vb = (v(unpo) + v(unno))
  let rv_off = (vb - ({$opplot}.runitypo + {$opplot}.runityno))/vb
  alter inunitypa acmag = 0
  alter inunityna acmag = 0
  alter isunitypa acmag = 1
  alter isunityna acmag = 1
  alter inunitypo acmag = 0
  alter inunityno acmag = 0
  alter isunitypo acmag = 1
  alter isunityno acmag = 1
  ac dec 20 10 5g
  let ia = (v(unpa) - v(xunitya.outip))/{$opplot}.runitypa + (v(unna) - v(xunitya.outin))/{$opplot}.runityna
  let ri_on = ia/(2 - ia)
  let ia = (v(unpo) - v(xunityo.outip))/{$opplot}.runitypo + (v(unno) - v(xunityo.outin))/{$opplot}.runityno
  let ri_off = ia/(2 - ia)
  alter isunitypa acmag = 0
  alter isunityna acmag = 0
  alter isunitypo acmag = 0
  alter isunityno acmag = 0
  let on_rv_re = real({$vplot}.rv_on)
  let on_rv_im = imag({$vplot}.rv_on)
  let on_ri_re = real(ri_on)
  let on_ri_im = imag(ri_on)
  let off_rv_re = real({$vplot}.rv_off)
  let off_rv_im = imag({$vplot}.rv_off)
  let off_ri_re = real(ri_off)
  let off_ri_im = imag(ri_off)
  wrdata loop_unitycm_{$point}.txt on_rv_re on_rv_im on_ri_re on_ri_im off_rv_re off_rv_im off_ri_re off_ri_im

  let k = k + 1
end
.endc
.end
