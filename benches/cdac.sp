lesgain cdac block bench

.options num_threads=1

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvmid vmid 0 {vdd/2}

* reference through the board
vref_board vref_src 0 0.83
rref vref_src vref_cap 1
cref vref_cap 0 100n
lref vref_cap vref 1n

* input 0.4 V differential, held
vinp inp 0 {vdd/2+0.2}
vinn inn 0 {vdd/2-0.2}

* sampling and enable at 20 ns, then Y7, X6, Y5 on rising clock edges two cycles apart
vtrack track 0 pulse({vdd} 0 20n 0.3n 0.3n 1u 2u)
ven en 0 pulse(0 {vdd} 20n 0.3n 0.3n 1u 2u)
vy7 y7 0 pulse(0 {dvdd} 55.7n 0.3n 0.3n 1u 2u)
vyb7 yb7 0 pulse({dvdd} 0 55.7n 0.3n 0.3n 1u 2u)
vx6 x6 0 pulse(0 {dvdd} 127.1n 0.3n 0.3n 1u 2u)
vxb6 xb6 0 pulse({dvdd} 0 127.1n 0.3n 0.3n 1u 2u)
vy5 y5 0 pulse(0 {dvdd} 198.5n 0.3n 0.3n 1u 2u)
vyb5 yb5 0 pulse({dvdd} 0 198.5n 0.3n 0.3n 1u 2u)
vlow low 0 0
vhigh high 0 {dvdd}

xsampler track topp topn vmid tgon tgonb avdd 0 lesgain_sampler
xdac inp inn topp topn tgon tgonb en
+ low x6 low low low low low low
+ high xb6 high high high high high high
+ y7 low y5 low low low low low
+ yb7 high yb5 high high high high high
+ vref dvdd avdd 0 lesgain_cdac

* the same array held floating for 400 ns before its start state
ven_late en_late 0 pulse(0 {vdd} 420n 0.3n 0.3n 1u 2u)
xsampler_hold track topp_hold topn_hold vmid tgon_hold tgonb_hold avdd 0 lesgain_sampler
xdac_hold inp inn topp_hold topn_hold tgon_hold tgonb_hold en_late
+ low low low low low low low low high high high high high high high high
+ low low low low low low low low high high high high high high high high
+ vref dvdd avdd 0 lesgain_cdac

* its reference, enabled at once, loaded in the same way
xsampler_ref track topp_ref topn_ref vmid tgon_ref tgonb_ref avdd 0 lesgain_sampler
xdac_ref inp inn topp_ref topn_ref tgon_ref tgonb_ref en
+ low low low low low low low low high high high high high high high high
+ low low low low low low low low high high high high high high high high
+ vref dvdd avdd 0 lesgain_cdac

* comparators held in reset, the first array on the unity inputs, the others on the high-gain ones
vcm cm 0 0.42
xcomparator topp topn topp_hold topn_hold low low q qb avdd 0 lesgain_comparator
xcomparator_ref cm cm topp_ref topn_ref low low q_ref qb_ref avdd 0 lesgain_comparator

.control
save v(topp) v(topn) v(topp_hold) v(topn_hold) v(topp_ref) v(topn_ref) v(xdac_hold.p7a) v(xdac_hold.n7a)
tran 0.1n 440n
let diff = v(topp)-v(topn)
let diff_hold = v(topp_hold)-v(topn_hold)
let diff_ref = v(topp_ref)-v(topn_ref)
* start state, 17 ns after sampling and settled
meas tran topp_start_v find v(topp) at=55n
meas tran topn_start_v find v(topn) at=55n
meas tran d_start_17 find diff at=37n
meas tran d_start find diff at=55n
* each switching 17 ns after its edge, against 70 ns
meas tran d_msb_17 find diff at=72.7n
meas tran d_msb_end find diff at=125.7n
meas tran d_x6_17 find diff at=144.1n
meas tran d_x6_end find diff at=197.1n
meas tran d_y5_17 find diff at=215.5n
meas tran d_y5_end find diff at=268.5n
* held array against its reference, each 17 ns after its enable
meas tran d_hold find diff_hold at=437n
meas tran d_ref find diff_ref at=37n
meas tran hold_plate_max max v(xdac_hold.p7a) from=25n to=419n
meas tran hold_plate_min min v(xdac_hold.n7a) from=25n to=419n

let start_diff_mv = 1e3*d_start
let msb_step_mv = 1e3*(d_msb_end-d_start)
let settle_start_mv = 1e3*(d_start_17-d_start)
let settle_msb_mv = 1e3*(d_msb_17-d_msb_end)
let settle_x6_mv = 1e3*(d_x6_17-d_x6_end)
let settle_y5_mv = 1e3*(d_y5_17-d_y5_end)
let hold_drift_mv = 1e3*(d_hold-d_ref)
* worst bit step left at 17 ns, 1.1 ns before the channel's comparator decides; one lsb is 1.66 V / 512
let steps_mv = vector(3)
let steps_mv[0] = settle_msb_mv
let steps_mv[1] = settle_x6_mv
let steps_mv[2] = settle_y5_mv
let settle_worst_lsb = vecmax(abs(steps_mv))/3.2422
let hold_drift_lsb = hold_drift_mv/3.2422
print start_diff_mv msb_step_mv settle_start_mv settle_msb_mv settle_x6_mv settle_y5_mv settle_worst_lsb hold_drift_mv hold_drift_lsb
.endc

.end
