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

* Starts of the drivers' first-stage outputs, the gates of their output devices, set at each
* input point from an operating point found the slow way (see .control). Newton finds no
* operating point from 0 V there.
.param start_hga1=0 start_hga2=0 start_unitya1=0 start_unitya2=0
.param start_hgo1=0 start_hgo2=0 start_unityo1=0 start_unityo2=0
.nodeset v(xhga.d1)={start_hga1} v(xhga.d2)={start_hga2} v(xunitya.d1)={start_unitya1} v(xunitya.d2)={start_unitya2}
.nodeset v(xhgo.d1)={start_hgo1} v(xhgo.d2)={start_hgo2} v(xunityo.d1)={start_unityo1} v(xunityo.d2)={start_unityo2}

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

  * One operating point at this input by gmin or source stepping, whose first-stage outputs
  * start every analysis below, so each converges in a few Newton steps (at +-0.8 V, with the
  * high-gain clamps conducting, they still need gmin stepping). reset keeps the mismatch sample
  * and drops the alters, so the input is set again.
  op
  let start = v(xhga.d1)
  alterparam start_hga1 = $&start
  let start = v(xhga.d2)
  alterparam start_hga2 = $&start
  let start = v(xunitya.d1)
  alterparam start_unitya1 = $&start
  let start = v(xunitya.d2)
  alterparam start_unitya2 = $&start
  let start = v(xhgo.d1)
  alterparam start_hgo1 = $&start
  let start = v(xhgo.d2)
  alterparam start_hgo2 = $&start
  let start = v(xunityo.d1)
  alterparam start_unityo1 = $&start
  let start = v(xunityo.d2)
  alterparam start_unityo2 = $&start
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
