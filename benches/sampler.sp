lesgain sampler block bench

.options num_threads=1

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvmid vmid 0 {vdd/2}

* reference through the board
vref_board vref_src 0 0.83
rref vref_src vref_cap 1
cref vref_cap 0 100n
lref vref_cap vref 1n

* tracking from a DAC state: plates start on VREF or AVSS with the array enabled
vtrack track 0 pulse(0 {vdd} 5n 0.3n 0.3n 107.1n 300n)
ven en 0 pulse({vdd} 0 5n 0.3n 0.3n 300n 600n)
vlow low 0 0
vhigh high 0 {dvdd}

* worst input, one side at each end of the high-gain range, behind a driver-like 100 ohm
vinp inp_src 0 {vdd/2+0.5}
vinn inn_src 0 {vdd/2-0.5}
rinp inp_src inp 100
rinn inn_src inn 100

xsampler track topp topn vmid tgon tgonb avdd 0 lesgain_sampler
xdac inp inn topp topn tgon tgonb en
+ low low low low low low low low high high high high high high high high
+ low low low low low low low low high high high high high high high high
+ vref dvdd avdd 0 lesgain_cdac

* switch resistances: gates held on, test current into the plates
vtrack_on track_on 0 {vdd}
vsweep sweep 0 {vdd/2}
xsampler_r track_on topp_r topn_r vmid tgon_r tgonb_r avdd 0 lesgain_sampler
xdac_r sweep sweep topp_r topn_r tgon_r tgonb_r low
+ low low low low low low low low high high high high high high high high
+ low low low low low low low low high high high high high high high high
+ vref dvdd avdd 0 lesgain_cdac
itop_p 0 topp_r 10u
itop_n 0 topn_r 10u
imsb 0 xdac_r.p7a 10u
ilsb 0 xdac_r.p0a 10u

.csparam vmid_v = {vdd/2}
.csparam sweep_low = {vdd/2-0.5}
.csparam sweep_high = {vdd/2+0.5}
.csparam vdd_v = {vdd}


.control
save v(sweep) v(topp_r) v(xdac_r.p7a) v(xdac_r.p0a)
dc vsweep $&sweep_low $&sweep_high 0.01
let r_top = (v(topp_r)-vmid_v)/10e-6
let r_msb = (v(xdac_r.p7a)-v(sweep))/10e-6
let r_lsb = (v(xdac_r.p0a)-v(sweep))/10e-6
meas dc top_switch_ohm max r_top
meas dc tg_msb_ohm max r_msb
meas dc tg_lsb_ohm max r_lsb

* switch timing and tracking error at the sampling edge
save v(track) v(xsampler.top_on) v(tgon) v(tgonb) v(inp) v(inn) v(xdac.p7a) v(xdac.p7b) v(xdac.n7a) v(xdac.n7b) v(xdac.p0a) v(xdac.n0b)
tran 50p 118n
let half = vdd_v/2
meas tran t_tgon_fall trig v(xsampler.top_on) val=$&half fall=1 targ v(tgon) val=$&half fall=1
meas tran t_tgonb_rise trig v(xsampler.top_on) val=$&half fall=1 targ v(tgonb) val=$&half rise=1
meas tran t_tgon_rise trig v(xsampler.top_on) val=$&half rise=1 targ v(tgon) val=$&half rise=1
let edge_level = 0.95*vdd_v
meas tran t_sample when v(track)=$&edge_level fall=1
let d_p7a = v(xdac.p7a)-v(inp)
meas tran e_p7a find d_p7a at=$&t_sample
let d_p7b = v(xdac.p7b)-v(inp)
meas tran e_p7b find d_p7b at=$&t_sample
let d_n7a = v(xdac.n7a)-v(inn)
meas tran e_n7a find d_n7a at=$&t_sample
let d_n7b = v(xdac.n7b)-v(inn)
meas tran e_n7b find d_n7b at=$&t_sample
let d_p0a = v(xdac.p0a)-v(inp)
meas tran e_p0a find d_p0a at=$&t_sample
let d_n0b = v(xdac.n0b)-v(inn)
meas tran e_n0b find d_n0b at=$&t_sample

let tgon_delay_ns = t_tgon_fall*1e9
let tgonb_delay_ns = t_tgonb_rise*1e9
let tgon_on_lag_ns = t_tgon_rise*1e9
* worst of the six plates
let worst = abs(e_p7a)
let worst = (worst+abs(e_p7b)+abs(worst-abs(e_p7b)))/2
let worst = (worst+abs(e_n7a)+abs(worst-abs(e_n7a)))/2
let worst = (worst+abs(e_n7b)+abs(worst-abs(e_n7b)))/2
let worst = (worst+abs(e_p0a)+abs(worst-abs(e_p0a)))/2
let worst = (worst+abs(e_n0b)+abs(worst-abs(e_n0b)))/2
let track_error_mv = 1e3*worst
print tgon_delay_ns tgonb_delay_ns tgon_on_lag_ns track_error_mv
.endc

.end
