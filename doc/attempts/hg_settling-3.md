# hg_settling, attempt 3

Attempt 2 showed that the clamp must stay on the summing nodes, where it keeps the first stage linear in overload. What limits the feedback clamp is its knee. The clamp devices conduct exponentially below their level, so the output is compressed from about 0.2 V under the full-scale level down, and the ramp out of overload reaches the linear response only a few nanoseconds before the sampling instant. The clamp replicas in lesgain_bias take their sources from taps of the VMID string, and moving those taps outward raises the level, releases the clamp earlier and lowers the leakage at the switch point. The taps were moved from 8/34 to 10/34 of AVDD either side of VMID, by two string units. The string keeps its 34 units, so VMID, the bias current and the drivers are unchanged.

## Choice of the taps

Run: the ramp out of overload in the copy of the driver bench from attempt 2, and a DC sweep of the same copy with the clamp drains and the feedback strings sensed (leakage and pin kink), ss_hot, schematic. The leakage is the differential clamp current at 46 LSB at the pins, less its value at zero, as a share of the differential current in the feedback strings. The pin kink is the deviation of one pin at full scale from its small-signal line.

| Taps from VMID | Output at full scale (V a side) | Ramp out of +full scale | Leakage at the switch point | Pin kink at full scale |
|---|---|---|---|---|
| 8/34 (commit f0a8a96) | 0.577 | +80.0 mV | 0.80 % | 0.001 mV |
| 9/34 | 0.620 | +56.1 mV | not run | not run |
| 10/34 | 0.662 | +36.7 mV | 0.092 % | 0.000 mV |
| 11/34 | 0.704 | +21.6 mV | 0.027 % | 0.002 mV |
| 12/34 | 0.743 | +10.8 mV | 0.007 % | 0.280 mV |

At 12/34 the pin already moves at full scale, so the driver no longer holds the loop there. At 11/34 the loop bench at ss_cold (schematic) reports 77.9 degrees for the high-gain loop, taken at 0.5 V. At 0.8 V, though, the loop gain is only 33 dB at 10 Hz against 73 dB with the old taps, and its phase rises by up to 258 degrees instead of falling, so the crossing there (433.9 degrees as read) is no margin at all. The low output then sits 0.67 V below VMID at 1.62 V and -40 C. At 10/34 the same point gives 57 dB and an ordinary phase curve, with 70.8 degrees at 246 MHz, so 10/34 was kept.

## Result

Run: settle bench of `signoff sim`, schematic netlists, at the corners below.

| Corner | step to -45 LSB after +full scale | step to +45 LSB after -full scale | 5 V/us ramp out of +full scale |
|---|---|---|---|
| tt | -0.024 mV | +0.025 mV | +10.8 mV |
| ss_hot | -0.321 mV | +0.321 mV | +39.7 mV |
| ss_cold | -0.030 mV | +0.030 mV | +16.3 mV |
| ff_cold | -0.002 mV | +0.001 mV | -0.553 mV |

The other rows on the same netlists (schematic):

| Bench | Corner | Figures |
|---|---|---|
| loop | tt | pm_hg 64.8 deg, pm_unity 91.7 deg, pm_cm 61.5 deg |
| loop | ss_hot | pm_hg 74.4 deg, pm_unity 91.3 deg, pm_cm 66.6 deg |
| loop | ss_cold | pm_hg 70.8 deg, pm_unity 94.9 deg, pm_cm 67.4 deg |
| loop | ff_cold | pm_hg 61.6 deg, pm_unity 92.1 deg, pm_cm 57.2 deg |
| paths, no mismatch | tt | ratio error 0.109 %, delay skew 0.037 ns |
| paths, no mismatch | ss_hot | ratio error 0.109 %, delay skew 0.085 ns |
| paths, no mismatch | ss_cold | ratio error 0.110 %, delay skew 0.195 ns (0.193 ns with the old taps) |
| paths, no mismatch | ff_cold | ratio error 0.122 %, delay skew 0.121 ns |
| channel | tt | level error 0.19 LSB, power 3.21 mW |
| distortion | ss_cold | unity THD -54.3 dBc, high-gain THD -55.3 dBc |
| startup | tt, ss_cold | 1.05 us, 2.80 us |

## Analysis

Against the CI run of commit a60e2cc, the ramp's error fell from 81.7 to 39.7 mV at ss_hot, from 47.0 to 16.3 mV at ss_cold, from 34.7 to 10.8 mV at tt and from 9.3 to 0.55 mV at ff_cold, and the steps out of overload stay under 0.33 mV. The copy of the driver bench gave 36.7 mV at ss_hot for the same taps, close to the settle bench. The leakage at 46 LSB is 0.092 % at ss_hot, 0.040 % at ss_cold, 0.024 % at tt and 0.003 % at ff_cold, and the high-gain path stays within 1 % of its small-signal gain up to 64 LSB at the pins at ss_hot (70 at ss_cold, 76 at tt, 86 at ff_cold), about the whole range of its array. The unity path's distortion at ss_cold is unchanged. The high-gain margins at the clamped points rose (70.8 against 60.8 degrees at ss_cold and 0.8 V), because near the end of its swing the output stage has less gain and the clamped crossover falls from 367 to 246 MHz.

The row is still missed by a factor of 13 at ss_hot. Each further tap, 48 mV at 1.62 V, lets the clamp go about 5 ns earlier and divides the error by 1.4 to 2, but one tap further the output stages run out of headroom at ss_cold. Closing the row needs more output swing at 1.62 V, so that the taps can sit at 12/34 or beyond, or a knee sharper than the clamp device's exponential, for example a clamp gate driven by a small amplifier from the replica. The clamped margin at tt (64.8 degrees) leaves little room for a faster linear loop. All figures here are on the schematic drivers, and the row is to be judged on the extracted ones.

The new taps are kept in lesgain_bias and in its drawing.
