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
- Charge tolerance: at reltol 1e-3 with chgtol 1e-15 (trapezoidal) the channel bench gave the same eight words as at 1e-4 at tt in 626 CPU-s, but at ss_cold the -38.66 LSB level read -151 against -152. Gear gave the 1e-4 words at both corners, in 830 and 800 CPU-s, no faster than 1e-4, so the decks stay at 1e-4.
- Closed: the channel deck now saves the comparator's inputs, and its script prints, for each conversion, the smallest comparator input among its decisions in LSB of that array, scaled from the array's 128-unit step (one input LSB is 0.963 LSB on the top plates at tt). At 1e-4 the decisions sort cleanly by their input, with the trip point within -0.32 to +0.94 mV at tt, -0.19 to +0.11 mV at ss_hot and -0.24 to -0.20 mV at ss_cold. At 1e-3 with chgtol 1e-15 every differing word at tt and ss_cold came from a decision within 0.13 LSB of the trip point, which is marginal, but at ss_hot a decision with +1.2 mV (0.40 LSB) at its input reversed (+43.80 LSB read 170 against 171), and a held sample moved by 1.1 LSB between two runs that differed only in their first conversion, where at 1e-4 the same two runs agree within 0.08 mV. That reversal is numerical, not marginal. With chgtol 1e-16 only decisions within 0.09 LSB differ, but the run takes as many time points as at 1e-4. The channel deck therefore stays at 1e-4 (channel deck at tt, ss_cold and ss_hot, extracted drivers, other blocks schematic). The settle deck has no comparator now and runs at 1e-3, where its cases agree with 1e-4 within 0.03 mV at tt.

## Operating points of the paths and loop benches by source stepping only
- Symptom: every one of the 14 operating points of a paths mismatch sample failed Newton and gmin stepping and converged only by source stepping, 100 to 190 CPU-s a sample.
- Cause: from 0 V on the first-stage outputs (the gates of the output devices) the output stages conduct fully, and the sampler's switch controls start off, so the plates have no conducting path. Once one sweep point had needed source stepping, every later one did too.
- Fix: nodesets on the switch controls at their tracking levels, and one operating point found by source stepping whose first-stage outputs start every later analysis of the run.
- Later, with the telescopic first stages: at ff_cold the first-stage outputs alone were no longer enough, and every analysis again failed Newton, gmin and source stepping and ended in a transient operating point (paths 175 s a sample, loop 1432 s). Every inner node of both drivers now starts from the found operating point, so only the first one steps (paths 18 s a sample, loop 170 s at ff_cold, same figures within 0.2 degrees and 2 ps).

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
- Symptom: the loop bench at tt gave 45.6 degrees for the high-gain loop and 42.7 degrees for the common-mode loop on the extracted drivers, against 60.2 and 56.7 degrees on the schematic (Cc of 19 um, both with the telescopic first stages). With no input the high-gain margin fell from 85.1 to 77.3 degrees.
- Cause: found by removing groups of wiring capacitance from the extracted high-gain driver, with the other cells on their schematics (loop bench at tt, at 0 and +0.8 V). No single node carries the loss of the clamped loop at +0.8 V, which came back by 4.5 degrees without the summing nodes' wiring, 3.3 without that of the cascode sources and the tail, 2.9 without the first-stage outputs', 1.7 without the strings' and 1.3 without the outputs'. With no input the strings' wiring alone took 6 degrees. The common-mode loss at no input came back in full without the wiring of CMFB and CMR, whose node sets a pole near the common-mode crossover, and at +0.8 V largely without that of the tail, which with both clamps conducting can close a common-mode path through the input pair.
- Fix: partly. The CMR diode has its own diffusion, so no CMR gate bar runs along the load units, and the AVDD columns of the load units join on a rail under the diffusion (CMFB wiring from 98 to 88 fF). The X1 and X2 pull-downs sit beside the cascodes (from 42 and 49 fF to 25 and 24 fF), and the trunks of the feedback, summing and output nets each have an empty column on either side (SN to OUTIP from 15 to 8.5 fF, D1 to D2 from 18 to 11 fF). The loop bench on the extracted drivers now gives 51.1 degrees for the high-gain loop and 49.0 degrees for the common-mode loop at tt, 56.8 and 52.8 degrees at ss_hot, and 50.7 and 44.2 degrees at ff_cold, the high-gain figures at -0.8 V with the array on (64.6 degrees with it off at tt). The common-mode row misses at ff_cold, at +0.5 V with the array off. The rest of the high-gain margin came back later through the arrays' input resistors (see High-gain loop margin lost to the wider input gates), and with the clamp taps at 10/34 the common-mode loop gives 46.1 degrees at ff_cold. Cc of 21 um instead of 20 um (21.4 um in the unity driver) gained 3.3 degrees at full scale and tt, but lowered the linear crossover by 8 %, which the settling of the high-gain path cannot spare, so it was not taken.

## Loop bench too slow on the extracted drivers
- Symptom: the loop bench at tt ran past 30 minutes on the extracted drivers.
- Cause: Magic writes every finger and every resistor strip as a device of its own, 417 transistors in the high-gain driver against the schematic's 28.
- Fix: `make extracted` merges each set of parallel fingers or strips of the extracted netlist into one device with m and mult, and the channel's configuration simulates that netlist. The loop bench at tt then took 161 s on the extracted drivers.

## Merged extraction with the strings at twice their resistance
- Symptom: the merged extraction gave a delay skew of 0.08 ns at tt without mismatch, and Magic's own netlist of the same layout 0.45 ns. The unity path alone was 0.44 ns faster.
- Cause: Magic names each strip by the kit's fixed-width wrapper (sky130_fd_pr__res_high_po_5p73), and ngspice passes the m of such a wrapper on to the resistor inside only when some line of the deck gives sky130_fd_pr__res_high_po itself an m. The schematic drivers do, so the strings were right whenever one driver was a schematic and doubled when both were extracted.
- Fix: a merged unit names sky130_fd_pr__res_high_po with its width. Merged and unmerged drivers now draw the same currents and give the same skew (0.450 ns, paths bench at tt without mismatch) and gain ratio.

## Group-delay lead of the extracted high-gain path
- Symptom: the paths bench at tt without mismatch gave a delay skew of 0.45 ns on the extracted drivers, against 0.04 ns on the schematic.
- Cause: the wiring adds about 10 fF to every string node, so the 47-unit feedback strings lead by more than the lead capacitor, sized from the resistor model alone, cancels. The 12-unit unity strings change by a quarter as much, and their wiring to the summing nodes already covers it.
- Fix: the high-gain lead capacitor is 7.3 um square instead of 5.5 um (layout and schematic). Without mismatch the high-gain path's delay less the unity path's is then -0.07 ns at tt, -0.17 ns at ss_hot and +0.16 ns at ss_cold (paths bench, extracted), where the high-gain delay rises as on the schematic. At 7.7 um it was +0.03 ns at tt and +0.27 ns at ss_cold. With mismatch the skew at ss_cold spreads with a sigma of 0.15 ns, and one of 20 samples reaches 0.53 ns (paths bench, extracted), so the row stays open there. The schematic alone now shows the high-gain path lagging by 0.39 ns at tt (paths bench, schematic, without mismatch).

## Unity-path distortion at ss, -40 C
- Symptom: the distortion bench gives -54.3 dBc at the unity array at ss_cold for a full-scale tone near Nyquist, against -62 to -67 dBc at the other corners. The high-gain array reads -55.1 dBc at -20 dBFS there.
- Cause: the arrays' input transmission gates. A copy of the bench that reads the drivers' outputs gives -65.9 dBc for the unity driver. Copies that widened one group of switches at a time left the figure at -54.3 dBc with top-plate switches four times as wide, and gave -58.6 dBc with the input NMOS and -59.0 dBc with the input PMOS twice as wide. At ss, -40 C and 1.62 V neither LVT device has much overdrive near mid-supply, so the gate's resistance moves with the signal (unity_thd, attempt 1).
- Fix: both devices of every input gate are twice as wide, and the TGON and TGONB drivers grew with their load. The distortion bench gives -61.7 dBc at ss_cold and -62.5 dBc at tt for the unity path (commit 2173997, schematic).

## High-gain loop margin lost to the wider input gates
- Symptom: with the input gates doubled, the clamped high-gain loop with the arrays on fell from 64.0 to 61.4 degrees at tt and to 58.9 degrees at ff_cold (loop bench, schematic).
- Cause: the gates' resistance in series with the 2 pF array places a zero two to three times above the clamped loop's crossover (150 to 230 MHz), and the loop relied on its phase lead. Nearly halving the resistance moved the zero up and took much of that lead.
- Fix: one res_high_po of about 130 ohm between each array input and its gates. It is linear, so it gives the isolation back without the distortion. The high-gain margin with the arrays on is 66.4 degrees at tt and 65.3 degrees at ff_cold (loop bench, commit 2173997, schematic).
- Later, on the extracted drivers with the clamp taps at 10/34, the clamped loop with the arrays on kept 53.1 degrees at tt and 52.1 degrees at ff_cold against 65.0 and 63.5 degrees with them off. The input resistor was raised in steps (loop bench at tt, extracted): 130 ohm gave 53.1 degrees, 240 ohm 55.2, 410 ohm 57.8, 750 ohm 61.3 and 980 ohm 62.6 (strips of 5.73 um by 1, 3, 6, 12 and 16 um, values at tt), so each side now has the 16 um strip. The CI run of commit 386334a gives 62.6, 68.5, 65.2 and 62.1 degrees at tt, ss_hot, ss_cold and ff_cold and the unity path's distortion -61.5 dBc at ss_cold, and the sampler bench at commit 9180b46 gives 3.5 kohm for the MSB input path at ss_cold.

## Loop probe of the wrong sign at ff_cold
- Symptom: with the input resistors added, the loop bench at ff_cold gave no figure. The unloaded high-gain copy at +0.8 V read a loop gain of -8.9e4 at 10 Hz, although that copy holds no array and gave 74.7 degrees before.
- Cause: at ff_cold both tight-tolerance operating points of every input point fail source stepping and come from ngspice's transient operating point, so the small step that the probe current makes between them is not reliable. Any change elsewhere in the deck moves that error.
- Fix: every inner node of the drivers now starts from the found operating point (see the entry on operating points above), so no operating point at ff_cold falls back to the transient one, and the loop bench at ff_cold gives all its points again (loop bench, commit e351700, extracted drivers).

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
- Fix: the taps at 10/34, where that point gives 57 dB and 70.8 degrees with an ordinary phase curve. The loop bench's script now fails a crossing whose phase lies above its low-frequency value, in place of reading it as a large margin.

## Comparator delay read from the power-up state
- Symptom: the comparator bench printed a falling decision delay of -68.8 ns at ff, 105 C and 1.62 V (make crossings at commit 4609dfa).
- Cause: the output latch powered up high at that crossing, and the measure took its first falling edge, before the decision it was meant to time.
- Fix: both delay edges are searched after 50 ns, past the first decision, which gives 2.43 and 2.54 ns there.

## Delay skew with the passives low at 105 C
- Symptom: without mismatch the paths bench gives 0.50 ns at ff, 105 C, 1.62 V and 0.52 ns at ss, 105 C, 1.62 V, both with resistors and capacitors low, on the extracted drivers (make crossings at commit 9180b46), against 0.5 ns with mismatch. The high-gain path leads there.
- Cause: not found yet. Crossed corners at ss, 105 C give a lead of 0.53 ns with the resistors low and the capacitors high and 0.25 ns with the resistors high and the capacitors low, so the skew follows the resistor corner.
- Fix: none yet (signoff/pending, crossing_delay_skew).

## Delay cells at the logic's ports
- Symptom: the stock OpenROAD flow put a clkdlybuf4s15_1 delay cell behind each of the logic's 63 buffered ports, 0.32 ns on cmp at the slow corner.
- Cause: buffer_ports, given no cell, takes that delay cell from the kit.
- Fix: the flow's configuration names buf_2 for the port buffers.

## Comparator clock late through its enable register
- Symptom: in the stock flow the comparator clock clkc reached its port 2.60 ns after the falling edge of clk at the slow corner, although the path through its gate takes 1.05 ns.
- Cause: clkc was created as an inverted divide-by-one clock, and OpenSTA took its late latency through the cmp_en register and the gate's enable input, where no clock edge can pass.
- Fix: clkc is created with -combinational, which gives 1.06 ns at the slow corner and 0.39 ns at the fast one.

## Model parameters lost in Icarus
- Symptom: the model converted as if every parameter were zero or its default, and a full-scale tone read 46 dB where the ideal channel gives 55.7 dB.
- Cause: Icarus 13 compiles a `case` on a string variable into code that fails at run time, and it passes an unpacked array of reals through a port as zeros.
- Fix: the parameter file is read with an if-else chain on the name, and the array weights go to each array as eight scalar ports.

## Driver transfer through the clamp as a dc sweep
- Symptom: a dc sweep of both drivers to 1.2 of full scale ran past five minutes at tt, point by point through gmin stepping.
- Cause: beyond the high-gain clamp's knee the operating point from the previous step is far from the next one, and Newton fails at every step.
- Fix: the model bench sweeps dc only over the high-gain path's own range (27 s), and takes the clamp level, the pins in overload and the unity path's third-order term from the transient of the distortion bench.

## Channel deck without its pin receivers in the model bench
- Symptom: the model bench's channel deck stopped with an unknown subcircuit sky130_fd_sc_hd__clkbuf_2.
- Cause: a command bench gets only the cells that it lists in its netlist, and the channel's pin receivers are kit standard cells.
- Fix: the model bench lists sky130_fd_sc_hd__clkbuf_2 and sky130_fd_sc_hd__buf_2 among its cells.

## Model words 1 LSB off the transistors
- Symptom: with the tt parameters the model's words for the eight held levels lay 1 to 4 codes nearer zero than the channel deck's, and matched them exactly with the drivers' poles removed.
- Cause: the driver model advanced its second pole as if the first pole's output ramped linearly over the whole interval since the last input change, which after a held level left the output about 2 % short at the sampling instant.
- Fix: both poles advance together by the exact solution for a held input, and tests/test_model_driver.py holds the driver to the step response of its two poles. The model now gives the transistors' words at tt.

## Model bench stopped at its timing run
- Symptom: the model bench failed after its spectra with a timing table that held no data.
- Cause: the run that finds the first sampling instant asked for one conversion, and the table reader needs at least two rows.
- Fix: the timing run records two conversions.

## Settle deck without its logic stuck at the first DAC edge
- Symptom: with the comparator and the logic taken out, the settle deck needed about 40 Newton iterations a time step and stopped with "Timestep too small" at the first DAC switching, 225 ns in.
- Cause: the complements of the DAC controls came from E sources, and then from sources in series with DVDD, so every control edge coupled the supply branch into the switches' gates.
- Fix: every control is an independent PWL source to ground. 300 ns of the deck then take 5 s.

## Held value read through the top-plate switches' turn-off
- Symptom: read at the instant the top-plate gate crosses AVDD/2, the unity array held 249.1 LSB for an input of 246.6 LSB.
- Cause: the top-plate switches start to move the plates about 0.7 ns before that crossing, by up to 2.7 LSB on the unity array and 4 LSB on the clamped high-gain array, depending on the level.
- Fix: the settle bench takes each held value from the plates' trend over the 2 ns that end 1 ns before the crossing, carried forward to it, which gives 246.43 LSB.

## Reference ramp that read the ramp's lag short
- Symptom: the linear reference of the settle bench, a half-slope ramp through zero inside +-43 LSB, read about 1.1 mV short of its steady lag at tt, and the slope ratio doubled that in every ramp error. A longer half-slope ramp from -60 LSB mended that, but a driver that left its clamp at once would still have read 4.7 mV (ff_cold) to 9.7 mV (ss_hot) of error on the 5 V/us ramps (copy of the driver bench against the small-signal response).
- Cause: the 56 ns ramp was short against a settling time constant of about 12 ns. At 5 V/us the first stage also puts about 30 % of its half tail current into Cc, and the weak-inversion pair's lag then grows faster than the slope, so twice the lag of a 2.5 V/us ramp is short of the lag at 5 V/us.
- Fix: the reference is the same 5 V/us ramp, begun at -64 LSB, where the high-gain path is still linear, and holding about +45 LSB on the arrays after about 71 ns. The ramp errors rose from 0.99 to 6.53 mV at tt and from 11.15 to 22.58 mV at ss_hot (settle bench, extracted drivers).

## Common-mode feedback out of headroom at twice its current
- Symptom: with the first stage and the CMFB of both drivers at twice their current, the output common mode sat 141 to 150 mV above VMID at ss_hot, and the ramp out of overload missed by as much as before (settle bench, extracted drivers).
- Cause: twice the current through the same degeneration took the drain voltage of the CMFB tail (m11) at 1.62 V and 105 C, so the common mode rose until the sensed level gave it back, and the upper output sat that much nearer its PMOS clamp.
- Fix: none kept. Half the degeneration brings the common mode back within 47 mV and the ramp to 3.13 mV at ss_hot, but doubles the CMFB's gain and leaves 4.9 degrees of common-mode margin at ff_cold, and a fixed sink on the CMFB node brings back the dead operating point (attempt 5 at hg_settling).

## Full-scale alternation slews the unity driver
- Symptom: in the channel deck, the -1.0 full-scale sample that follows a +1.0 one converts 9 LSB short at ss_hot, 4 at ss_cold and 2 at tt. The +1.0 sample, and steps of 0.8 V differential out of or into zero, land within 0.34 LSB.
- Cause: the 1.6 V differential step switches the unity driver's input pair fully, and its output ramps at 18.9 V/us differential at ss_hot (20.5 at tt) for about 65 ns. The linear tail that follows (11.7 ns at ss_hot, 8.8 ns at tt) has not finished at the sampling instant, and the array plates lag the moving output by about 4 ns more. One-difference copies of a short settle deck rule out the pins, the high-gain driver in its clamp, the array's bottom-plate kick, the common-mode loop and the output stage.
- Fix: open. Twice the slew rate would land within 0.5 LSB, but the pair runs in weak inversion, so more tail current raises its gm with it and breaks the delay match (skew 3.4 ns at ss_hot with 1.5 times the tail), and a narrower pair leaves the tail without headroom at ss_hot. The unity driver needs more slew at the same gm, for example a tail source with a lower saturation voltage or a large-signal slew boost. A full-scale tone near Nyquist slews at most 5 V/us differential and is not affected.

## Delay skew that followed the resistor corner
- Symptom: without mismatch, the high-gain path led the unity path by 0.53 ns at ss, 105 C and 1.62 V with the resistors low, and by 0.18 ns with them high (paths bench, extracted drivers of commit b9d7761), so the crossings with low passives broke the 0.5 ns limit.
- Cause: one-difference copies of the paths bench at ss_hot, each setting one group of resistors to the low corner's sheet and head resistance, found it. The unity strings alone lengthened the unity path's delay by 0.59 ns, the high-gain strings the high-gain one's by 0.15 ns, the output resistors moved the skew by 0.06 ns, and the bias, common-mode and nulling resistors by under 0.02 ns each. All of them together gave the corner's full shift. Each output stage is loaded by its feedback network, 24 units on the unity driver against 59 on the high-gain one, and with an output-stage gain of about 6 the loop bandwidth carries a factor A2/(1+A2) that moved more on the heavier load. With the unity strings' resistance raised 2.46 times in the same copy, the corner moved the skew by 0.02 ns instead of 0.36 ns.
- Fix: each unity string unit is one 5.73 x 5.7 um strip, 2.458 times the high-gain unit, so both networks load their output stages with the same resistance. The unity path then ran 0.4 to 0.7 ns fast, and its compensation caps went from 20.4 to 21.05 um square. Without mismatch the skew is now -0.10 to +0.07 ns at the four corners and the four crossings, and the worst of 20 mismatch samples at the two low-passive crossings is 0.21 and 0.23 ns (paths bench, extracted drivers, commit f85a697).

## Via cuts off the grid
- Symptom: via1 cuts 0.145 or 0.155 um long on ring sides and on head pads (KLayout via.1a_a and via.1a_b, Magic via.1a).
- Cause: a cut whose centre lay off the 5 nm grid had its two edges snapped one by one.
- Fix: the shared drawings snap a via's centre, and each ring via's centre, before drawing the cut.

## Model bin chosen by the whole width of a multi-finger device
- Symptom: a schematic run of the high-gain driver stopped with "Pclm = -0.178 is not positive" on m10 once it was written w=4 nf=4.
- Cause: ngspice picks the model bin from the whole width (4 um) and evaluates it at the finger's 1 um.
- Fix: matched devices split for a common-centroid pattern are written as parallel fingers with mult (m9/m10 w=1 mult=4, m14/m15 of the unity driver w=1.5 mult=2), as drawn and as extracted.

## The high-gain redraw's common-mode margin
- Symptom: the high-gain driver redrawn in its own script, with the same rules as the other two cells, passed DRC, LVS and its planted fault but gave 39.8 degrees of common-mode margin at tt and 30.6 at ff_cold (old drawing 51.1 and 45.7, limit 45). At ss_cold the loop gain of the clamped high-gain loop rose in phase from about 300 kHz on, so the loop script could not read a margin, where the schematic and the old drawing gave 65 to 74 degrees (loop bench, extracted drivers, not landed).
- Cause: two, found in part. The schematic with the new finger counts gives the same margins as before, so the loss of common-mode margin comes from the layout. Taking the wiring off the common-mode nets, off the CMFB node alone, or off the cascode nets restores 4 to 10 degrees at tt. The unreadable clamped loop at ss_cold comes from the drawn degeneration resistors instead: the redraw cuts rdeg9 and rdeg10 into two 20 um pieces, whose extra head adds about 2 % to each, and the schematic with only that cut already gives the same rising phase, where the same cut of the CMFB sense resistors does not. That the clamped loop turns on 2 % of degeneration shows how little margin the clamped state at ss_cold has.
- Fix: open. The high-gain driver keeps its old drawing, with rdeg drawn as one strip, and the redraw stands in the pending list as driver_hg_redraw. On the redraw, rdeg9 and rdeg10 are now two parallel 81.1 um strips each, within 0.1 % of the design at every corner, and the CMFB diode units m3, m4, m12, m13 and m19 at 0.5 um instead of 1 um lift the common-mode margin to 50.4 degrees at ff_cold (loop bench on its extraction). The clamped loop at ss_cold still shows the rising phase. On the schematic with the new rdeg, diode units of 1 um read 70.6 degrees there, while 0.75 um and 0.5 um both show the rising phase (loop bench at ss_cold), so a faster CMFB node is what the clamped loop at ss_cold cannot take, and the common-mode margin needs another remedy. The unity driver draws its rdeg in two pieces as well, 2.7 % above the schematic, which its common-mode margin of 72 degrees absorbs; it is to be redrawn with the high-gain cell.

## VREF switches without drive at ss, -40 C and AVDD 1.98 V
- Symptom: at ss, -40 C and AVDD 1.98 V, with the passives high, the array's steps of bits 7, 6 and 5 still lacked 1.97, 3.18 and 1.37 LSB 17 ns after their edge (cdac bench), where every other corner and supply end lacked 0.05 LSB or less. Through the whole channel at that corner, held inputs that the high-gain array should read as 64, 65 and -67 read 63, 63 and -64 (a copy of the channel deck with eight levels near those codes, extracted bias and drivers, not committed). No corner paired slow devices with AVDD at 1.98 V, so no earlier run met this.
- Cause: the data switches that pass VREF to the plates are LVT PMOS devices whose wells sat on AVDD. Their gate drive is the 0.83 V of VREF whatever the supplies, and a source-body voltage of AVDD - 0.83 V, 1.15 V at 1.98 V, raised their |vt| until little overdrive was left at ss and -40 C. The SAR has no redundancy, so a decision taken before a step had landed stayed wrong.
- Fix: the data switches of each side sit in one n-well tied to that side's VREF rail, so their source-body voltage is zero at any AVDD. While the rail floats during tracking it follows the plates, which all track one input, so no drain junction forward-biases. The rail switches stay in wells on AVDD, because the rail rises above VREF while it floats. The same steps now lack 0.001 LSB or less at every corner and both ends of AVDD, also at ss, -40 C, AVDD 1.98 V with DVDD at 1.60 V, and the channel copy reads 64, 65 and -67 (array_settling row, cdac bench on the schematic array; the sampler's tracking error is unchanged within 2 uV).

## Unity-path distortion from the VREF rail's well
- Symptom: with the data switches' wells on the VREF rail, the unity path's THD at ss_cold fell from -58.6 to -57.5 dBc (distortion bench, extracted bias and drivers), against a limit of -56 dBc.
- Cause: while the arrays track, the VREF rail floats and follows the input through the minimum-width gate of its dummy half. The data switches of the plates on that rail turn on and off as the input moves, and the rail now also carries their well, so a rail that lags the plates moves charge into them.
- Fix: the rail's input gate is that of a 32-unit half (6 and 8 um). The unity path's THD is now -59.2 dBc at ss_cold, -70.3 at ss_hot, -71.7 at tt and -69.3 at ff_cold, against -58.6, -68.8, -71.9 and -69.5 dBc before the wells moved (distortion bench). The input-gate edges move by under 0.01 ns and the sampler's tracking error by under 1 uV (sampler bench).

## Gain-ratio step on one mismatch sample from a transient operating point
- Symptom: at ss_cold, mismatch sample 13, gain_ratio read 0.994 % against 0.419 % with the data switches' wells on AVDD (paths bench, 20 samples, commits ad8b2c3 and 191dd22). In the dc sweep the unity array read +19.0 mV at +9.8 mV on the pins, where a converged point reads -10.2 mV; the high-gain point stayed on its line. The row's limit is 1.5 %.
- Cause: the deck, not the circuit. At that point Newton, gmin stepping and source stepping all failed, and ngspice fell back to its transient operating point, a 10 us transient from rest by default. The unity driver was still in a slow state then, both outputs near 0.3 V and its tail node at 0 V, which is not an equilibrium: a transient from that state (a copy of the sample's deck) left it 14 us later. Copies of the deck in which no point fell back to the transient (more Newton iterations, reltol 1e-5, or the KLU solver) read 0.054 % for that sample. With the wells on AVDD the same point had converged by source stepping. At ss_cold the startup bench (20 samples) settles within 2.3 us, and a copy of it with a 10 ns ramp within 2.0 us: neither ramp left the driver in that state.
- Fix: the paths bench's fallback transient runs 100 us. At ss_cold the sample reads 0.054 % and the worst of the 20 samples 0.419 % (sample 3; paths bench, 20 samples, signoff sim of this fix on commit 6ab2a8c).
