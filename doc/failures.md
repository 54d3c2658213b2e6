# Design failures

Each entry gives the symptom, its cause and the fix, in the order they were met.

## Logic outputs wrong through d_cosim
- Symptom: with the co-simulated top declaring one 96-bit output vector, ngspice showed impossible controls (xu5 and yu5 high together, clkc stuck).
- Cause: the Icarus interface of d_cosim holds each Verilog port in one 32-bit word, so bits beyond 32 of a port are lost.
- Fix: lesgain_cosim has one 5-bit input and four output ports of at most 32 bits (controls, unity array, high-gain array, results). The node lists of the d_cosim instance follow the ports in declaration order, most significant bit first.

## Channel transient too slow for CI
- Symptom: 100 ns of the whole channel took 32 s, which put one channel run near 25 minutes.
- Cause: a relative tolerance of 1e-4, and ngspice cutting trtol from 7 to 1 whenever XSPICE devices are present, gave 7.5 accepted points per ns.
- Fix: the default reltol of 1e-3, `.options xtrtol=7` and KLU in the channel and settle decks, which gives 7.4 s per 100 ns. KLU stays out of decks that run .noise.
