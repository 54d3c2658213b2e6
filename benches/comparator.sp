lesgain comparator block bench

.options num_threads=1

vavdd avdd 0 {vdd}
vdelay_supply avdd_delay 0 {vdd}
vlow low 0 0
vcm cm 0 0.42

* clock: evaluate in the second half of each 35.7 ns cycle
vclkc clkc 0 pulse(0 {vdd} 17.85n 0.3n 0.3n 17.55n 35.7n)

* offset: the differential input ramps 0.1 mV a cycle, up in one copy and down in the other
vramp_up ramp_up 0 pwl(0 -2m 1428n 2m)
vramp_down ramp_down 0 pwl(0 2m 1428n -2m)
bup_p up_p 0 v = v(cm) + v(ramp_up)/2
bup_n up_n 0 v = v(cm) - v(ramp_up)/2
bdown_p down_p 0 v = v(cm) + v(ramp_down)/2
bdown_n down_n 0 v = v(cm) - v(ramp_down)/2
xoffset_up up_p up_n low low low clkc q_up qb_up avdd 0 lesgain_comparator
xoffset_down down_p down_n low low low clkc q_down qb_down avdd 0 lesgain_comparator

* decision delay: +-0.3 mV, changing sign each cycle during reset
vsmall small 0 pulse(0.3m -0.3m 5n 0.2n 0.2n 35.5n 71.4n)
bsmall_p small_p 0 v = v(cm) + v(small)/2
bsmall_n small_n 0 v = v(cm) - v(small)/2
xdelay small_p small_n low low low clkc q_delay qb_delay avdd_delay 0 lesgain_comparator
cq_delay q_delay 0 10f
cqb_delay qb_delay 0 10f

* kickback: inputs on 2 pF arrays held through 100 Mohm, 0.5 mV apart
vkick_p kick_src_p 0 0.42025
vkick_n kick_src_n 0 0.41975
rkick_p kick_src_p kick_p 100meg
rkick_n kick_src_n kick_n 100meg
ckick_p kick_p 0 2p
ckick_n kick_n 0 2p
xkick kick_p kick_n low low low clkc q_kick qb_kick avdd 0 lesgain_comparator

* select sequence: to the high-gain array at 100 ns, back at 200 ns
vsel sel 0 pulse(0 {vdd} 100n 0.3n 0.3n 100n 1u)
vhp hg_p 0 0.45
vhn hg_n 0 0.40
vup_sel unity_p 0 0.40
vun_sel unity_n 0 0.45
xsel unity_p unity_n hg_p hg_n sel clkc q_sel qb_sel avdd 0 lesgain_comparator

* temperature, for the noise estimate
bcelsius celsius 0 v = temper
rcelsius celsius 0 1meg

.csparam half = {vdd/2}

.control
save v(celsius) v(xdelay.drain_n) v(xdelay.out_n) @m.xdelay.xm_in_n.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdelay.xm_in_n.msky130_fd_pr__pfet_01v8_lvt[id]
+ v(clkc) v(ramp_up) v(ramp_down) v(q_up) v(q_down) v(q_delay) v(small) i(vdelay_supply)
+ v(kick_p) v(kick_n) v(sel) v(xsel.unity_on) v(xsel.short_on) v(xsel.hg_on) v(q_sel)
tran 0.1n 1428n

* offset and hysteresis
meas tran t_up when v(q_up)=$&half rise=1 td=50n
meas tran t_down when v(q_down)=$&half fall=1 td=50n
meas tran flip_up find v(ramp_up) at=$&t_up
meas tran flip_down find v(ramp_down) at=$&t_down
let offset_mv = 1e3*(flip_up+flip_down)/2
let hysteresis_mv = 1e3*(flip_up-flip_down)

* decision delay for 0.3 mV, cycles 2 and 3 (both output edges); the output latch powers up in
* either state (high at ff, 105 C, 1.62 V), so the edges are searched after the first decision
meas tran t_rise trig v(clkc) val=$&half rise=2 targ v(q_delay) val=$&half rise=1 td=50n
meas tran t_fall trig v(clkc) val=$&half rise=3 targ v(q_delay) val=$&half fall=1 td=50n
let delay_rise_ns = 1e9*t_rise
let delay_fall_ns = 1e9*t_fall

* supply current: idle in reset, and averaged over two cycles
meas tran i_idle avg i(vdelay_supply) from=75n to=88n
meas tran i_cycle avg i(vdelay_supply) from=53.55n to=124.95n
let idle_ua = -1e6*i_idle
let power_uw = -1e6*i_cycle*$&half*2

* kickback: differential before evaluation, at its end and at the end of reset (cycle 3)
let kick = v(kick_p)-v(kick_n)
meas tran k_before find kick at=89n
meas tran k_eval max kick from=89.25n to=106.95n
meas tran k_eval_min min kick from=89.25n to=106.95n
meas tran k_end find kick at=106.9n
meas tran k_after find kick at=124.9n
meas tran k_cycle10 find kick at=410.5n
let kick_eval_mv = 1e3*(k_end-k_before)
let kick_peak_mv = 1e3*(k_eval-k_eval_min)
let kick_cycle_mv = 1e3*(k_after-k_before)
let kick_10_cycles_mv = 1e3*(k_cycle10-k_before)

* noise from the integration phase of cycle 2: sigma^2 = 4 k T gamma / (gm/id * c * v),
* with c from the slope of the integrating node, v its level when the output starts to
* rise, and gamma = 1
meas tran t_mid when v(xdelay.drain_n)=0.3 rise=2
let t_early = t_mid-0.05e-9
let t_late = t_mid+0.05e-9
meas tran v_early find v(xdelay.drain_n) at=$&t_early
meas tran v_late find v(xdelay.drain_n) at=$&t_late
meas tran gm_in find @m.xdelay.xm_in_n.msky130_fd_pr__pfet_01v8_lvt[gm] at=$&t_mid
meas tran id_in find @m.xdelay.xm_in_n.msky130_fd_pr__pfet_01v8_lvt[id] at=$&t_mid
meas tran t_out when v(xdelay.out_n)=0.1 rise=1 td=53n
meas tran v_int find v(xdelay.drain_n) at=$&t_out
meas tran celsius find v(celsius) at=1n
let c_int = abs(id_in)*0.1e-9/(v_late-v_early)
let c_int_ff = 1e15*c_int
let gm_over_id = abs(gm_in/id_in)
let noise_mv = 1e3*sqrt(4*1.380649e-23*(celsius+273.15)/(gm_over_id*c_int*v_int))

* select sequence
meas tran t_unity_off when v(xsel.unity_on)=$&half fall=1
meas tran t_short_on when v(xsel.short_on)=$&half rise=1
meas tran t_short_off when v(xsel.short_on)=$&half fall=1
meas tran t_hg_on when v(xsel.hg_on)=$&half rise=1
meas tran t_hg_off when v(xsel.hg_on)=$&half fall=1
meas tran t_unity_on when v(xsel.unity_on)=$&half rise=1 td=150n
let short_width_ns = 1e9*(t_short_off-t_short_on)
let short_gap_before_ns = 1e9*(t_short_on-t_unity_off)
let short_gap_after_ns = 1e9*(t_hg_on-t_short_off)
let return_gap_ns = 1e9*(t_unity_on-t_hg_off)
meas tran sel_q_unity_v find v(q_sel) at=88n
meas tran sel_q_hg_v find v(q_sel) at=195n
meas tran sel_q_back_v find v(q_sel) at=302n

print offset_mv hysteresis_mv delay_rise_ns delay_fall_ns idle_ua power_uw
print c_int_ff gm_over_id v_int noise_mv
print kick_eval_mv kick_peak_mv kick_cycle_mv kick_10_cycles_mv
print short_width_ns short_gap_before_ns short_gap_after_ns return_gap_ns
print sel_q_unity_v sel_q_hg_v sel_q_back_v
.endc

.end
