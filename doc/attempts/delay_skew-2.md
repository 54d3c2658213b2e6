# delay_skew, attempt 2

The cause of the systematic skew was searched on copies of the drivers, each removing one difference between the two paths. Every copy ran the paths bench's circuit without mismatch (DC transfer and the 1 MHz AC group delay from pin to MSB plates, schematic netlists, signoff's simulator settings). Skew is the high-gain delay minus the unity delay.

| Copy | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| First cut | -0.21 ns | -0.36 ns | -0.12 ns | -0.10 ns |
| Unity pair at the high-gain pair's current density (w = 19.09 um) | -0.02 ns | -0.14 ns | +0.06 ns | +0.05 ns |
| The same, and the unity Cc equal to the high-gain Cc | +0.48 ns | +0.51 ns | +0.54 ns | +0.45 ns |
| Unity first stage scaled exactly by the feedback factors (18 tail units) | -0.68 ns | -0.98 ns | -0.56 ns | -0.47 ns |
| First cut without the clamp devices | -0.21 ns | | | |
| First cut without the lead MIM capacitors | -0.65 ns | | | |

Two differences set the corner spread. The unity pair ran at 17% higher current density, so its gm/Id fell further at ss_hot (105 C) than the high-gain pair's. Matching the density alone took the worst systematic skew from 0.36 to 0.14 ns. The 7.7% Cc trim of the unity path scaled its whole delay, which grows from 6 ns at ff_cold to 10 ns at ss_hot, while the delay it had to balance stays near 0.5 ns. With both matched, the spread over the corners fell to 0.09 ns. The lead capacitors cancel the strings' distributed lead within 17 ps (a 47-unit string into a virtual ground), and the clamps do not contribute. The remaining offset comes from the output stage, whose gain is lower in the unity path because of its heavier feedback load, and no copy with equal output loads removed it.

## Change

Both first stages became telescopic for the DC loop gain. The unity pair is 19.09 um wide on 21 tail units, the high-gain pair's density, and the unity Cc is 19.4 um square against 19 um, a 4% trim.

| Corner | Skew without mismatch |
|---|---|
| tt | +0.01 ns |
| ss_hot | -0.10 ns |
| ss_cold | +0.16 ns |
| ff_cold | +0.10 ns |

## Result with mismatch

Run: `signoff sim signoff/lesgain.toml paths --samples 4` at ss_cold and ss_hot, commit bea550d, schematic netlists.

| Corner | Samples | delay_skew | gain_ratio | psrr |
|---|---|---|---|---|
| ss_cold | 4 | 0.034 to 0.423 ns (sigma 0.17 ns) | 0.003 to 0.33 % | 74.0 dB and above |
| ss_hot | 3 of 4 | 0.010 to 0.187 ns | 0.05 to 0.36 % | 76.6 dB and above |

The systematic part now meets its 0.2 ns budget at every corner, but the mismatch spread at ss_cold is about 0.17 ns (one sigma over four samples) against a 3-sigma budget of 0.25 ns, so 20 samples at ss_cold are likely to reach 0.5 ns. The devices behind that spread have not been identified yet.

Both Cc were then raised to 20 and 20.4 um square, keeping the 4 % trim, for the clamped loop's phase margin. The paths bench of the CI run gives a worst delay_skew of 0.20 ns (tt), 0.25 ns (ss_hot), 0.41 ns (ss_cold) and 0.26 ns (ff_cold) over 20 samples at each corner, on the schematic drivers.
