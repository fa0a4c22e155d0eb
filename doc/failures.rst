=====================
gincr design failures
=====================

Each entry is a failure met while designing, with its cause and the fix that
was made. Figures name the bench that showed them.

1. Bias and clocks
==================

1.1 Bias mirror ratio of 19 instead of 8
   A single-finger 2 um device mirrored to a single-finger 16 um device in
   weak inversion did not scale with width in the PSP model. Every mirror of
   gincr_bias is now built from 2 um unit fingers set by ``ng``.

1.2 Start-up device stayed on
   The sense node reached only 0.27 V and could not overcome the start-up
   pull-up, so the start device kept injecting and the bias currents doubled
   (bias_start at tt). The pull-up was lengthened to 40 um and the sense
   device was made a copy of the core device.

1.3 vcmi divider starved the bias core
   A divider hung on the core diode pulled current from it, and at ss_cold the
   core fell to 0.04 uA. vcmi now comes from a branch of its own.

1.4 Start-up fault not caught at first
   With the start device removed the core still started, from the supply ramp
   coupling and leakage (1.8, 6.4 and 0.96 us at tt, ss_cold and ff_hot), so
   the planted fault did not fail the startup row. Capacitors from the PMOS
   gate to vdd and from the NMOS gate to vss now hold the zero-current state
   through the ramp, which is the state a real start-up circuit must leave.

1.5 Phase-2 to phase-1 gap of 1.9 ns
   The reset of the delay chain was slow, so p1s rose 1.5 ns after p2s fell
   (clkgen at tt). clk now ends p2 and p2s directly, and p1 and p1s rise
   through a 4 to 8 ns delay cell.

1.6 p1d fell with p1 in the lean clock generator
   The delay that starts the p1 side was first reset on the clk fall, and
   since p1d is gated by it, p1d fell 1.1 ns after p1 instead of 3 ns
   (clkgen at tt). The delay is now reset by x3b, so p1d falls with its own
   3 ns delay and strobe rises from p1d.

1.7 Phase-2 to phase-1 gap of 1.3 ns in the lean clock generator
   The p2d delay cell took 3.6 ns, so p2d fell only 1.3 ns before the p1
   side rose (clkgen at tt). Its resistor was shortened to about 3 ns of
   delay and the p1 side now rises 9 ns after clk, which gives 3.2, 3.8 and
   2.5 ns at tt, ss_cold and ff_hot.

1.8 Feedback capacitors of the delay cells stopped the converter
   Each delay cell first had a small capacitor from a later node of the same
   polarity back onto its R C node, which squared up the ramp once the
   inverter tripped. That loop snaps in no time, and the whole converter
   stopped at 2.54 us at tt with a timestep too small while p1s fell, with
   the p1s delay node ramping through its inverter. Without the capacitors
   the converter runs through, and clkgen gives 11.7, 8.9 and 16.8 uW at tt,
   ss_cold and ff_hot, a strobe high for 22.2, 26.8 and 18.4 ns, and a
   phase-2 to phase-1 gap of 2.8, 3.2 and 2.2 ns.

1.9 p1s fell from a ramp through three gates
   p1s fell from the n45 ramp through the p1sg NAND, p1s_n and the p1s
   driver into both summing bootstraps and six switch gates, and the
   converter runs stopped as p1sg fell (4.7 and 4.8). The accepted time
   points of the converter came in nine bursts a cycle, those of the p1 and
   p2 edges about twice as dense as the others. clkd now falls as p1d rises
   (an NMOS gated by p1d resets the n30 ramp) and p1s is the complement of
   clkd, so p1s falls in the burst of the clkd rise and the strobe fall,
   with no ramp of its own. The reset is gated by p1d rather than x6b, so
   the strobe (NOR of p1d and clkd) cannot pulse as phase 1 starts. clk
   ends p2 and p2s in one gate (a three-input NOR with int_rst). The block
   has 46 MOS instead of 52. clkgen gives gaps from phase 2 to phase 1 of
   3.67, 4.83 and 2.85 ns at tt, ss_cold and ff_hot (3.22, 3.60 and 2.64
   before) and 11.1, 8.6 and 15.2 uW (11.7, 8.9 and 16.9). p2 now reaches
   1.6 to 1.7 mV (1.2 to 1.3 mV before) as int_rst rises, through the
   wider int_rst PMOS of the three-input NOR, and stays below 10 uV after.

1.10 Slow p2 edge from one inverter on its ramp
   With the p2 ramp read by one inverter that drove the p2 and p2s NORs
   directly, p2 rose in 5.7 ns and p2s in 4.1 ns from 10 to 90% (3.8 and
   2.1 ns before, the clkgen deck with 10 to 90% measures added, at tt),
   since the output of that inverter followed the slow ramp. A second
   inverter now sharpens the edge, so the ramp falls from p1d and is reset
   high as clk rises.

1.11 The stop deck still stops at the clkd rise, still open
   ``make stops`` runs the deck of 4.8 (benches/stops.py) at ff_hot on four
   seeds for 300 cycles. The deck has no XSPICE device, so ngspice kept its
   trtol of 7 in these first runs, where the converter decks run at 1. The
   table gives where each seed ended with the clock generator of 1.9 and
   the comparator of 25 MOS, at reltol 1e-4 and a 20 ns step, and at
   reltol 1e-3 and a 5 ns step.

   ====== ================================ ================================
   Seed   trtol 7, reltol 1e-4, 20 ns      trtol 7, reltol 1e-3, 5 ns
   ====== ================================ ================================
   1      finished                         stopped at 103.524 us (524.0 ns)
   2      finished                         finished
   3      stopped at 229.522 us (522.0 ns) stopped at 88.522 us (522.1 ns)
   4      finished                         stopped at 93.524 us (523.8 ns)
   ====== ================================ ================================

   The times in parentheses are those within the clock cycle. Every stop
   came as the n30 ramp reached the threshold of its inverter, about 1 ns
   before clkd rises at ff_hot (524.1 ns in clkgen), with no node named or
   a quantizer reference named. The clock generator of 1.8 in the same deck
   stopped as well. With the looser settings seeds 1 and 3 stopped at
   51.520 and 92.520 us (519.9 and 519.8 ns), just before its clkd rise
   (522.1 ns at ff_hot), and at trtol 7 and reltol 1e-4 seed 3 stopped at
   281.531 us (531.0 ns), as its p1s fell. The clkd edge and the loads
   behind it (p1s, the strobe and the quantizer) remain a stop site, and
   the removed p1s chain was a second one. Seeds 2 and 4 were not run on
   the older block. The settings of the converter decks now write trtol=1,
   so the deck runs as they do (4.9).

2. First integrator
===================

2.1 Common-mode latch at the operating point
   With int_rst high the OTA1 inputs follow its outputs, and a state with both
   outputs at vdd holds the PMOS input pair off. The operating-point solver
   chose that state and the CMFB took about 6 us to leave it. The CMFB now
   refreshes every half cycle with larger refresh capacitors, and every
   transient bench of int1 and the converter starts from a supply ramp with
   ``uic`` instead of an operating point.

2.2 No common-mode refresh during reset
   The CMFB was clocked by p2, which is gated off while int_rst is high, so
   the output common mode drifted through the reset cycle. The CMFB is now
   clocked from p1 alone through a local non-overlap pair.

2.3 Slow first-stage common-mode loop
   First-stage loads that were diodes through long triode devices settled
   slowly, and int1_settle gave 433 ns at tt. Each load is now split into a
   fixed half on vbn and a half controlled by the common mode.

2.4 Tail starved at ss_cold
   A 20/80 split of the first-stage loads raised the input and output common
   mode to 0.43 V at ss_cold and left 0.17 V across the tail. A 50/50 split
   holds the common mode at 0.27 to 0.29 V.

2.5 Latch breaker cost gain and current at ff_hot
   An NMOS latch breaker lowered the DC gain to 50.6 dB and raised the current
   to 88 uA at ff_hot. It was removed, and the supply-ramp start of 2.1 is
   relied on instead.

2.6 Timestep too small in the offset bench
   Two of 30 mismatch samples of int1_offset stopped with a timestep too small
   at vrefp. The bench now limits the step to 5 ns.

2.7 Input noise above the limit
   int1_noise gives 54.2 uV at N = 256 and 65.5 uV at N = 64 at tt against
   15 and 30 uV. Flicker noise of the OTA1 input pair makes 51 uV of it. An
   80u/2u pair lowered the total to 35.5 uV and longer NMOS loads to 50.6 uV,
   which is not enough, and white noise plus kT/C alone is 17.2 uV. The rows
   stay unmet until the first integrator is chopped.

2.8 Noise estimate counted the amplifier about three times
   int1_noise referred the noise of v1 in p2 to the input through the
   continuous-time gain Cs/Cint, which multiplies the amplifier's noise by
   (Cs + Cint + Cp)/Cs. The kept charge is Cs (x - d Delta + v_g), so the
   bench now reads the PSD of v(vgp, vgn) as onoise, and noise_post.py
   weights its 1/f part through the conversion. The first landing's int1 then
   gives 19.5 uV at N = 256 and 26.8 uV at N = 64 at tt (16.9 uV of it
   flicker), against 54.2 and 65.5 uV before. The script's tests now check
   a white PSD against the known per-sample weights and a 1/f PSD against a
   time-domain sum of its autocorrelation.

2.9 Larger input pair cost phase margin
   A 100u/3u pair with 4u/8u loads cut the flicker at v_g to 2.49 uV/sqrt(Hz)
   at 1 Hz at ff_hot, but int1_loop fell to 36.9 degrees at ff_hot in the
   reset configuration. The pair's 1.85 pF of gate capacitance loads the
   output through Cint and the reset switch, and the longer loads dropped the
   output-stage current to 15.7 uA. A 200u/1u pair stays in weak inversion
   with about 0.7 pF, and the output devices were widened from 8u to 10u.
   With the sizes of 2.10 and 2.11 the flicker at v_g is 2.57 uV/sqrt(Hz) at
   1 Hz at ff_hot, 5.6 times less power than the 6.09 of the first landing,
   and int1_noise gives 12.5 uV at N = 256 and 21.9 uV at N = 64 there.

2.10 Slow doublet from the nulling resistor
   With a 200u/1.5u pair, raising Rz to l=25.5u with Cc = 4 pF restored the
   margin of the reset configurations (65 degrees at ff_hot), but the zero
   fell below the loop's unity gain and int1_settle gave 361 ns at ss_cold,
   with a tail of about 60 ns. Rz is now l=23.5u with Cc = 3.5 pF.

2.11 Slow first-stage common mode with the larger loads
   The 4u/8u common-mode loads have four times the gate area on cm1, and
   with the 45u triode devices the first-stage common mode recovered slowly
   after each transfer. int1_settle gave 307 ns at ff_hot, and 189 ns once the
   triode devices were shortened to 15u, which also raised the margin in
   int1_loop by about 2 degrees.

2.12 Timestep too small in the offset bench at the phase edges
   int1_offset with 30 mismatch samples stopped at vrefp in 2 samples at
   ff_hot with the first-landing sizes and in 1 sample at tt with the new
   ones, each at the start of a cycle. The bench raised p1 and p1d at the
   instants that p2 and p2d fell, so the reference and bootstrapped input
   switches changed together, which the clock generator never does. With p1
   and p1d both moved to 5 ns another sample at tt stopped at 2.00528 us. p1
   now rises 4 ns after p2d falls and p1d 3 ns after p1, as from the clock
   generator, in int1_offset, int1_settle and sample_span, and both samples
   then finish (0.21 and 0.24 mV).

2.13 Noise bench on the amplifier schematic instead of the drawn block
   Once int1 was drawn, int1_noise still instantiated the OTA1 schematic
   with its own capacitors and no switches, so the noise rows were not taken
   from the extraction. The bench now holds the whole gincr_int1 in p2 at DC
   (p2, p2d and p2s high, p1, p1d and int_rst low, every sel high), so the
   extracted netlist is simulated, and it still reads v(xdut.vgp, xdut.vgn)
   as onoise. The virtual ground and cmfb get their operating point from
   1e15 H inductors, as before. The transfer and reference switches are now
   in the .noise, and their thermal noise is counted both in the wideband
   part and in 4kT/Cs, so the estimate errs high. A .noise run of the same
   deck at tt with per-device output put 29% of the sampled wideband
   variance of v_g (88.4 uV rms a sample) in those 20 switch devices, about
   3.4 uV of the 6.4 uV wideband part at N = 256.

   The figures of ``signoff sim signoff/gincr.toml int1_noise --corner
   tt,ss_cold,ff_hot -j 1`` with the schematic bench and with the extracted
   block are listed below, in uV rms.

   ========  =========  =========  =========  =========
   Corner    N = 256    N = 256    N = 64     N = 64
             schematic  extracted  schematic  extracted
   ========  =========  =========  =========  =========
   tt        11.55      11.60      19.92      20.03
   ss_cold   10.96      11.11      18.68      19.04
   ff_hot    12.52      12.48      21.88      21.77
   ========  =========  =========  =========  =========

   The flicker at v_g at 1 Hz moves by less than 0.01 uV/sqrt(Hz) (2.47, 2.41
   and 2.58 uV/sqrt(Hz) at tt, ss_cold and ff_hot). The wideband part at
   N = 256 rises at tt (6.32 to 6.40 uV) and ss_cold (6.01 to 6.28 uV) and
   falls at ff_hot (6.85 to 6.76 uV) although the switches add to it, so the
   amplifier's own part is lower in this bench, which also carries the
   extracted capacitance at v_g and the int2 and summing loads on v1. The
   current noise part at ff_hot rises from 0.39 to 0.49 uV at N = 256. Both
   rows still hold at every corner, and the stretch row of 10 uV is still
   missed.

2.14 Integrator benches biased by ideal sinks
   int1_settle, int1_loop, int1_noise, int1_offset, sample_span, int2_loop
   and int2_settle sank 5 and 2.5 uA from ideal sources at every corner.
   gincr_bias, loaded by the amplifiers' own diodes, gives 3.34, 4.81 and
   6.90 uA on ib1 and 1.68, 2.41 and 3.46 uA on ib2 at ss_cold, tt and
   ff_hot (int1_settle and int2_settle, signoff sim). Every one of these
   benches now instantiates gincr_bias and takes ib1, ib2 and vcmi from it,
   and the output that the bench does not use drives a diode of the other
   amplifier's size. The int1 transients ramp the supply from zero and hold
   the reset for five more cycles, because the bias needs about 4 us to
   start (ib1 is within 0.2% of its final value from 4 to 5 us at
   ss_cold). The other benches start from an operating point, where the
   bias runs. The loop benches give each copy a bias block of its own, so
   that no copy's injection reaches another through ibias or vcmi. Each
   bench prints the current it was given (ib1_ua or ib2_ua). The model's
   residue sweep, whose int1 and int2 parameters come from these benches,
   moves from 58.4, 61.9 and 61.3 uV to 60.0, 61.1 and 65.7 uV at tt,
   ss_cold and ff_hot (model bench, signoff sim).

   The table lists the figures of ``signoff sim`` at each corner before and
   after, with the first integrator extracted in int1_settle, int1_noise,
   int1_offset and sample_span, and schematics elsewhere. The int1_loop
   figures after include the loads of 2.15, and the sample_span figures the
   zero of 2.16.

   ======================== ================ ================ ================
   Figure                   tt               ss_cold          ff_hot
   ======================== ================ ================ ================
   int1_settle t_settle_ns  170.87 to 144.27 261.54 to 282.97 244.96 to 136.29
   sample_span error_uv     27.39 to 36.84   14.00 to 29.41   40.85 to 47.59
   int1_loop pm_deg         70.88 to 67.76   68.33 to 73.70   64.75 to 60.17
   int1_loop cm_pm_deg      103.33 to 101.07 94.81 to 97.56   105.10 to 102.11
   int1_noise vn256_uv      11.65 to 11.65   11.17 to 11.16   12.53 to 12.51
   int1_noise vn64_uv       20.15 to 20.15   19.16 to 19.06   21.89 to 21.86
   int2_loop pm_deg         80.75 to 79.49   89.27 to 73.39   68.77 to 79.41
   int2_loop cm_pm_deg      117.93 to 118.16 118.31 to 118.19 117.84 to 118.60
   int2_settle t_settle2_ns 216.25 to 220.25 239.75 to 275.75 199.25 to 175.25
   int1_offset offset_mv    0.759 to 0.975   0.948            1.033
   ======================== ================ ================ ================

   int1_offset gives the worst of 30 mismatch samples at each corner, and
   its figure before is that of the previous landing's CI run, which held
   the row at tt alone. The bias block's devices take mismatch draws of
   their own, so no sample repeats an earlier one.

2.15 Loop margin judged without the extracted loads
   int1_loop broke the loops of the OTA1 schematic with estimated loads of
   15, 30 and 40 fF on vgp, v1p and rpp, where the extraction has 169, 181
   and 96 fF. The loops are still broken in the schematic copy, and every
   net of the copy, the amplifier's inner nets included, now carries the
   total capacitance of that net in build/layout/gincr_int1_sim.spice taken
   to ground. With the bias block of 2.14, loop1 at ff_hot falls from 64.75
   to 60.17 degrees, in the reset configuration during p1, which holds the
   specification's 60 degrees by 0.17 degree. The amplifier's inner nets
   alone cost 2.1 degrees of it (62.27 degrees without them, ff_hot).

2.16 Span error referred to the wrong cycle
   sample_span subtracted v1 of the cycle at -0.125 V (d = -1) as its zero
   instead of the cycle at 0 V, one cycle later. The bench now reads vzero
   at the end of the 0 V cycle.

3. Second integrator and quantizer
==================================

3.1 OTA2 first-stage gain of 42.6 dB
   A plain diode and cross-coupled first-stage load gave too little gain.
   Fixed sinks carrying 60% of each half of the tail, a cross-coupled ratio of
   0.9 and 2 um lengths raised the DC gain to 54 dB (int2_loop at tt).

3.2 OTA2 phase margin of 60.1 degrees at ff_hot
   The nulling resistor was raised from 10 to 20 kohm and Cc from 1.0 to
   1.3 pF, which gives 68.8 degrees (int2_loop at ff_hot).

3.3 OTA2 latched with inputs and outputs near vdd
   A reset that only shorted Cint2 closed a positive common-mode loop through
   the input pair. The reset now puts the virtual ground and v2 at vcmi and
   holds the CMFB node at the bias.

3.4 Comparator hysteresis above 1 mV at ff_hot
   The output latch loaded the regenerative nodes by an amount that followed
   the last decision. Equal buffer inverters now sit between the core and a
   NAND latch.

3.5 Summing node pulled down by the comparator reset
   The comparators reset on the strobe fall, the instant the summing reset
   opened, and kicked about 125 mV of common mode into the floating summing
   nodes, which then sat at 0.175 V. Each comparator now resets itself as
   soon as its output latch holds, while p1s still connects the summing
   inputs, and the summing node sits at 0.339 V (quant at tt).

3.6 Quantizer thresholds outside their window
   The quant bench finds only one of eight thresholds within its search
   window, and that one 0.12 Delta off, at tt and ss_cold. Kickback of the
   strongly driven comparators on the shared summing nodes, and threshold
   taps kicked by up to 79 mV with 0.5 pF of decoupling, were seen. The tap
   decoupling was raised to 1 and 4 pF with no change in the thresholds, so
   the cause is still open.

3.7 Quantizer thresholds scaled by the common-mode difference of the pairs
   The signal pair of every comparator sat at about 0.34 V and each threshold
   pair at 0.36 to 0.39 V, a different level for each comparator. In weak
   inversion that changed the ratio of the two pairs' gm by up to 2 times, so
   the converter read y = 2.4 Delta as d = 1. The ladder now gives every
   threshold pair the same centre voltage, and the summing nodes reset to
   vrefn_q, so that the signal pair sits at that centre too.

3.8 Kickback of the decided comparators on the shared nodes
   With the common mode fixed, the outer thresholds still moved outward by
   about 0.08 Delta for every comparator that had already decided, and the
   taps recovered from the strobe kick at rates set by their own ladder
   resistance. Each comparator gate now sits behind its own 200 kohm and
   105 fF, so every gate of a comparator sees the same kick and the first
   decisions do not reach the shared summing nodes. All eight thresholds are
   then within 0.05 Delta of their targets at tt, ss_cold and ff_hot
   (quant). The isolation capacitors lower the summing gain to 0.075.

3.9 Second integrator slower at ff_hot after the reset change
   With the reset of 4.2, int2_settle gave 350.75 ns and a 5.1% gain error
   of the v2 update at ff_hot. The cause was in the bench. It clocked the
   OTA2 common-mode refresh with p2, which is held low through the reset
   cycle, instead of the ungated p2s that the converter uses, and the
   operating point left the output common mode at 0.017 V, where the
   negative output saturated. With p2s on the refresh and four more reset
   cycles before the first transfer, as the converter has from power-up,
   int2_settle gives 199.25, 216.25 and 239.75 ns and 0.98, 0.79 and 0.63%
   at ff_hot, tt and ss_cold. The refresh capacitors (50 fF against 100 fF of
   sense) move the common mode by about a fifth of its error per cycle, so
   the loop needs about five cycles from a cold start.

3.10 Comparator decided against its input
   The lean comparator first set its output latch through one NMOS on lp and
   one on ln, with drains at out and qb. It then decided against its last
   decision in every cycle, even with 10 mV in (comp at tt). The strobe edge
   swings lp and ln by about 1 V of common mode (dp and dn to -0.9 V), and
   the gate capacitance of the two NMOS differed with the voltage on their
   drains, so the load followed the state held, as in 3.4. lp and ln now
   each drive one equal inverter, and the latch takes its PMOS supplies from
   the inverter outputs. The comparator has 21 MOS for it.

3.11 Output latch stopped halfway
   With the latch PMOS wells at vdd, the node whose supply fell stopped at
   0.62 V, close to the other side's trip point, and the decision took
   7.1 ns at ss_cold (comp). The PMOS wells are now tied to their sources,
   the PMOS are 1 um wide and the NMOS 1 um long, which gives 5.5 ns.

3.12 Timestep too small in the quantizer at the strobe edge, still open
   quant at tt stopped at 16.9 us, at a strobe rise, with trouble at node
   vcmi. The strobe inverters turned all eight tails on within 0.3 ns. A
   0.3 um by 0.5 um NMOS in each strobe inverter spreads the edge over about
   0.5 ns, and quant then runs through at tt and ff_hot. It stops the same
   way at ss_cold at 19.4 us, and in 3 of 30 mismatch samples at tt, so the
   cause is still open. The channel charge of the long input devices pulls
   dp and dn to about -0.9 V at the strobe edge (comp at tt), which is the
   first place to look.

3.13 Quantizer without gate isolation
   With the common reset, quant was run at tt and ss_cold with every
   comparator gate straight on the summing nodes and the taps, and with the
   ladder set for the summing gain of 0.135 that the common mode then gave
   (0.390 V). Every threshold lay more than 0.35 Delta beyond its target,
   the end of the search. The cause was not measured. The strobe kick on the
   summing nodes, which the isolation spreads alike over the four gates of
   each comparator, is the likely one, so the isolation stays.

3.14 Quantizer thresholds under mismatch, still open
   quant with 30 fixed-seed mismatch samples at tt puts at least one
   threshold of every finished sample 0.35 Delta or more from its target,
   the end of the search, against 0.05 Delta without mismatch. Many single
   thresholds also sit at 0.35 Delta, which points to an offset of several
   mV at the comparator, well above the 1.6 mV of its two input pairs. The
   minimum-size latch devices, whose offset the short integration of the
   core does not divide down, are the first suspect. The search range has to
   grow before the spread can be measured.

3.15 Comparator offset set by its reset and latch devices, still open
   comp_offset at tt with 30 fixed-seed mismatch samples gave 15.4 mV sigma
   for the comparator of 23 MOS, and sample 8 stopped with a timestep too
   small during a decision. The threshold mismatch of its input pairs gives
   about 2.8 mV. The tail turned on in 0.3 ns, and the channel charge of the
   input pairs pulled dp and dn to -0.65 V, where the reset devices clamped
   them. Releasing the reset about 0.5 ns after the tail removed that dip, but
   the offset stayed at 10.4 mV (12 samples). The PMOS latch between the input
   pairs and the NMOS latch needed dp and dn near 0.8 V before lp and ln
   reached the NMOS threshold, which is where cs sits with the inputs at
   0.34 V, so the input pairs were in triode when the latch fired. Mismatch on
   the latch NMOS alone gave 9.2 mV rms (8 samples), more than the 7.8 mV
   sigma of their threshold difference. The PMOS latch and its two reset
   devices were removed, the NMOS pair now loads dp and dn directly, and the
   tail turns on over about 1 ns. The input devices are 6.8 um by 0.5 um. The
   offset is now 3.7 mV sigma (comp_offset at tt, 30 samples), of which the
   input pairs give about 2.4 mV. This is still above the 2 mV of the
   specification, so the entry stays open.

3.16 Static current of the winning side
   Without the PMOS latch the winning node rises only to cs, and the tail
   current flowed through the losing side until the strobe fell. The
   comparator drew 1.56 uW at ff_hot (comp). A tail 2 um long, or a 30 kohm
   rppd in series with the tail, brought this to 1.15 or 1.17 uW, while the
   decision at ss_cold took 11.6 or 10.7 ns. The tail switch is now driven by
   the NAND of strobe and the two inverter outputs, so it turns off once the
   comparator has decided. The inverters on dp and dn have 0.3 um by 0.4 um
   PMOS to limit the current of the one whose input sits between the rails.
   With 0.5 um by 0.13 um PMOS the comparator still drew 1.43 uW at ff_hot. It
   has 25 MOS for this. At ff_hot the winning node sags as cs discharges
   through the losing side, and after about 15 ns its inverter output passes
   the NAND threshold and turns the tail on once more for about 2 ns. The
   output latch holds its state through this.

3.17 Timestep too small in quant at strobe and p1s edges, still open
   With 9.6 um input devices the offset was 3.2 to 3.3 mV sigma (comp_offset
   at tt, 30 samples), but quant stopped with a timestep too small and trouble
   with node vcmi at a p1s rising edge, at 2.40 us at ss_cold and, with a 3 um
   NMOS pair, at 6.40 us at tt. A 0.5 um NMOS at the top of the tail NAND
   stopped quant at ss_cold at a strobe rising edge. With 6.8 um input devices
   and a 1 um NMOS there, quant runs through at tt, ss_cold and ff_hot, but
   with 30 samples at tt it stopped in 7 runs, 4 at a strobe rising edge and 3
   at a p1s edge. With a 2 um NMOS it stops in 5 runs, 1 at a strobe edge and
   4 at a p1s edge. The unchanged design stopped in 1 of 30 runs at a p1s
   edge. The comparators are in reset at p1s edges, while the bootstrapped
   switches of the summing network turn on (see 4.4).

3.18 Quantizer thresholds under mismatch with the new comparator, still open
   With the comparator of 3.15, the worst threshold errors of the 25 runs of
   quant that finished with 30 samples at tt lie between 0.25 and 0.75 Delta
   (median 0.55 Delta). Seven runs still reach 0.75 Delta, the end of the
   search, where every finished run ended before. An offset of 3.7 mV sigma
   is 0.39 Delta at the comparator, so the worst of eight thresholds is
   expected near 0.6 Delta.

3.19 Summing bootstrap nodes loaded far too lightly
   The bootstrapped switches of the summing network carried 2 to 3 fF of
   estimated load on their loop nodes. The extraction of the same driver in
   the drawn first integrator gives 70 fF on ctl and 85 to 105 fF on top and
   bot, mostly the boost capacitor's plates and their wiring. The summing
   network now carries those values. quant still gives every threshold
   within 0.05 Delta at tt, ss_cold and ff_hot, and its 30-sample run at tt
   still stops in 5 runs, so the stops of 3.17 have another cause.

3.20 Lean comparator not adopted
   A PMOS-input StrongARM of 19 MOS gave 6.0 to 9.3 mV sigma in seven
   variants (comp_offset at tt, 30 samples), because with the inputs at
   0.34 V the pair drains must rise to the tail's level before the latch
   fires, so the input pairs are in triode by then. A two-stage dynamic
   comparator of 19 MOS with a reset inverter shared by the eight, whose
   preamplifier hands over to the latch at about 0.5 V, gave 3.32 mV
   sigma, decided in 7.69 ns at ss_cold, drew 0.80 uW at tt, and finished
   all 30 quant runs with mismatch at tt. With it the converter stopped at
   11.54 us of the make speed deck at tt, in the way of 4.7, so it was not
   adopted before that stop is understood.

3.21 Latch current of the two-stage comparator
   The comparator of 3.20 pulled its latch nodes down through the latch NMOS
   from the moment reset fell, against the injection PMOS, and drew about
   100 uA for 5 ns in every decision (comp at tt), most of its 0.80 uW.
   The latch nodes are now the outputs of two inverters driven by dp and dn,
   with the latch NMOS stacked on the inverter NMOS, so no current flows
   before dp and dn reach the NMOS threshold. The latch nodes start to fall
   with dp and dn at 0.51 to 0.59 V (comp at the three corners), where the
   input pairs are still saturated. The comparator has 21 MOS and draws
   0.38 uW at tt (comp).

3.22 Hysteresis of a StrongARM second stage
   A second stage with lp and ln precharged by the strobe and discharged
   through the latch NMOS and two NMOS gated by dp and dn decided in 4.9 ns
   at ss_cold (comp), but lp and ln fell together by several hundred mV
   before they parted. Both set PMOS of the output latch then conducted, and
   the one whose drain was low lifted it and kicked its own gate through the
   gate-drain capacitance. The trip points after a high and after a low
   decision then differed by 2.2 mV at ss_cold (comp_hyst, added for this).
   Set PMOS of 0.15 um changed nothing, and set PMOS with their sources on
   the other latch node or on cs let the high output discharge into that
   node, so the latch never set. The latch of 3.21 holds lp and ln at vdd
   until dp and dn pass its inverter threshold, and the trip points differ
   by at most 0.18 mV (comp_hyst at the three corners), against 0.31 mV at
   ff_hot for the comparator of 25 MOS. The search resolves 0.06 mV.

3.23 Wider input devices moved the outer thresholds at ff_hot
   With input devices of 12 or 16 um instead of 9.6 um, the outer thresholds
   sat at -3.65 and +3.65 Delta at ff_hot (quant), 0.15 Delta from their
   targets, with every latch sizing of the 3.20 comparator that was tried,
   while 9.6 um gave 0.05 Delta. The cause was not measured. The strobe kick
   grows with the device area and differs between gates at different
   levels, which is the likely one. The input devices stay at 9.6 um, which
   alone give about 2 mV sigma, so the comparator gives 2.99 mV sigma
   (comp_offset at tt, 30 samples) and 2.38 mV over 100 samples, against
   3.7 and 3.11 mV for the comparator of 25 MOS. This is still above the
   aim of about 2 mV.

3.24 Timestep too small in quant at a strobe rising edge, still open
   With the comparator of 3.21, quant with 30 samples at tt stops in 2 runs
   (samples 4 and 15), both at 30.9045 us, the instant the strobe starts to
   rise, against 9 runs with the comparator of 25 MOS. A sizing with 3 fF on
   lp and ln and 2 fF on xp and xn stopped in 5 runs at the same instant,
   and one of them was rerun with every comparator node saved. Its last
   accepted point lies 48 ns before the edge, every node is within the rails
   and the comparators sit in reset, so the step that fails is the first one
   of the edge. That run stops the same way with rshunt of 1 Tohm or an
   abstol of 1 pA. With the reset driver's NMOS 16 um wide instead of 4 um,
   1 run of 30 stopped, and comp_offset stopped during a decision, with the
   input within 0.06 mV of the trip point, in 2 of 100 runs with mismatch on
   the input pairs alone. The final sizing stops in none of those 100 runs
   and in none of 130 with full mismatch. The worst threshold errors of the
   28 quant runs that finished lie between 0.25 and 0.75 Delta (median
   0.45 Delta), against the same range (median 0.55 Delta) for the 21 runs
   that finished with the comparator of 25 MOS.

4. Integration
==============

4.1 Summing network never reset in the integrator reset cycle
   The summing network was first reset by p2, which is gated off while
   int_rst is high, so cycle 1 would have decided on the charge of the cycle
   before. The clock generator now gives an ungated phase p2s for it.

4.2 vcmi pulled up by the second integrator's reset
   The reset of int2 tied its outputs to vcmi while its CMFB node was held at
   the bias, so the output stage pushed its current imbalance into the vcmi
   line. vcmi rose from 0.30 to 0.50 V over eight reset cycles of the
   converter. Shorting Cint2 and pinning the virtual ground still left 1.2 uA
   flowing into vcmi, measured with a probe in each block's vcmi lead. The
   reset now pins only the virtual ground to vcmi and shorts the two outputs
   together, and the CMFB of OTA2 is refreshed on the ungated p2s, so it keeps
   the output common mode at vcmi through the reset cycle.

4.3 Operating point of the whole converter
   The operating point of the converter did not converge. The conversion
   bench starts from a supply ramp with ``uic``, which is also the start the
   bias start-up circuit is designed for.

4.4 Timestep too small in the bootstrap and the comparators
   The whole converter stopped with a timestep too small when a bootstrapped
   switch of the summing network turned on, and later when the comparators
   ran their self-timed reset. Both close regenerative loops through nodes
   that had no capacitance in the schematic. Estimated wiring capacitance of
   1 to 3 fF was added on those nodes (cw_* in gincr_boot and gincr_comp),
   and with it the converter at Gear and reltol 1e-4 ran past both points.

4.5 Timestep too small at the decoupled reference nodes
   Sample 17 of int1_offset, and the converter at 11.5 us, stopped with a
   timestep too small and trouble with node vrefp, where the DAC switches
   close on the bench decoupling. A 5 ns step limit did not help. An
   absolute current tolerance of 10 pA (abstol=1e-11) instead of 1 pA lets
   both run through, and it is now part of the simulator settings of every
   bench.

4.6 Timestep too small at vrefp at ss_cold
   A run of the +0.3 V conversion deck at ss_cold, with abstol=1e-11,
   stopped at 2.0 us with a timestep too small and trouble with node vrefp,
   while int_rst held every reference switch open. The node named was not
   the cause. A run that saved every node showed the last steps inside the
   first clock generator, where p1 and p1s rose through chains of gates fed
   by slow R C ramps (5 ns after clk). The lean clock generator, whose R C
   nodes each feed one inverter, runs the same deck through 4 us at
   ss_cold.

4.7 Converter stops with no node named
   With the comparator of 23 MOS, the 0 V conversion stopped with a timestep
   too small and no node named at 251.5 us of convert256 at tt and at
   35.5 us of convert64 at ss_cold (an earlier clock generator stopped the
   same run at 59.5 us, as p1s fell). Both stops fall within the strobe
   window, and a run that saved every node showed no digital event there.
   A limit of 30 Newton iterations a time point instead of 10 stopped the
   ss_cold run at the same instant, so the stop is not a matter of
   iterations, and the setting was not kept. With the comparator of 25 MOS
   and the first integrator extracted, CI stopped the +0.3 V run of
   convert64 the same way at 19.54 us at tt and 35.55 us at ss_cold, while
   ff_hot converted all three inputs.

   A rerun of the stopped +0.3 V deck at tt that saved every node stopped
   at the same instant, 38 ns after the clock's falling edge, while p1s was
   about to fall. The last step had been cut by eight from the smallest
   step allowed, the path of a Newton iteration that does not converge.
   ngspice names no node when the unknown that fails is a branch current,
   judged against abstol, or when an XSPICE code model limits its own
   input. The sequencer's input bridge accepts 0.1 V or 25% of change per
   iteration, so a full logic swing within one step needs about ten
   iterations, the limit of a time point. At a step small enough, the
   current of a source that drives a capacitive net (C over the step times
   the rounding of its voltage) also exceeds 10 pA. No single device was
   traced. The same deck ran through 21 us with any one of three changes:
   the input limit of code models lifted (convstep=10, convabsstep=10), an
   absolute current tolerance of 1 nA, or the KLU solver. With reltol 1e-3
   instead, two of the three runs of convert64 at tt stopped (32.53 us with
   no node named, 42.01 us at vrefp), so that setting is not used. The
   simulator settings of every bench now lift the code-model input limit
   and use abstol=1e-9, and the converter decks use KLU, which breaks
   .noise and so stays out of the block benches. convert64 then converted
   all three inputs at tt and at ss_cold within 0.0128 mV, where the same
   runs had stopped before.

   With these settings convert64 at ff_hot stopped at 27.53 us, 30 ns
   after a falling clock edge, and convert256 at tt stopped at 196.54 us
   (0 V) and 212.54 us (+0.3 V), 36 and 37 ns after one. A rerun with
   ngspice's debug output showed the solution turning to NaN at every step
   size, which ngspice reports with no node named, or at vrefp, its first
   node. Every stop at reltol 1e-4 in this section came as p1sg fell through
   the threshold
   of the inverter that drives p1s_n, the input of the p1s driver with its
   load of both summing bootstraps and six switch gates, just before p1s
   falls. gmin of 1e-10 or a 1 Tohm shunt on every node stopped the ff_hot
   run at the same instant, so the stop follows the circuit, not rounding.
   3 fF more on p1sg let that run through. With the comparator of 3.20 the
   make speed deck stopped at 11.54 us, and with that inverter sized as the
   p1s driver (1u/2u) at 16.54 us, 38 ns after a falling edge both times,
   so neither change is kept. PSP has no voltage limiting,
   and the OSDI models take each Newton attempt from the last iterate, so
   one iterate that overflows to NaN may leave every smaller step with no
   way back. This is the working explanation, not a traced one. With
   trtol 1, which ngspice takes for a deck with XSPICE devices unless
   xtrtol is set as the converter decks do, the stopped ff_hot run went
   through 28.5 us. That setting was not tried on the other stops, and it
   costs time points. The stop is still open, and convert_typ and convert
   stay unmet.

4.8 The converter stop reproduced on four blocks, still open
   A reduced deck of the clock generator, the summing network, the
   quantizer and the bias, with v1 and v2 from sources that take a new
   random level in every phase 2 and the -0.3 V input, stops the same way
   at ff_hot: seven runs of 300 cycles with KLU stopped at 24.5, 143.5,
   158.5, 163.5, 197.5, 278.5 and 284.5 us, each 519 to 531 ns into a
   cycle. That window holds the n30 ramp that raises clkd and ends the
   strobe (522 to 524 ns at ff_hot) and the n45 ramp that lets p1s fall
   (532 ns). The runs of the whole converter at tt stop 536 to 538 ns into
   a cycle, just before p1s falls there (540 ns). The deck saved every node
   up to the stop at 143.5 us. The last steps grew from 0.4 to 2.3 ns
   through a quiet stretch, every comparator had decided cleanly, and no
   node moved outside the rails, so Newton failed on the step that reached
   into the next cascade of edges. The following runs separate the causes:

   - The clock generator alone, with lumped loads, ran 2000 cycles at
     ff_hot with no stop, so the quantizer or the summing network is part
     of it.
   - p1s from an ideal source into the summing network, with the clock
     generator's p1s loaded by 60 fF only, stopped at 163.5 us. The
     summing bootstraps are not the cause, and 10 fF more on their gate
     nodes stopped at 24.5 us.
   - Every rppd replaced by a linear resistor and capacitors, as a
     diagnostic only, stopped at 278.5 us, and in the clock generator only
     at 284.5 us. The resistor model is not the cause.
   - Sparse 1.3 in place of KLU stopped at 158.5 us, and the 0 V run of
     convert256 at tt with Sparse at 169.54 us, 538 ns into a cycle (with
     KLU it stopped at 196.54 us). The solver is not the cause.
   - A restart from the saved node voltages 28 ns before the stop ran
     through, so the stop depends on the path of the time steps.
   - trtol 1 in place of 7 (ngspice's own value for a deck with XSPICE
     devices) ran four decks with different random levels through all 300
     cycles with no stop, where seven of seven decks at trtol 7 had
     stopped.

   trtol 7 had been set (as xtrtol) to save time points, and it lets the
   step grow through a quiet stretch until one step reaches into a cascade
   of edges. The converter decks now keep ngspice's trtol of 1. On 18 us of
   the +0.3 V conversion at tt, run side by side, trtol 1 took 424 s with
   20,916 accepted and 7,712 rejected points, and trtol 7 took 280 s with
   10,998 and 4,201, so the converter costs 1.5 times as much. make speed
   at tt then gives 30.88 s a cycle (1290 accepted points, 26.8% rejected,
   3.13 iterations a point, beside five other runs). The block benches
   keep the settings of the configuration, which never set trtol.

4.9 Looser tolerances stop the converter at the clkd rise, still open
   The convergence study tried reltol 1e-3 in the converter decks, with
   trtol 1 written out so that the stop deck (benches/stops.py, which has
   no XSPICE device) runs as the converter decks do. Every candidate
   stopped with a timestep too small as clkd rose, with no node named or a
   reference node named:

   - With the clock generator of 1.9 and the comparator of 25 MOS, reltol
     1e-3 and a 20 ns step stopped stop-deck seed 1 at 76.521 us (521 ns
     into the cycle, ff_hot) and the 0 V run of convert64 at tt at
     38.526 us (526 ns).
   - The same convert64 deck with the summing bootstraps' wiring
     capacitance tripled stopped at 43.526 us, and with the summing input
     switches driven by p1s directly (no bootstrap, a diagnostic only) at
     34.528 us, so the bootstraps are not the cause. With a 2 ns step it
     ran through 60 us.
   - With the comparator of 3.21 (its reset driver's NMOS then 16 um) as
     well, reltol 1e-3 and a 2 ns step
     stopped stop-deck seeds 2, 3 and 4 at 22.522, 102.522 and 246.522 us
     (522 ns) and the 0 V run of convert64 at tt at 3.527 us (527 ns, in
     the reset cycles).
   - The stop-deck seed that stops at 22.522 us ran through 30 us when
     either the quantizer's strobe or the summing network's p1s came from
     an ideal pulse 10 to 15 ns later than clkd (diagnostics only). Those
     sources add breakpoints of their own, so the runs separate neither
     load from the other.

   ngspice's OSDI interface (osdiload.c, read in ngspice's public source)
   evaluates the devices at the previous Newton solution with no predictor,
   and PSP has no voltage limiting. A step that reaches into the clkd
   cascade can then leave an iterate that overflows, after which no smaller
   step recovers. This is still the working explanation of 4.7, not a
   traced one. The converter decks kept reltol 1e-4, trtol 1 and a 20 ns
   step until the time-step guard of 5.8. Under them, on the same design, convert64 gives codes of
   -4687, 0 and +4687 at tt (0.0128 mV, 116.4 uW, ``make study``) and
   converts at ss_cold and ff_hot (0.077 and 0.051 mV, ``signoff sim``),
   and all four seeds of ``make stops STOPS_SETTINGS=reference`` run the
   300 cycles at ff_hot with no stop. The cost of the looser settings was
   1.55 to 1.85 million MOS evaluations a cycle (``make speed``), against
   2.56 million at the settings kept.

4.10 Second integrator's input common mode drifts after the reset, still open
   convert64 at ss_cold in CI gives OTA2's input common mode at 19, 21 and
   23.5 mV below vcmi at the end of phase 2 of cycles 1, 2 and 3, outside
   the window of +-20 mV that the covering run of R1 sets, against 14.7 mV
   before the clock generator of 1.9 (previous landing's CI). The tail keeps
   0.327 V and the conversion at ss_cold is within 0.077 mV. The virtual
   ground of int2 holds only capacitors once int_rst falls, so its common
   mode follows the charge that its p2 switches inject at each edge, and
   the edges of p1 and p2 moved with the new clock generator. The cause is
   not traced, and the row stands in signoff/pending.

5. Simulation time
==================

5.1 The whole converter is too slow to simulate in CI
   The transistor converter has 682 MOS devices, and each PSP evaluation
   costs about 11 us, so every Newton iteration of the whole circuit takes
   about 8 ms. The clock generator alone makes about 200 time points per
   clock cycle, because each of its 16 edges passes through a chain of gates,
   and the converter takes 5 to 9 iterations per time point. Gear at reltol
   1e-4 ran 16 us of the converter in 747 s, 47 s per clock cycle, and the
   converter with the isolated quantizer in 1119 s for 11.5 us, 97 s per
   cycle, with other runs on the machine. One N=64 conversion therefore takes
   one to two hours of a core and one N=256 conversion four to seven hours,
   against the 8 and 20 minutes that the architecture allowed. Trapezoidal steps,
   reltol 1e-3, a larger charge tolerance and a 1 fF shunt on every node cut
   the time per cycle by up to 3 times on the clock generator alone, but each
   of them stopped the whole converter with a timestep too small somewhere
   in the first 13 us, also with abstol=1e-11, so none is used. The conversion benches are bounded at
   10 minutes in CI and their rows stay unmet. Fewer edges in the clock
   generator and fewer devices in the DAC drivers and comparators are the
   next steps.

5.2 Converter simulation time after the rework
   ``make speed`` times ten cycles after the integrator reset at tt. The
   first landing's converter took 37.07 s a cycle with 837 MOS, 762
   accepted time points a cycle, 29.1% of points rejected and 4.20 Newton
   iterations a point. The lean clock generator alone brought it to 33.66 s,
   the lean comparators to 10.38 s, and the first integrator without its own
   CMFB phase generator and with the shared driver inverter to 7.06 s with
   547 MOS, 561 accepted points, 27.7% rejected and 3.92 iterations a point
   (all on the schematic). Every clock edge still costs 40 to 80 time points,
   so the 240 points a cycle of the plan are not reached.

5.3 The extracted first integrator triples the cost of a cycle
   With gincr_int1 taken from its layout, ``make speed`` at tt gives
   23.05 s a cycle, against 7.06 s on the schematic, with 616 MOS (268 of
   them in the drawn integrator, its dummies included), 673 accepted time
   points a cycle, 26.8% rejected and 3.73 iterations a point. The time per
   Newton iteration rose from 2.3 to 6.7 ms. The extraction adds 2686
   coupling capacitors, 2272 of them below 1 fF, and device load fell from
   90% to 81% of the time, so the larger matrix is the first suspect. One
   N = 256 conversion then needs about 100 minutes of a core, so convert256
   cannot finish in CI, and its row stays unmet. A reduced extraction, with
   the smallest couplings lumped to ground on nets where they do not matter,
   is the next step. It can be given to the sign-off as the block's own
   extracted netlist.

5.4 The 7.06 s a cycle of 5.2 was not reproduced
   ``make speed`` on the commit that recorded 7.06 s a cycle gave 17.57 s a
   cycle, run beside five to seven other ngspice runs on the eight cores,
   with 551 MOS, 574 accepted points a cycle, 27.6% rejected and 3.94
   iterations a point. The counts agree with the record, but each Newton
   iteration cost 7.8 ms where the record implies 3.2 ms. Every later run
   fits the higher cost, so the 8 s bar is taken as missed on the schematic
   too. About 65% of the time is spent in the PSP model's evaluation (perf
   on a running converter), so the cost follows the MOS count times the
   Newton iterations a cycle.

5.5 KLU and a reduced extraction
   Lumping every coupling capacitor of the extraction to ground brought the
   make speed deck from 21.5 to 18.5 s a cycle, and lumping only those
   between logic nets to 20.9 s (runs beside five others). The converter
   benches now simulate layout/extreduce.py's netlist, in which the fingers
   of each device are one instance (268 to 221 MOS in the first integrator)
   and couplings between logic nets go to ground with their value kept on
   each net, and the converter decks use KLU. int1_settle at tt gives
   170.4 ns on it against 168.4 ns on Magic's netlist. make speed at tt then
   gives 20.78 s a cycle with 569 MOS, beside one other converter run, so
   neither change brings the cost near 8 s.

5.6 MOS evaluations a cycle above the bar, still open
   ``make speed`` at tt gives 3.14 million MOS evaluations a cycle on the
   model landing's converter (569 MOS, 1290 accepted points, 3.13
   iterations a point, nine bursts), 2.80 million with the clock generator
   of 1.9 and 2.56 million with the comparator of 3.21 as well (533 MOS,
   1165 points, 3.09 iterations, eight bursts), against the plan's bar of
   1.0 million. The bursts of p2 falling, p1 rising, the clkd rise and p2
   rising hold 119 to 152 points a cycle each, and the drawn first
   integrator keeps 221 of the 533 MOS. convert256 then takes 54.6 minutes
   in CI, within its bound, so row convert_typ is met, and CI takes 77
   minutes on 8 cores.

5.7 The model's SNDR record passed its bound in CI
   On a machine that runs a MOS evaluation in about 5.8 us, CI's model
   bench had not finished after its 30 minutes at any corner: the SNDR
   record (7813 conversions of 256 cycles) ran in Icarus at about 700
   cycles a second beside the converter runs, and the block runs took
   8 minutes. The cint2_half fault, which reruns that bench at every
   corner, failed the same way. The model bench now builds the model with
   Verilator, which wrote the same output as Icarus for 200 conversions of
   the sine (0.18 s against 22.2 s); tests/test_model.py holds the two to
   the same output on a short record with noise and mismatch on. The
   model's Icarus-only $abs became a function of its own. The bench then
   took 160 s at tt, 113 s of it in the block runs (``signoff sim`` beside
   other ngspice runs). The logic and flow benches keep Icarus.

5.8 reltol 5e-4 stopped at the clkd rise until a time-step guard held it
   reltol 5e-4 in the converter decks gave 1.70 million MOS evaluations a
   cycle (``make speed`` at tt: 706 accepted points, 26.6% rejected, 3.31
   iterations a point) and stopped like reltol 1e-3 (4.9): stop-deck seeds
   2, 3 and 4 at 134.521, 122.521 and 3.521 us, 521 ns into the cycle at
   ff_hot, and convert64 at tt at 11.525 us (0 V) and 32.525 us (+0.3 V).
   Seed 4 stops after 12 s of simulation, a quick reproducer. On its deck,
   ngspice breakpoints every 0.5, 1 or 2 ns from 510 to 560 ns into each
   cycle, the corners of a source on a node of its own that no block sees,
   let 10 us run through, with 8792, 7221 and 6482 accepted points against
   9581 at reltol 1e-4 without them. The window holds the clkd rise and the
   p1s fall at every locked corner (clkd at 524.1, 529.5 and 537.2 ns at
   ff_hot, tt and ss_cold in the clkgen bench), so no step reaches across
   that cascade. The converter decks now run at reltol 5e-4 with a
   breakpoint every 2 ns over that window (guard_ns in benches/convert.py),
   and the reference settings keep reltol 1e-4 with no guard. Under them
   ``make speed`` at tt gives 1.71 million MOS evaluations a cycle (776.5
   accepted points, 23.7% rejected, 3.15 iterations a point, seven bursts,
   7.63 s a cycle on a quiet machine) against 2.56 million. ``make stops`` ran all four seeds through 300
   cycles at ff_hot with no stop. convert64 gave -4687, 0 and +4687 at tt,
   -4687, 0 and +4686 at ss_cold and -4688, 0 and +4688 at ff_hot, the
   codes of the reference settings in CI, and convert256 at tt gave -77728,
   4 and +77729 (0.0309 mV, against -77726, 3 and +77729 at the reference
   settings) at 10.0 s a cycle (``signoff sim`` of each, side by side with
   the others). The stop itself is still not traced.

6. Layout
=========

The first integrator is drawn by ``make layout``, which runs the Magic script
of layout/ with the kit's generators and writes build/layout/gincr_int1.gds.
The capacitor array sits at the top right, the amplifier stack at its left
and the DAC switches, element drivers and bootstraps under the array. The
picture doc/gincr_int1_layout.png is made by ``make layout-png``.

Capacitor array
---------------

The 80 MIM units form one 10 by 8 array with a ring of 32 dummies, whose
plates are chained on Metal5 and TopMetal1 and tied to vss at the lower left
corner. The core rows are listed below, counted from the bottom of the core,
p and n standing for the unit of each side.

===== ==========================================================
Row   Units, left to right
===== ==========================================================
0, 5  Cint1 p (vgp, v1p)
1     DAC p0 n1 p2 n3 p4 n5 p6 n7
2, 3  Cint1 n (vgn, v1n)
4     DAC p7 n6 p5 n4 p3 n2 p1 n0
===== ==========================================================

The p and n units of every element are point-symmetric about the centre of
the array, and both sides of Cint1 have their centroid there. A Cint1 row
holds one side only, so no plate of Cint1 has a neighbour of the other side.
The plates of a Cint1 row are joined to their neighbours on Metal5 and
TopMetal1 (the two n rows also to each other) and leave at the left over the
dummy column, the top plates on TopMetal2 and the bottom plates on Metal4.
The DAC top plates are reached from a TopMetal2 line in the gap beside each
DAC row, the rpp line on the side of a p row and the rpn line on the side of
an n row. The DAC bottom plates run down on two Metal4 lines under each
column to their switches, which are placed under that column.

Amplifier and wiring
--------------------

Every transistor row of the amplifier stack holds the n side at the left and the p side
at the right, mirrored about the amplifier's axis. The rows are listed below
from the top.

========= ==================================================================
Row       Devices
========= ==================================================================
cm        xm7n, xm7p and the CMFB transmission-gate PMOS, inverter PMOS
sw        xm6n, xm6p, CMFB switches, reset switches, right-plate switches
loads     first-stage loads, one 6-finger device (4 fingers, 2 dummies), xmbn
pair      input pair, one 42-finger device (40 fingers of 10 um, 2 dummies)
res       xmr1, xmr2, Rz of each side, xmleak
cmfbcap   CMFB sense and refresh capacitors
millern   Cc of the n side, xcbn
millerp   xcbp, Cc of the p side
========= ==================================================================

The pair's fingers come in twos around a drain strip in the order
AA BB BB AA, so each side has ten drain strips and the outer strips and the
end dummies belong to the tail. The loads are ordered xm4c xm4 xm3 xm3c.

The n-side spines (v1n, vgn, rpn, Metal4) come down at the far left of the
amplifier and the p-side ones (v1p on Metal5, vgp and rpp on TopMetal1)
beside the array. Each device terminal drops a Metal2 stub to a Metal3
track of its net in the channel next to its row. The tracks of every
channel are listed by net in layout/floorplan.tcl. An n-side net and its
p-side twin share a track where their spans are apart, and a vss track
separates vgn from vgp at the pair's gates and xota_n1p from xota_n1n at its
drains. Nets that leave a channel run on Metal4: the amplifier's bus at the
far left, a short p-side bus beside the array, the listed verticals of the
first-stage outputs, Rz nodes, tail, vbn and cm1, and the DAC bus at the
right. The script stops on a net with no track, on two nets that overlap on
one track, and prints every pair of Metal4 verticals of different nets that
come closer than 0.25 um.

Results
-------

The checks below come from ``signoff run signoff/gincr_int1.toml -j 1`` on
the layout of this section. The layout measures 337.95 by 334.0 um
(112,877 um2).

=========== ======================== ==========================================
Check       Result                   Note
=========== ======================== ==========================================
drc         no violation
lvs         281 devices, 24 ports    match
pex         6174 fF of wiring
settle      168.4, 256.9, 250.7 ns   tt, ss_cold, ff_hot, at most 350
faults      dac_neighbour caught     by lvs
=========== ======================== ==========================================

The coupling between the two sides of each differential pair, read from
build/extracted/gincr_int1.spice after ``signoff extract
signoff/gincr_int1.toml``, is compared below with the first layout (6.6),
extracted the same way from its last commit.

================== ============== ==============
Net pair           First layout   This layout
================== ============== ==============
v1p, v1n           227 fF         0.38 fF
vgp, vgn           126 fF         2.4 fF
rpp, rpn           42 fF          18.1 fF
xota_n1p, n1n      38.6 fF        0.59 fF
xota_zp, zn        19.3 fF        0.02 fF
================== ============== ==============

The benches of signoff/gincr.toml give the figures below with gincr_int1
taken from its layout (``signoff sim signoff/gincr.toml BENCH --corner
tt,ss_cold,ff_hot -j 1``, and ``--samples 30`` at tt for int1_offset).
int1_loop instantiates gincr_ota1 with its own capacitors and switches,
because it breaks the loops inside the amplifier, so it still simulates the
schematic of the amplifier. int1_noise instantiates gincr_int1 (2.13).

============ ================= ========== ========== ========== ================
Bench        Figure            tt         ss_cold    ff_hot     Limit
============ ================= ========== ========== ========== ================
int1_settle  t_settle_ns       168.4      256.9      250.7      at most 350
sample_span  error_uv          24.1       14.5       40.0       at most 50
int1_loop    pm_deg            70.9       68.3       64.8       at least 60
int1_loop    cm_pm_deg         103.3      94.8       105.1      at least 45
int1_noise   vn256_uv          11.60      11.11      12.48      at most 15
int1_noise   vn64_uv           20.03      19.04      21.77      at most 30
int1_offset  offset_mv         0.574                            at most 4
============ ================= ========== ========== ========== ================

sample_span runs every process corner at 0 C and 1.08 V. The offset is the
worst of 30 samples (sigma 0.169 mV), with transistor mismatch only (6.12).
The .noise analysis of int1_noise ran at every corner. At the six crossed
corners of ``make crossed`` (``signoff sim build/crossed/gincr.toml
int1_settle -j 1``) int1_settle on the layout gives 124.8 to 270.7 ns, the
worst at ff_70c_1v08.

6.1 Narrow devices broke Metal1 and Via1 rules
   The kit's MOS generator gave a finger under 0.6 um a gate contact 0.16 um
   from the drain and source Metal1 (M1.b), Via1 0.2 um apart (V1.b) and
   drain pads under the Metal1 area rule (M1.d). Such devices are now drawn
   with ``gate_to_polycont 0.26`` and no vias of their own, and the script
   adds a Metal1 tab and a Via1 on each terminal.

6.2 Gate via pad under the outer drain strips
   With two fingers and ``conn_gates 1`` the generator's gate Metal2 pad
   reached under the outer drain strips, 0.105 um below them (M2.b). The gate
   strap of every multi-finger device now gets a Via1 of the script, set
   0.12 um lower than the pad so that it clears the centre strip.

6.3 Magic paints nBuLay and ThickGateOx in the wrong place
   A variable reused inside the row drawing moved the substrate tie strips
   into the devices, and Magic wrote nBuLay and ThickGateOx where the strips
   met the transistors (NBL.a, TGO.a and others). The strips are now drawn
   0.8 um below every row.

6.4 Dummy fingers not dropped by LVS
   The input pair dummies first had their gates on vdd and both diffusions on
   n1p. LVS merged the two into one extra PMOS instead of dropping them. Their
   gates are now on the net of their diffusions, so drain, source and gate
   are one net (the tail since 6.8).

6.5 Schematic held ideal wire loads
   The estimated wire loads (cw_*) of gincr_int1 and gincr_boot were ideal
   capacitors, which LVS refuses. gincr_boot now brings its loop nodes out
   as ports and holds no load, and the cw_* lines have left gincr_int1, so
   the drawn block takes its wiring from the extraction alone. gincr_sum
   keeps its own estimates, as it is not drawn.

6.6 Coupling between the two sides in the array
   The first layout placed the p and n units of Cint1 as a checkerboard, ran
   two TopMetal2 top-plate lines over every row and four Metal4 bottom-plate
   lines under every column, and brought all nets to the amplifier on a
   shared Metal4 bus and long channels. Its extraction put 227 fF between
   v1p and v1n and 126 fF between vgp and vgn, and int1_settle gave 311,
   255 and 398 ns at tt, ss_cold and ff_hot with the earlier OTA1. Most of it was in the array:
   about 0.7 fF of TopMetal1 and 0.8 fF of Metal5 sidewall on each edge
   between units of opposite sides, and about 1.4 fF at each crossing of a
   top-plate line over a unit of the other side. The one-side rows, the
   side spines and the mirrored amplifier described above removed both.

6.7 Clock track beside the CMFB control
   With the coupling of 6.6 removed, int1_settle gave 188, 226 and 302 ns,
   with a tail of 0.6 mV decaying over about 60 ns at ff_hot. Dropping the
   extracted capacitors of xota_p1b and xota_p2sb in a copy of the netlist
   gave 196 ns. The cmfb track ran beside the xota_p1b track in three
   channels and on the bus (30.2 fF). cmfb now has only quiet neighbours
   (vdd, ibias, vcmi or a vss track), 0.45 fF is left, and int1_settle
   gives 168, 257 and 251 ns.

6.8 Extraction adds a net's diffusion to its shorted dummy
   Magic gave the input pair dummy, whose terminals were all on xota_n1p,
   the diffusion of the whole net a second time (as = 41.7 pm2,
   ps = 299 um), so xota_n1p carried 86.7 um2 of junction against 39.6 on
   xota_n1n. The pair is now ordered so that the dummies sit on the tail,
   where the extra junction does no harm, and both outputs carry 62 fF.

6.9 Metal4 vertical across a capacitor stub
   The vertical of xota_vbn first ran through the bottom-plate stub of a
   CMFB refresh capacitor, which LVS showed as xota_vbn joined to
   xota_ran. The vertical now runs 3 um right of the xcbn stub, and the
   script checks its Metal4 verticals for overlaps.

6.10 Dummy top plates left floating
   The tie of the dummy ring first reached Metal5 only. LVS found one more
   MIM than the schematic, its top plate on no net. The ring's TopMetal1 is
   now tied to the same via stack.

6.11 TopMetal2 notch at the plate exits
   A TopMetal2 exit that ended at the centre of its TopVia2 left a 1.9 um
   wide end (TM2.a). The exits now run 1 um past the via.

6.12 No capacitor mismatch in the extracted netlist
   Magic writes the MIM units without mm_ok=1, and the kit draws capacitor
   mismatch only on instances that carry it. int1_offset on the layout
   therefore draws transistor mismatch only, while the schematic also draws
   it on the 250 fF units. The converter configuration now simulates the
   netlist of layout/extreduce.py, which adds mm_ok=1 to every MIM unit of
   the extraction, so int1_offset draws capacitor mismatch there too.

7. Model
========

7.1 Figure file not bound in Icarus
   Icarus 13 stops with "Unable to bind variable" when one string
   parameter is set from another, so the harness could not hand its file
   name on to the PARAMS of gincr_model. The harness now takes the file as
   the macro MODEL_PARAMS, a string literal, and passes the other
   parameters as before.

7.2 SNDR counted a harmonic twice
   The first SNDR measurement scaled the noise of the visible bins up for
   the bins that the DC and tone lobes hide. A harmonic was then scaled
   too, and a tone with a second harmonic 60 dB down read 59.85 dB. The
   hidden bins are now filled at the median density of the others, which
   a harmonic does not move, and the test gives 60.00 dB.

7.3 Residue above its 60 uV allowance at ss_cold and ff_hot
   The model's DC sweep at N = 64 with comparator offsets of 3.7 mV sigma
   at the comparator, the figure of comp_offset, leaves 58.4, 61.9 and
   61.3 uV from a straight line at tt, ss_cold and ff_hot, against the
   60 uV that the accuracy budget holds for each residue. The plan assumed
   about 2 mV. The excess of 1.9 uV a residue stays within the 180 uV of
   margin of the budget, and the comparator offset stands unmet in the
   pending list.

7.4 SNDR hid the flicker noise below 34 Hz
   sndr_db filled the nine bins of the Kaiser window's DC lobe at the
   median of the flat bins, and its 1,024 conversions (0.26 s) saw nothing
   below 3.8 Hz, while the noise estimate integrates the flicker from
   0.5 Hz. sndr_db now fits a sine at the known frequency plus DC by least
   squares and takes the mean square of the residual as noise and
   distortion, with no bins filled, over 7,813 conversions (2.0 s), so the
   record reaches 0.5 Hz. The model bench takes 578 to 588 s a corner, of
   its 30 minutes. On the record of the model bench at tt the old
   measurement gives 88.92 dB over its first 1,024 conversions and the fit
   87.77 dB over all of them. The tests check white noise of known rms, a
   harmonic of known size and a drift inside the former DC lobe against
   closed-form answers.

   The table lists sndr_db of the model bench (``signoff sim``) before and
   after, the former from the runs of the previous landing.

   ========  ========  ========
   Corner    Before    After
   ========  ========  ========
   tt        89.06     87.77
   ss_cold   89.29     88.14
   ff_hot    88.36     87.14
   ========  ========  ========

   sndr holds at every corner. The stretch row of 88 dB is now missed at tt
   and ff_hot.

7.5 Integrator outputs without a limit
   The model let both integrators run without a limit, so it said nothing
   about inputs beyond the span. The int1 and int2 block runs of the model
   bench now step each integrator past its range both ways after the
   cycles that give its gain, and the model clips each output at the
   smaller of the two extremes. The swings are 1.06, 1.18 and 1.28 V
   differential for int1 and 1.07, 1.20 and 1.31 V for int2 at ss_cold, tt
   and ff_hot. With the clamp the cint2_half fault still brings the model's
   SNDR to 72.6 dB at tt (1,024 conversions with int2_gain at 1.98).

8. Sequencer flow
=================

``make flow`` runs the sequencer through the kit's stock OpenROAD flow and
times the routed layout at the slow and fast corners with a 5% derate. Its
typical power comes from a gate-level simulation of the routed netlist, with
the flow's typical delays, in the loop of the real-number model.

8.1 Sequencer power above its budget, still open
   The architecture allows the logic 20 uW. The flow first reported 152.0 uW
   at typical, with 0.5 transitions a period at cmp propagated through the
   Smart-DEM adders as if every input were independent. The flow bench now
   reads the activity of a simulation of the routed netlist, annotated with
   the flow's typical SDF, over 18 conversions of the model (a sine of 0.4 V
   peak and four DC levels at N = 64, a sine and two DC levels at N = 256).
   On the first sequencer this gives 77.2 uW, against 29.0 uW from the same
   simulation without delays. Most of the difference is glitches on the path
   from sel through the weight adders, the minimum search, the subtractors
   and the 56 compares to the next ranks, where each stage settles only after
   the one before it. The clock tree, which the tree builder had made of 37
   sg13g2_buf_16, took another 7.9 uW.

   Four changes keep the sequencer's function and lower its power. The
   weights are kept modulo 1024 and never reduced by their minimum, which
   their spread of at most 507 allows, so the sign of one 10-bit difference
   orders each pair, and the minimum search and the eight subtractors are
   gone. The weights are registered on the falling edge of clkd, so the 28
   compares see one clean step a cycle. Each element's weight register is
   clocked only while the element is selected or a conversion ends, and the
   result register only once a conversion. The clock tree is built of
   sg13g2_buf_2. The path from clkd to sel is still a compare of the
   registered level against the registered ranks.

   The figures of the flow bench are listed below. The first column comes
   from the routed database of the first sequencer (commit 0b30588) put
   through the bench's simulation and power steps. The others come from
   ``signoff sim signoff/gincr.toml flow`` with the modulo weights on the
   falling edge and the sg13g2_buf_2 tree, then with weight clocks gated
   through enable latches, and last with the gates kept, which have no
   latches.

   ======================== ======== ======== ============= ========
   Figure                   First    Modulo   Latched gates Kept
   ======================== ======== ======== ============= ========
   power_uw                 77.2     27.1     24.3          22.8
   sequential (uW)          12.5     12.4     9.7           9.4
   combinational (uW)       56.9     11.1     12.2          11.2
   clock tree (uW)          7.9      3.6      2.4           2.2
   power_propagated_uw      152.0    50.5     28.4          29.5
   setup_slack_ns                    16.93    0 (borrowed)  16.83
   hold_slack_ns                     0.119    0.130         0.104
   clk_to_sel_ns                     3.07     2.83          3.17
   violations                        0        0             0
   ======================== ======== ======== ============= ========

   Gating through latches left a setup slack of 0 ns, the time that the
   enable latches borrow while clkd is high, so the enables now reach the
   gates directly. A weight enable settles while clkd is high and holds while
   it is low, and the result enable is taken on the falling edge, so neither
   gate can pass a glitch. The sequencer is still 2.8 uW above its
   budget. Its registers take about 54 nW each at 1 MHz on their clock pins
   alone, and the ranks, the accumulators and the counter change on most
   cycles, so the next steps are fewer register bits and less glitching in
   the accumulators.

   The power goal of the specification (transistor power plus logic power,
   at most 300 uW) holds with 116.1 uW plus 22.8 uW.

8.2 Flow stopped at its first step in CI
   The flow bench passed when run alone, but in CI it stopped at once with
   no rule to make 2_1_floorplan.sdc. CI runs the covering benches and the
   sign-off with make -j2, and the stock flow's make inherited that job
   server and ran targets whose order it relies on side by side. flow.sh
   now clears MAKEFLAGS, MFLAGS and MAKELEVEL before it starts the flow. With
   MAKEFLAGS set to -j2 the flow then ran on through global routing.
