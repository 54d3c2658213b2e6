# hg_settling, attempt 2

The replica-biased clamps of lesgain_driver_hg were taken off the summing nodes. Each NMOS clamp's drain went to AVDD and each PMOS clamp's drain to AVSS, so the same devices, on the same replica gates, hold each output at its level against the supplies, and the feedback factor stays at 0.20 in overload. The unity driver's idle copies followed, for equal loads. Two compensations were tried: Cc unchanged (20 um square) and Cc of 14 um square (14.28 um in the unity driver), about half the capacitance, for a linear loop near twice as fast.

Run: the ramp out of overload alone, in a copy of the driver bench that applies the settle bench's 5 V/us ramp and its linear reference to both drivers, the bias and both arrays, with the arrays tracking throughout. ss_hot, schematic. On the netlists of commit f0a8a96 this copy gives 80.0 mV for the ramp, against 81.7 mV from the settle bench in the CI run. The two steps out of overload were not run, because the ramp alone rules the change out.

| Drivers | Output at full scale (V a side) | 5 V/us ramp out of +full scale |
|---|---|---|
| commit f0a8a96, clamps to the summing nodes | 0.577 | +80.0 mV |
| clamps to the supplies, Cc 20 um | 0.618 | -333.7 mV |
| clamps to the supplies, Cc 14 um | 0.618 | -168.6 mV |

High-gain output a side during the ramp from the same runs (the sampling instant is at 1100 ns):

| Time (ns) | commit f0a8a96 | supplies, Cc 20 um | supplies, Cc 14 um | 3.91 x pin |
|---|---|---|---|---|
| 1060 | -0.498 | -0.617 | -0.617 | -0.680 |
| 1070 | -0.478 | -0.616 | -0.615 | -0.582 |
| 1080 | -0.450 | -0.613 | -0.609 | -0.483 |
| 1090 | -0.410 | -0.601 | -0.572 | -0.384 |
| 1100 | -0.353 | -0.559 | -0.420 | -0.285 |

## Analysis

With the clamps against the supplies the loop is open in overload. The summing nodes then follow the input, the first stage is driven fully to one side, and its outputs (the gates of the output stage) go to their limits. The linear output crosses the clamp level about 34 ns before the sampling instant, but the first stage's outputs must first slew back, and the high-gain output leaves the clamp only 12 to 20 ns later. The halved Cc halves the error but cannot give back that time, so both versions miss by more than the feedback clamp.

An open loop in overload also fails the loop bench as it stands, which needs a loop gain above 1 at 10 Hz at its 0.5 V and 0.8 V points. The loop bench was not run on this attempt. A clamp of this kind would need the first stage's outputs held near their linear values as well, which makes the output level depend on the input current through the feedback string. The feedback clamp keeps the first stage linear, and what limits it is the level at which its knee lets go (attempt 3).

The netlists stay as they were.
