# delay_skew, attempt 1

Drivers of the first cut, with a MIM capacitor across each feedback string for the strings' distributed lead and a unity-path Cc 7.7 % above its scaled value.

Run: paths bench of `signoff run signoff/lesgain.toml`, schematic netlists, 20 mismatch samples at each corner.

| Corner | three largest samples | samples over 0.5 ns |
|---|---|---|
| tt | 0.31, 0.44, 0.44 ns | 0 |
| ss_hot | 0.56, 0.61, 0.63 ns | 4 |
| ss_cold | 0.87, 0.91, 0.92 ns | 9 |
| ff_cold | 0.27, 0.31, 0.31 ns | 0 |

The high-gain path lags the unity path at the slow corners. Its delay rises by about 0.9 ns at ss_cold against 0.3 ns for the unity path, and the cause has not been found yet.
