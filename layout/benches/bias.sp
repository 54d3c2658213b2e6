lesgain bias: divider midpoint
.options num_threads=1

vavdd avdd 0 {vdd}
iibias 0 ibias 20u
xbias ibias vmid vbn vbt vcln vclp avdd 0 lesgain_bias

.control
op
let vmid_pct = 100*v(vmid)/v(avdd)
echo "vmid_pct = $&vmid_pct"
.endc
.end
