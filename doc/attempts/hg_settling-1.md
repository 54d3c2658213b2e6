# hg_settling, attempt 1

Drivers of the first cut: a two-stage Miller op amp with replica-biased NMOS and PMOS clamps from each output to its summing node (level 0.53 to 0.60 V a side), compensated for the clamped feedback factor.

Run: settle bench of `signoff run signoff/lesgain.toml`, schematic netlists, all four corners.

| Corner | step to -45 LSB after +full scale | step to +45 LSB after -full scale | 5 V/us ramp out of +full scale |
|---|---|---|---|
| tt | -0.024 mV | +0.022 mV | +23.3 mV |
| ss_hot | -0.140 mV | +0.138 mV | +58.0 mV |
| ss_cold | -0.030 mV | +0.036 mV | +30.6 mV |
| ff_cold | -0.002 mV | +0.002 mV | +4.8 mV |

The ramp leaves the clamp about 22 ns before its sampling instant, and the clamp's knee is soft (gain compressed to about 3.7 at 0.38 V a side), so the loop has not built its ramp lag by then. For a first-order loop the residue is slope x tau x exp(-t/tau), with an output slope of 19.6 V/us. A hard clamp at 0.5 V a side would leave about 6.7 mV at tau = 7.2 ns and 2 mV at tau = 5.5 ns, so the row needs both a sharper clamp and a faster loop at ss_hot, or a clamp level that releases earlier.
