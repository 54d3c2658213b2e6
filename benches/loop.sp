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

  * output resistors from the step that a 1 uA probe current makes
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
