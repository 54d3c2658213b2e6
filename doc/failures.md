# Design failures

Each entry gives the symptom, its cause and the fix, in the order they were met.

## Logic outputs wrong through d_cosim
- Symptom: with the co-simulated top declaring one 96-bit output vector, ngspice showed impossible controls (xu5 and yu5 high together, clkc stuck).
- Cause: the Icarus interface of d_cosim holds each Verilog port in one 32-bit word, so bits beyond 32 of a port are lost.
- Fix: lesgain_cosim has one 5-bit input and four output ports of at most 32 bits (controls, unity array, high-gain array, results). The node lists of the d_cosim instance follow the ports in declaration order, most significant bit first.

## Channel transient too slow for CI
- Symptom: 100 ns of the whole channel took 32 s, which put one channel run near 25 minutes.
- Cause: a relative tolerance of 1e-4, and ngspice cutting trtol from 7 to 1 whenever XSPICE devices are present, gave 7.5 accepted points per ns.
- Fix: `.options xtrtol=7` and KLU in the channel and settle decks. With the default reltol of 1e-3 that gave 7.4 s per 100 ns, but the relative tolerance had to return to 1e-4 (see below), so a channel run takes about 10 minutes. KLU stays out of decks that run .noise.

## DAC fought the input gates at sampling
- Symptom: 4 to 13 mV of error on the held top plates, only when the array was enabled.
- Cause: SPICE names are not case-sensitive, so an internal net `en` of lesgain_cdac was the port EN, and the local enable gating did nothing.
- Fix: the internal nets are `enable` and `enable_b`.

## VREF side of the DAC settled slowly at ss, -40 C
- Symptom: a time constant of about 10 ns on the VREF side at ss_cold, even with 16 um devices.
- Cause: a series enable PMOS in every plate, each with 0.83 V of gate drive against |Vt| of 0.69 V.
- Fix: one wide enable switch a side between VREF (and AVSS) and a shared rail, and one data PMOS and NMOS per plate. The worst settling error 17 ns after an edge is 0.15 mV at ss_cold, also with DVDD at 1.60 V (cdac bench).

## Top-plate switch resistance at ss_cold
- Symptom: 8.7 kOhm through the top-plate switch at ss_cold.
- Cause: the LVT device at L = 0.15 um has a higher threshold (reverse short-channel effect).
- Fix: W = 8 um and L = 0.25 um, now 1.9 kOhm. The input-gate NMOS went to L = 0.25 um as well.

## Comparator noise near 1 mV
- Symptom: about 1 mV rms input-referred from the StrongARM estimate.
- Cause: a strong tail gave a gm/Id near 4 and an integration time of 0.1 ns.
- Fix: a weak tail (1/0.5 um) and PMOS gate capacitors on the integrating nodes, now 0.21 to 0.37 mV.

## Capacitor ratios across the cap corners
- Symptom: 1.85 LSB of DNL at the MSB transition at cap high and low, computed from the kit's model.
- Cause: one square MIM device per half, whose edge term does not scale with the half's area.
- Fix: every half is a strip of the same 1.264 um width. About 0.4 LSB remains, and exact ratios need unit cells.

## Output common mode off VMID
- Symptom: the drivers' output common mode sat 20 to 34 mV away from VMID.
- Cause: the CMFB diode and the load mirror were drawn with different finger counts and differed by 20 %.
- Fix: both are built from one unit device.

## Common-mode loop with positive feedback
- Symptom: the common-mode loop measured as positive feedback.
- Cause: an inner loop through the feedback strings, the summing-node common mode and the tail current had a gain near 3.
- Fix: the tails are long-channel (L = 2 um) units fed from their own reference (VBT), and every loop is broken at a small output resistor that all of them pass through.

## Input pair in triode at full scale
- Symptom: at full scale at ss_hot and ss_cold the output common mode rose 0.13 V and the input pair left saturation.
- Cause: the tail current grew 1.85 times, past the range of the CMFB.
- Fix: the same long-channel tails.

## Dead operating point at ss_cold
- Symptom: the DC solution at ss_cold had both outputs low, the clamps pulling the summing nodes below the pair's threshold, and the loads off.
- Cause: nothing forced current into the first stage once the clamps held the summing nodes down.
- Fix: 1.25 uA pull-downs on the first-stage outputs.

## Common-mode phase margin of 37 to 42 degrees
- Symptom: too little common-mode margin with the arrays on.
- Cause: the arrays' top plates move VMID, which fed the CMFB reference.
- Fix: an RC filter on the reference inside each driver, and source degeneration of the CMFB pair.

## Clamped high-gain loop at 48 degrees
- Symptom: 48 degrees of differential margin at tt (57 at ff_cold) with the clamp conducting at full scale.
- Cause: the clamp raises the feedback factor towards 0.9, and the loop was compensated for 0.2.
- Fix: a nulling resistor near 2 kOhm, Cc from 0.5 to 0.7 pF and larger tails. The worst margin is now 61.7 degrees, at full scale.

## Group-delay skew at ss_cold
- Symptom: the high-gain path lagged the unity path by up to 1 ns at ss_cold.
- Cause: not found. The high-gain delay rises by about 0.9 ns at ss_cold against 0.3 ns for the unity path.
- Fix: a 7.7 % larger unity Cc, which reduces the skew but does not remove it. The row stays open.

## PMOS headroom at 1.62 V
- Symptom: long-channel PMOS devices needed 1.4 V of source-gate voltage.
- Cause: standard-threshold PMOS at long L, with 1.62 V of supply.
- Fix: LVT devices or larger W/L.

## High-gain recovery from a ramp out of overload
- Symptom: in the settle bench, a 5 V/us ramp out of full-scale overload, landing at 45 LSB at the sampling instant, is 23 mV (tt) to 58 mV (ss_hot) off its linear response. Both steps out of overload settle to 0.15 mV.
- Cause: the clamp releases only about 22 ns before that sample, and its knee is soft, so the loop has too little time to build its ramp lag. Even a hard clamp at 0.5 V a side leaves about 6 mV with the 7 ns loop time constant at tt.
- Fix: only in part. The clamp's taps moved outward (see Soft clamp knee at the switch point), which halves the ramp's error, and the hg_settling row stays open with its figure.

## A 1 LSB decision reversed in the channel
- Symptom: at tt the unity conversion of -49.5 LSB read -48, two codes off. The top plates held -3.4 mV before the decision, the comparator answered positive, and the same comparator on its own bench decided such inputs correctly.
- Cause: numerical, not the circuit. At the default relative tolerance of 1e-3 the StrongARM's regeneration inside the channel was not resolved: the correct side led by 80 mV 1.5 ns into the evaluation and had lost by 2 ns. Gear integration mended that decision but reversed others at ss_cold (4.25 LSB there).
- Fix: `.options reltol=1e-4` in the channel and settle decks. The trapezoidal and Gear methods then give the same eight words at tt and ss_cold (worst 0.75 and 0.69 LSB), at about twice the run time.
- Later runs: the comparator's inputs hold to about 0.1 mV until the latch moves, so no disturbance reaches it during evaluation. For about 1.2 ns at tt the drains charge through the weak tail, the step grows to 0.1 to 0.3 ns, and regeneration then takes about 0.5 ns with a time constant near 0.1 ns. The latch nodes hold about 1 fC, below the charge tolerance of 10 fC, so the truncation-error check does not see them, and one 0.29 ns step can land on the other latch state. Tighter charge tolerances did not finish, and a stronger tail (0.4 to 0.8 ns decisions at tt) raised the noise from 0.31 to about 0.4 mV with up to 2.7 mV of hysteresis on the comparator bench, so the decks stay at 1e-4.

## Operating points of the paths and loop benches by source stepping only
- Symptom: every one of the 14 operating points of a paths mismatch sample failed Newton and gmin stepping and converged only by source stepping, 100 to 190 CPU-s a sample.
- Cause: from 0 V on the first-stage outputs (the gates of the output devices) the output stages conduct fully, and the sampler's switch controls start off, so the plates have no conducting path. Once one sweep point had needed source stepping, every later one did too.
- Fix: nodesets on the switch controls at their tracking levels, and one operating point found by source stepping whose first-stage outputs start every later analysis of the run.

## Loop gain of 33 to 44 dB
- Symptom: the unity path read 1.2 % low at tt and 1.7 % low at ff_cold, and little of the output stage's distortion was suppressed.
- Cause: the short (L = 0.15 um) second stage drives the feedback strings, so its gain is only 5 to 6, and the single first stage gave about 34 dB.
- Fix: telescopic first stages, with NMOS LVT cascodes biased from the tail and PMOS LVT cascodes on the loads. The open-loop gain is 74 to 77 dB (high-gain) and 69 to 72 dB (unity) on the schematic.

## Group-delay skew that moved with the corner
- Symptom: 0.36 ns of systematic skew at ss_hot against 0.10 ns at ff_cold.
- Cause: the unity pair ran at 17 % higher current density, so its gm/Id fell further at 105 C, and a 7.7 % unity Cc trim scaled a whole 6 to 10 ns delay to cancel an offset that stays near 0.5 ns.
- Fix: the unity pair at the high-gain pair's current density and a 4 % Cc trim. The systematic skew is -0.10 to +0.16 ns over the corners (schematic, without mismatch).

## Loop probe resistance lost in the operating-point tolerance
- Symptom: with the higher loop gain the loop bench's post script found the high-gain loop 'not negative feedback at 10 Hz' at -0.3 V and tt.
- Cause: the probe resistance comes from the step that a probe current makes between two operating points. At the default relative tolerance the step carries an error of about a millivolt, which a loop gain near 60 dB turns into a wrong sign.
- Fix: a 20 uA probe and both operating points solved at a relative tolerance of 1e-7.

## Layout slips met while drawing
- Symptom: licon.2 errors on the unity input pair. Cause: fingers of 16.25/3 um put each contact column off the 5 nm grid, and snapping every contact alone left 0.165 um gaps. Fix: the column's start is snapped once.
- Symptom: 7 to 53 diffusion breaks in each interleaved group. Cause: the finger orientation rule at the start of an island. Fix: each pair starts on its source.
- Symptom: met1.4 errors at the clamp source rails. Cause: the rail ended flush with its last mcon. Fix: the rail runs 0.06 um past it.
- Symptom: on the first drawing each string node carried about 20 fF of wiring against about 8 fF a unit in the resistor model. Cause: the string units were interleaved over six rows, so every series link was a long met2 track. Fix: each pair of strings is interleaved unit by unit in a row with short links, now 9.8 fF a node on average.

## High-gain loop margin lost on the extracted drivers
- Symptom: the loop bench at tt gives 45.6 degrees for the high-gain loop and 42.7 degrees for the common-mode loop on the extracted drivers, against 60.2 and 56.7 degrees on the schematic (Cc of 19 um, both with the telescopic first stages). With no input the high-gain margin falls from 85.1 to 77.3 degrees.
- Cause: not found. Cutting the string wiring to half moved the margin by less than a degree, and a larger lead capacitor moved it by less than a degree. The extracted netlist also carries every finger as its own transistor, with its own junctions and gate wiring, which the schematic's nf devices do not.
- Fix: none yet. The channel's benches keep the schematic drivers, and the drawn cells are judged in their own configurations (signoff/pending, extracted_drivers).

## Unity-path distortion at ss, -40 C
- Symptom: the distortion bench gives -54.3 dBc at the unity array at ss_cold for a full-scale tone near Nyquist, against -62 to -67 dBc at the other corners. The high-gain array reads -55.1 dBc at -20 dBFS there.
- Cause: a copy of the bench that reads the drivers' outputs instead gives -65.9 dBc for the unity driver and -83.3 dBc for the high-gain driver at ss_cold, so the distortion is added between the drivers and the plates. The arrays' bottom-plate transmission gates are LVT devices whose gate drive at mid-supply is small at ss, -40 C and 1.62 V, and their resistance moves with the signal.
- Fix: none yet (signoff/pending, unity_thd). Wider or boosted gates are the next attempt.

## High-gain clamp against the supplies
- Symptom: with the clamp drains moved from the summing nodes to AVDD and AVSS, the ramp out of overload was 334 mV off its linear response at ss_hot (169 mV with half the Cc), against 80 mV with the clamp on the summing nodes.
- Cause: the loop is open while the output is held, so the first stage is driven to one side, and its outputs must slew back before the output can leave the clamp, 12 to 20 ns after the linear response has crossed the clamp level.
- Fix: the clamp stays on the summing nodes (hg_settling, attempt 2).

## Soft clamp knee at the switch point
- Symptom: at 46 LSB the high-gain clamps carried 0.80 % of the differential feedback current at ss_hot (0.23 % at tt), which compressed the gain there by 0.79 %, and the ramp out of overload reached its linear response only a few nanoseconds before the sampling instant.
- Cause: the clamp devices conduct exponentially below their level, and with the replica taps at 8/34 of AVDD from VMID that level (0.58 V a side at full scale at ss_hot) was only 0.29 V above the switch point.
- Fix: the taps at 10/34 of AVDD (hg_settling, attempt 3). The leakage at 46 LSB is 0.092 % at ss_hot and 0.024 % at tt, and the ramp's error fell from 81.7 to 39.7 mV at ss_hot.

## High-gain loop lost at full scale with the clamp taps at 11/34
- Symptom: the loop bench at ss_cold gave 77.9 degrees for the high-gain loop, taken at 0.5 V. At 0.8 V the crossing read 433.9 degrees, the loop gain was 33 dB at 10 Hz against 73 dB with the old taps, and its phase rose by up to 258 degrees before the crossing instead of falling.
- Cause: the output held 0.67 V below VMID at 1.62 V and -40 C, where the driver has lost most of its gain. The bench reports the smallest of 180 degrees plus the unwrapped phase at each crossing, so a crossing whose phase has gained a turn drops out.
- Fix: the taps at 10/34, where that point gives 57 dB and 70.8 degrees with an ordinary phase curve. The loop bench's script does not yet reject a phase that rises above its value at 10 Hz.
