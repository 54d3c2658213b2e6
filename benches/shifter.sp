lesgain shifter block bench

.options num_threads=1

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* digital to analog: logic levels in, AVDD levels out
vin_da in_da 0 pulse(0 {dvdd} 2n 0.3n 0.3n 10n 20n)
vinb_da inb_da 0 pulse({dvdd} 0 2n 0.3n 0.3n 10n 20n)
xup in_da inb_da out_da outb_da avdd 0 lesgain_shifter
cout_da out_da 0 20f
coutb_da outb_da 0 20f

* analog to digital: comparator levels in, DVDD levels out
vin_ad in_ad 0 pulse(0 {vdd} 2n 0.3n 0.3n 10n 20n)
vinb_ad inb_ad 0 pulse({vdd} 0 2n 0.3n 0.3n 10n 20n)
xdown in_ad inb_ad out_ad outb_ad dvdd 0 lesgain_shifter
cout_ad out_ad 0 20f
coutb_ad outb_ad 0 20f

.save v(in_da) v(out_da) v(outb_da) v(in_ad) v(out_ad) v(outb_ad) i(vavdd) i(vdvdd)
.tran 5p 22n

.csparam half_a = {vdd/2}
.csparam half_d = {dvdd/2}

.control
run
meas tran t_da_rise trig v(in_da) val=$&half_d rise=1 targ v(out_da) val=$&half_a rise=1
meas tran t_da_fall trig v(in_da) val=$&half_d fall=1 targ v(out_da) val=$&half_a fall=1
meas tran t_da_bar_rise trig v(in_da) val=$&half_d fall=1 targ v(outb_da) val=$&half_a rise=1
meas tran t_da_bar_fall trig v(in_da) val=$&half_d rise=1 targ v(outb_da) val=$&half_a fall=1
meas tran t_ad_rise trig v(in_ad) val=$&half_a rise=1 targ v(out_ad) val=$&half_d rise=1
meas tran t_ad_fall trig v(in_ad) val=$&half_a fall=1 targ v(out_ad) val=$&half_d fall=1
meas tran t_ad_bar_rise trig v(in_ad) val=$&half_a fall=1 targ v(outb_ad) val=$&half_d rise=1
meas tran t_ad_bar_fall trig v(in_ad) val=$&half_a rise=1 targ v(outb_ad) val=$&half_d fall=1

* levels: high at 11 ns, low at 21 ns
meas tran da_high_v find v(out_da) at=11n
meas tran da_low_v find v(out_da) at=21n
meas tran ad_high_v find v(out_ad) at=11n
meas tran ad_low_v find v(out_ad) at=21n
meas tran i_idle find i(vavdd) at=21n
meas tran i_idle_d find i(vdvdd) at=21n

let da_rise_ns = t_da_rise*1e9
let da_fall_ns = t_da_fall*1e9
let da_bar_rise_ns = t_da_bar_rise*1e9
let da_bar_fall_ns = t_da_bar_fall*1e9
let ad_rise_ns = t_ad_rise*1e9
let ad_fall_ns = t_ad_fall*1e9
let ad_bar_rise_ns = t_ad_bar_rise*1e9
let ad_bar_fall_ns = t_ad_bar_fall*1e9
let idle_na = -1e9*(i_idle+i_idle_d)
print da_rise_ns da_fall_ns da_bar_rise_ns da_bar_fall_ns
print ad_rise_ns ad_fall_ns ad_bar_rise_ns ad_bar_fall_ns
print da_high_v da_low_v ad_high_v ad_low_v idle_na
.endc

.end
