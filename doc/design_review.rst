=====================
gincr design review
=====================

The plan of gincr was reviewed before design work by reviewers who had no
part in it and who were given only the specification, the locked limits and
the plan. They worked concrete cases through it by hand and with small
behavioural loop models, and ran no circuit simulation. Every fix below is in
the plan and in the circuits. No limit of the specification was eased.

1. Findings
===========

The table gives each finding with its failing case, its severity, the fix and
the test or run that covers it. A covering figure names the bench and corner
that printed it. Figures come from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - An integrator reset that joins OTA inputs to outputs at 0.6 V starves
       the PMOS input stage at ss_cold and leaves about 0.7 mV of error in
       cycle 1 at N = 64 and +0.3 V.
     - Serious
     - Every integrator input and output, bottom plate, summing node and
       comparator input sits at vcmi (about 0.3 V) with NMOS switches. The
       first integrator has a gain of 1/2.
     - convert64 prints the OTA1 and OTA2 input common mode against vcmi
       (``ota1_cm_mv``, ``ota2_cm_mv``) and the tail Vsd (``ota1_vsd_min_v``,
       ``ota2_vsd_min_v``) in phase 2 of the reset cycle and cycles 1 to 3,
       at every corner. In CI (first integrator extracted) they are
       +6.1 mV and -4.1 mV with tail Vsd of at least 0.484 V and 0.497 V at
       tt, -6.5 mV and +5.5 mV with 0.649 V and 0.667 V at ff_hot, and
       +15.7 mV and -23.5 mV with 0.323 V and 0.327 V at ss_cold. OTA2's
       -23.5 mV at ss_cold lies outside the window of +-20 mV (design
       failure 4.10, signoff/pending).
   * - R2
     - Settling budgeted at typical with no margin takes 426 ns at ss_cold
       against 350 ns.
     - Serious
     - Budget set at ss_cold with worst-case capacitors, GBW of at least
       7.2 MHz there with the real phase-2 load.
     - int1_settle at every corner, row settle, on the extracted layout of
       the first integrator: 168.4 ns at tt, 256.9 ns at ss_cold and
       250.7 ns at ff_hot on Magic's netlist (gincr_int1 sign-off), and
       170.9, 261.5 and 245.0 ns on the reduced netlist that the converter
       configuration simulates (``signoff run`` in CI). The aim of 300 ns at
       ss_cold is met.
   * - R3
     - The ladder current through 50 ohm on the DAC reference pins gives a
       0.6 mV gain error at +-0.3 V.
     - Serious
     - Separate ladder reference pins (vrefp_q, vrefn_q). The DAC pins are
       decoupled on the bench with 20 ohm of source and 200 pF.
     - convert64 prints ``vref_shift_uv``, the change of the average vrefp
       minus vrefn between the three conversions (limit 100 uV): 8.3, 8.9
       and 7.4 uV at tt, ss_cold and ff_hot in CI.
   * - R4
     - Eight comparators lower the summing gain to 0.10 to 0.15 and their
       kickback moves the floating summing node by 0.25 to 0.4 V.
     - Serious
     - Summing capacitors of 200 : 800 : 400 fF, ladder taps set for the
       measured summing gain, summing inputs held until the decision is
       latched (p1s). In the circuit every comparator gate also sits behind
       its own 200 kohm and 105 fF, and every threshold pair shares the
       common mode of the signal pair, which lowers the summing gain to
       0.075 (design failures 3.7 and 3.8).
     - quant prints the input-referred thresholds in units of Delta and the
       summing node's common mode at the decision, at every corner, in
       ``make covering``. At the bench's resolution of 0.05 Delta, all
       eight thresholds are within 0.05 Delta of (i - 4.5) Delta at tt,
       ss_cold and ff_hot, and the common mode is 0.372 to 0.373 V (quant in
       ``make covering`` in CI, schematic).
   * - R5
     - A loop bench of the easiest configuration hides a phase margin of 32
       degrees in reset during phase 2.
     - Serious
     - p2 is gated off while int_rst is high. The loop benches report the
       worst margin over the phase-1, phase-2 and reset configurations.
     - int1_loop and int2_loop at every corner, rows loop1, loop1_cm, loop2
       and loop2_cm. The worst margins are 64.8 degrees (OTA1, ff_hot),
       94.8 degrees (OTA1 common mode, ss_cold), 68.8 degrees (OTA2, ff_hot)
       and 117.8 degrees (OTA2 common mode, ff_hot) in ``signoff run`` in
       CI, on the schematic of each amplifier, whose loops the benches
       break.
   * - R6
     - A tenth-width OTA1 input pair moves only flicker noise and is not
       caught. A patch inside the drawn first integrator never reaches the
       simulated extraction.
     - Serious
     - Circuit faults go into blocks that stay schematic or into the layout
       script: bias start-up device left out, Cint2 at half its value, a DAC
       unit capacitor wired to its neighbour, a Smart-DEM that picks the
       largest weights.
     - ``signoff run signoff/gincr.toml`` plants bias_no_startup (row
       startup) and ``signoff run signoff/gincr_int1.toml`` plants
       dac_neighbour in the layout script (lvs), and both show the fault
       caught in CI. The Smart-DEM fault dem_largest gives 73,691
       mismatches in row logic (``signoff sim`` of the logic bench on a
       patched copy), against none without it. The Cint2 fault cint2_half
       doubles the second integrator's gain measured by the model bench's
       int2 run (1.98) and brings sndr to 73.93 dB at tt against 89.06 dB
       without it (``signoff sim`` of the model bench on a patched copy).
       Both are ``[[fault]]`` entries of ``signoff run``.
   * - R7
     - convert256 as one process takes 40 to 65 minutes.
     - Serious
     - convert256 and convert64 run their three inputs as three ngspice
       processes side by side.
     - convert256 finishes in CI on 8 cores in 54.6 minutes and meets
       convert_typ (0.0193 mV), and the whole CI run takes 77 minutes
       (review of the model landing, M1 and M9).
   * - R8
     - The residue bound of 2 x 60 uV was understated above 0.375 V.
     - Minor
     - The accuracy budget holds 2 x 60 uV of residue.
     - The model bench sweeps 161 DC levels over +-0.4 V at N = 64 with
       comparator offsets of 3.7 mV sigma and prints the largest v1, v2
       and residue: 58.4, 61.9 and 61.3 uV of residue at tt, ss_cold and
       ff_hot (``signoff sim``), slightly above 60 uV at the two extreme
       corners (design failure 7.3), within the accuracy budget's margin of
       180 uV.
   * - R9
     - done appeared only when the result changed, and the mode of a result
       was unknown.
     - Minor
     - done pulses once per conversion and result_n256 is loaded with the
       result.
     - tests/test_seq.py checks one done for every conversion and
       result_n256 over both modes in Icarus. The logic bench of the model
       expects exactly one done in every conversion, toggles mode at every
       offset from 4 cycles before to 4 cycles after a boundary in both
       directions, and checks result_n256 against the N that was used
       (1147 conversions checked, no mismatch).
   * - R10
     - The power row left out the sequencer.
     - Minor
     - The flow reports the sequencer power, and the locked goal
       total_power_uw adds it.
     - The flow bench prints the sequencer's power at typical from a
       simulation of the routed netlist with the flow's delays, 22.8 uW
       (``signoff sim``), and the goal total_power_uw adds it to
       convert64's 116.1 uW (CI), 138.9 uW against 300 uW. The logic alone
       is 2.8 uW above the 20 uW that the plan allows it (design failure
       8.1). tests/test_convert.py checks the
       power arithmetic with a known current.

2. Review of the first landing
==============================

The first landing built every block but finished no conversion on
transistors. Its review read the netlists, the benches and a CI log, reran
the noise bench with the virtual ground as its output, and profiled the
converter with ngspice's rusage. The table gives each of its findings with
the fix and the covering run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - L1
     - The whole converter simulated at 37 s of CPU per clock cycle, so no
       conversion finished in CI.
     - Serious
     - Lean StrongARM comparators reset together by the strobe's falling
       edge (25 MOS, was 47), a clock generator of single R C stages (52
       MOS, was 114), DAC element drivers of 12 MOS with a shared phase
       inverter (was 14), and the OTA1 CMFB clocked from p1 and p2s without
       its own phase generator. The drawn first integrator is simulated with
       the fingers of each device merged and the couplings between logic
       nets taken to ground (layout/extreduce.py), and the converter decks
       use KLU. A two-stage comparator of 19 MOS was built but not adopted
       (design failure 3.20).
     - ``make speed`` at tt (ten cycles after the reset, +0.3 V, N = 256).
       Before: 837 MOS, 37.07 s a cycle, 762 accepted time points a cycle,
       29.1% rejected, 4.20 iterations a point. Now, first integrator
       extracted: 569 MOS, 20.78 s a cycle, 679 accepted points, 27.8%
       rejected, 3.68 iterations a point, beside one other converter run.
       With trtol 1, which the converter decks now keep so that the runs
       do not stop (design failure 4.8): 30.88 s a cycle, 1290 accepted
       points, 26.8% rejected, 3.13 iterations a point, beside five other
       runs.
       The 7.06 s recorded earlier on the schematic was not reproduced
       (17.57 s on the same commit beside five to seven other runs, design
       failure 5.4). The bar of 8 s gave way to the bar of 1.0 million
       MOS evaluations a cycle of the next review (M1), where this
       landing's figures stand.
   * - L2
     - The noise bench referred the amplifier's noise through the
       continuous-time gain and counted it three times over.
     - Serious
     - int1_noise reads the PSD of v(vgp, vgn) in the phase-2
       configuration. The post script takes the wideband part as one
       sample, weights the flicker part with the conversion's transfer
       function, and adds kT/C and the virtual ground's current noise.
     - tests/test_noise_post.py: a white PSD against 0.07238 and 0.14606,
       and a 1/f PSD against a separately written time-domain sum (8.32 and
       9.76), each within 1%, and missing or garbled inputs. int1_noise at
       every corner in CI.
   * - L3, L9
     - The OTA1 flicker alone gave 17.0 uV at N = 256, above the 15 uV row.
     - Serious
     - Input pair 200u/1u (was 40u/1u), first-stage loads 4u/8u (was
       2u/4u), Cc 3.5 pF. int1_settle, int1_loop, int1_offset and
       sample_span were rerun with the new sizes.
     - int1_noise (schematic): 2.47, 2.41 and 2.57 uV/sqrt(Hz) at 1 Hz at
       v_g at tt, ss_cold and ff_hot (target 2.8), vn256 11.55, 10.96 and
       12.52 uV, vn64 19.92, 18.68 and 21.88 uV. The stretch row of 10 uV
       is still missed.
   * - L4
     - The converter stopped at 2.0 us at ss_cold with a timestep too small
       at vrefp.
     - Serious
     - The cause was in the first clock generator (design failure 4.6),
       which the lean one replaces.
     - convert64 at ss_cold in CI runs past 2 us, but its +0.3 V run stops
       at 35.55 us in the strobe window (design failure 4.7, open). The
       0 V and -0.3 V runs converted.
   * - L5
     - int2_settle gave 5.06% update error at ff_hot.
     - Minor
     - The bench clocked the OTA2 CMFB with the gated p2 and started from
       an operating point with the output common mode at 0.017 V (design
       failure 3.9). It now uses p2s and four more reset cycles.
     - int2_settle in ``make covering``: 199.25, 216.25 and 239.75 ns and
       0.98, 0.79 and 0.63% at ff_hot, tt and ss_cold.
   * - L6
     - The summing gain of 0.075 puts the comparator offset at 0.17 Delta.
     - Minor
     - Open. Comparator offsets far above the input pairs' 2 mV came from
       the reset and latch devices (design failure 3.15). The comparator now
       has an NMOS latch straight on the pair drains and a tail that turns
       off once it has decided (25 MOS).
     - comp_offset with 30 samples at tt: 3.70 mV sigma, against about
       2 mV. quant with 30 samples at tt (search +-0.75 Delta): worst
       threshold errors of 0.25 to 0.75 Delta in the 25 runs that finished,
       and 5 runs stop with a timestep too small (design failures 3.17 and
       3.18). A two-stage comparator of 19 MOS gave 3.32 mV sigma and
       finished all 30 quant runs, but was not adopted (design failure
       3.20). Listed in signoff/pending.
   * - L7
     - At 8 s a cycle one convert256 process is longer than the default
       30-minute bound.
     - Serious
     - convert64 sets ``minutes = 90``. convert256 is bounded at 60
       minutes, because at 31 s a cycle it cannot finish in CI.
     - The CI run on a clean clone of this landing took 60 min 35 s on 8 cores.
   * - L8
     - The device budget did not close.
     - Minor
     - Allowance of 530 MOS split by block.
     - ``make speed`` on the schematic before the last comparator change:
       comparators 184 (allowance 160), DAC drivers 96 (96), clock
       generator 48 (50), rest of int1 123 (125), int2, summing network and
       bias 96 (99), 547 in all. The final design has comparators of 25 MOS
       (200), a clock generator of 52 with the p1s buffer, and the extracted
       first integrator of 268 with its dummies, 616 in all.
   * - L10
     - White per-sample noise in the model would pass the 88 dB stretch row
       falsely.
     - Minor
     - The model adds a seeded 1/f sequence at v_g (40 poles from 0.5 Hz,
       two an octave) with S(1 Hz) from int1_noise.
     - The model bench prints the noise parts at N = 256 (``signoff
       sim``): at tt 6.49 uV wideband, 6.56 uV kT/C, 0.18 uV current and
       7.10 uV flicker, 11.65 uV in all, and the model's own spread over
       128 conversions at 0 V is 10.54 uV. sndr is 89.06, 89.29 and
       88.36 dB at tt, ss_cold and ff_hot, so the stretch row holds with
       the flicker term in.

3. Review of the model landing
==============================

The review of the model landing reran ``make speed`` on a quiet core,
profiled the running converter, took a histogram of its time points and ran
the same deck with looser tolerances. Its findings changed the simulation
budget of the plan, which now judges the converter by its MOS evaluations a
cycle. The table gives each finding with the fix and the covering run.
``make speed`` runs the +0.3 V deck at tt for ten cycles after the
integrator reset, and a burst is a window of the clock period in which the
accepted time points come less than 50 ps apart.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - M1
     - The converter cost 3.14 million MOS evaluations a cycle, so convert256
       did not finish within its bound in CI.
     - Serious
     - The clock generator lets p1s fall with clkd from one ramp and ends
       p2 and p2s in one gate (46 MOS, design failure 1.9). The comparator
       is a preamplifier into a latch of two inverters, 21 MOS, with one
       reset inverter shared by the eight in gincr_quant (design failure
       3.21). Looser tolerances hold with a time-step guard (M8).
     - ``make speed`` before (commit of the model landing): 569 MOS, 1290
       accepted points a cycle, 26.8% rejected, 3.13 iterations a point,
       3.14 million MOS evaluations, 8.73 s a cycle, nine bursts. With the
       new clock generator: 563 MOS, 2.80 million. With the new comparator
       as well: 533 MOS, 1165 points, 25.2% rejected, 3.09 iterations,
       2.56 million MOS evaluations, 7.44 s a cycle beside four other runs,
       eight bursts. With the decks' settings of M8 (commit 092da39, quiet
       machine): 533 MOS, 776.5 points, 23.7% rejected, 3.15 iterations,
       1.71 million MOS evaluations, 7.63 s a cycle, seven bursts. The bar of 1.0 million is missed and
       listed in signoff/pending (converter-speed). In CI on a clean clone of commit
       19b1c83, convert256 at tt gave -77726, 3 and +77729, 0.0193 mV
       against 0.5 mV, in 54.6 minutes, so row convert_typ is met, and its
       bound is now 70 minutes. In CI on a clean clone of commit 7c89af4,
       at the settings of M8, it gave -77728, 4 and +77729 (0.0309 mV) in
       52.1 minutes on a machine with a MOS evaluation about twice as
       costly.
   * - M2
     - The model's SNDR filled the DC lobe and saw nothing below 3.8 Hz.
     - Serious
     - sndr_db fits a sine plus DC by least squares over 7,813 conversions
       (2.0 s) and takes the residual as noise and distortion.
     - tests/test_model.py: white noise of known rms, a tone with a known
       harmonic, a drift inside the old DC lobe, a wrong frequency and
       garbled inputs. The model bench gives 87.77, 88.14 and 87.14 dB at
       tt, ss_cold and ff_hot (``signoff sim``), so row sndr holds and the
       stretch row of 88 dB is missed at tt and ff_hot.
   * - M3
     - sample_span took the cycle at -0.125 V as its zero.
     - Moderate
     - vzero is read at the end of the 0 V cycle.
     - Row span: 47.59 uV at ff, 1.08 V and 0 C (``signoff sim``, extracted,
       with the bias of M4), against 50 uV.
   * - M4
     - The integrator benches biased their amplifiers with ideal sinks.
     - Serious
     - Every integrator bench instantiates gincr_bias and takes ib1, ib2
       and vcmi from it (design failure 2.14).
     - Rows settle, offset, noise256, noise64, span, loop1, loop1_cm, loop2
       and loop2_cm at every corner, with the figures of design failure
       2.14, and the model's parameters from the same decks.
   * - M5
     - loop1 was judged without the extracted loads.
     - Moderate
     - int1_loop breaks the loops in the amplifier's schematic and carries
       the extracted capacitance of every net of the copy to ground
       (design failure 2.15).
     - Row loop1: 60.17 degrees at ff_hot in the reset configuration
       during p1, against 60, and 67.76 and 73.70 degrees at tt and
       ss_cold (``signoff sim``).
   * - M6
     - No run showed what an input beyond the span does.
     - Minor
     - The model clips each integrator at the swing of its block run and
       converts +-0.45, +-0.5 and +-0.6 V and then 0.1 V at N = 64.
     - The model bench at tt: +-7031 at +-0.45 V, +-7812 (full scale) at
       +-0.5 and +-0.6 V, and 1562 at 0.1 V afterwards, the code of 0.1 V
       (``signoff sim``, datasheet section 2).
   * - M7
     - The budget of 300 points a cycle had no measured way to reach it.
     - Serious
     - The plan's table gives the known levers apart from the bar.
     - ``make speed`` prints the bursts. Seven remain at the settings of
       the converter decks (commit 092da39): p2 falling and p1 rising (81
       and 55 points a cycle), p1 falling (37), p1d falling with the
       strobe rising and the comparators' decision (46), clkd rising with
       the strobe and p1s falling (56), sel (28) and p2 rising (51).
   * - M8
     - A convergence study at tt alone accepts settings that stop CI.
     - Serious
     - The converter decks run at reltol 5e-4 with a time-step breakpoint
       every 2 ns from 510 to 560 ns into each cycle, where every looser
       setting without it stopped (design failures 4.9 and 5.8).
     - ``make stops``: all four seeds run 300 cycles at ff_hot with no
       stop. ``signoff sim`` at the decks' settings: convert64 gives the
       codes of the reference settings at tt, ss_cold and ff_hot (-4687, 0
       and +4687 at tt), and convert256 at tt -77728, 4 and +77729
       (design failure 5.8).
   * - M9
     - The CPU goal and the 2-core claim did not hold.
     - Serious
     - None yet. At 1.71 million MOS evaluations a cycle CI takes 312
       minutes of CPU where a MOS evaluation costs about 5.8 us, so a
       2-core machine cannot run it within 120 minutes.
     - CI on a clean clone of commit 19b1c83 took 77 min 5 s on 8 cores and
       343 minutes of CPU (user plus system of ``time bash .ci/run``), and on
       commit 62908a4 73 min 23 s and 327 minutes (SIGNOFF PASS). On
       commit 7c89af4, with the model in Verilator and the settings of M8,
       58 min 32 s and 312 minutes (SIGNOFF PASS) on a machine with a MOS
       evaluation about twice as costly.
   * - M10
     - Seconds a cycle change with the machine's load.
     - Moderate
     - ``make speed`` prints the MOS evaluations a cycle, which do not.
     - tests/test_speed.py checks the count and the bursts on time points
       with known answers.
   * - M11
     - sel cannot share the clkd burst.
     - Moderate
     - sel keeps its own burst, 5 ns after clkd, and p1s falls with clkd.
     - ``make speed``: the clkd burst at 528.5 ns and the sel burst at
       533.8 ns, and clkgen at every corner (p1s falls 0.82 to 1.78 ns
       after clkd rises).
   * - M12
     - Reading result at done's rising edge can capture the previous code.
     - Minor
     - The port tables and datasheet section 3 say to read it at done's
       falling edge.
     - tests/test_seq.py (RTL): result holds from each load to the next.

4. Crossed corners
==================

Each block's shortest benches were run once outside CI, by ``make
crossed``, at corners where the specification's ranges cross: slow process
at 0 C with 1.32 V (ss_0c_1v32) and at 70 C with 1.08 V (ss_70c_1v08), fast
process at 70 C with 1.08 V (ff_70c_1v08) and at 0 C with 1.32 V
(ff_0c_1v32), and passives against transistors (ss MOS at 1.08 V and 0 C
with the best-case resistors and capacitors, ss_cold_bcs, and ff MOS at
1.32 V and 70 C with the worst case, ff_hot_wcs). The locked corners stay as
they are. The table gives the worst figure of the six with its corner.

.. list-table::
   :header-rows: 1
   :widths: 16 30 22 32

   * - Bench
     - Worst figure
     - Corner
     - What failed first, and the fix
   * - bias_start
     - start-up 4.15 us (limit 10), vcmi 0.285 to 0.321 V
     - ss_70c_1v08
     - Nothing.
   * - clkgen
     - phase-2 to phase-1 gap 2.81 ns, p2 held below 1.8 mV in reset,
       strobe high at least 20.2 ns, 16.5 uW, for the clock generator of
       design failure 1.9 (2.32 ns, 1.3 mV, 18.0 ns and 18.9 uW before)
     - ff_70c_1v08, ss_70c_1v08, ff_0c_1v32, ff_hot_wcs
     - p2 pulsed in the reset cycle at ff_70c_1v08 and ff_0c_1v32, because
       the bench raised int_rst after p2 rose there (fixed in the bench). The
       gap was 1.33 ns at ss_cold_bcs, where the R C delays are short and the
       gates slow, so the p1 delay resistor was lengthened.
   * - comp
     - decision on 1 mV in 5.52 ns (limit 10), 0.65 uW
     - ss_70c_1v08, ff_hot_wcs
     - Nothing.
   * - int2_settle
     - 263.25 ns, 0.94% update error (1% in 350 ns)
     - ss_70c_1v08, ff_hot_wcs
     - Nothing.
   * - int2_loop
     - phase margin 67.7 deg, common-mode 116.9 deg
     - ff_70c_1v08, ff_0c_1v32
     - The operating point at ss_70c_1v08 found no solution. The bench now
       starts it near the settled outputs (a nodeset), which leaves the
       figures of the locked corners unchanged.
   * - int1_settle
     - 270.7 ns on the layout (limit 350)
     - ff_70c_1v08
     - Nothing.
   * - int1_loop
     - phase margin 63.7 deg (limit 60), common-mode 88.8 deg (limit 45)
     - ss_0c_1v32, ss_cold_bcs
     - Nothing.
   * - quant
     - thresholds within 0.05 Delta
     - all six
     - With the comparator of 25 MOS the outer threshold lay 0.15 Delta from
       its target at ff_hot_wcs, one step of the search beyond the aim of
       0.1 Delta. The comparator of 21 MOS (design failure 3.21) meets it.

The runs are those of ``make crossed`` (``signoff sim build/crossed/gincr.toml
BENCH`` at the six corners) on the design of this landing, with the first
integrator taken from its layout. The comp and quant rows come from the same
runs of those two benches with the comparator of 21 MOS.
