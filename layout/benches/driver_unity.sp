lesgain driver_unity: closed-loop gain at dc
.options num_threads=1

vavdd avdd 0 {vdd}
iibias 0 ibias 20u
xbias ibias vmid vbn vbt vcln vclp avdd 0 lesgain_bias

* 40 mV differential about the input common mode; the driver inverts
vinp inp 0 0.92
vinn inn 0 0.88
xdut inp inn outp outn vmid vbn vbt avdd 0 lesgain_driver_unity

.control
op
let gain = (v(outn)-v(outp))/(v(inp)-v(inn))
echo "gain = $&gain"
.endc
.end
