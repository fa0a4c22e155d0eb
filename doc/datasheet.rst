===============================
gincr incremental ADC datasheet
===============================

1. Description
==============

gincr is a second-order incremental ADC for the ECG and EEG channel of a
wearable patch on IHP SG13G2. Each conversion resets both integrators, runs
N = 64 or N = 256 periods of a 1 MHz clock through a feed-forward loop with a
9-level quantizer, and returns the double-accumulated sum of the quantizer
codes as an 18-bit signed result. The first integrator's 8-element bipolar
capacitor DAC is linearised by Smart-DEM, which runs in the sequencer beside
the double accumulator.

The IP is built from sg13_lv MOS devices, cap_cmim capacitors and rppd
resistors and runs from 1.08 to 1.32 V at 0 to 70 C. Every node that a switch
touches sits at vcmi (about 0.3 V) or is passed by a bootstrapped NMOS, so the
switches pass the whole input span at 1.08 V and 0 C. The first integrator
and its common-centroid DAC array are drawn. The other blocks are
schematics with estimated wire loads, and the sequencer goes through the
kit's stock OpenROAD flow.

2. Ports
========

The IP has the following ports. The DAC and the quantizer ladder take their
references on separate pins, so the ladder's current never flows through the
DAC's source impedance.

================== =========== ===================================================
Port               Direction   Function
================== =========== ===================================================
vdd, vss           supply      1.08 to 1.32 V
vinp, vinn         analog in   input, 0.6 V common mode, +-0.4 V differential span
vrefp, vrefn       analog in   DAC reference, 0.85 V and 0.35 V, decoupled, source
                               of at most 50 ohm
vrefp_q, vrefn_q   analog in   ladder reference, the same levels
clk                digital in  1 MHz, 50% duty
rst_n              digital in  reset, low active, asserted asynchronously,
                               released in step with clkd
mode               digital in  0 selects N = 64, 1 selects N = 256, sampled as
                               each conversion starts
done               digital out high for one clkd period once per conversion.
                               The clkd edge that raises it loads result and
                               result_n256, which may change after done rises,
                               so read them at the falling edge of done
result[17:0]       digital out signed conversion code, held until the next done
result_n256        digital out the mode that produced result
================== =========== ===================================================

A code converts to the differential input as x = result Vref / (4 M), where
Vref = vrefp - vrefn and M = (N - 1)(N - 2) / 2. Inputs beyond the span clamp
at full scale.

The model bench shows the clamp (``signoff sim signoff/gincr.toml model`` at
tt, its over-range run at N = 64 with noise and mismatch off). In the model
each integrator's output is limited to the swing that its block run reaches
when it is stepped past its range, 1.18 V differential for the first and
1.20 V for the second at tt. The run converts the inputs below in this order.

========== ========== ==========
Input      Code       Read as
========== ========== ==========
+0.45 V    +7031      +450.0 mV
-0.45 V    -7031      -450.0 mV
+0.5 V     +7812      +500.0 mV
-0.5 V     -7812      -500.0 mV
+0.6 V     +7812      +500.0 mV
-0.6 V     -7812      -500.0 mV
+0.1 V     +1562      +99.97 mV
========== ========== ==========

Inputs convert linearly up to the DAC's full scale of 0.5 V, and beyond it the
code holds at full scale. Both integrators are reset as each conversion
starts, so the 0.1 V conversion that follows -0.6 V gives the code of the
ideal transfer. No transistor run covers over-range inputs.

3. Timing
=========

The clock generator derives every phase from clk. The table gives the edges
at tt, measured by the clkgen bench on the schematic (``signoff sim``). The
slow corner (ss_cold) moves the clkd rise to 537.2 ns and the p2 rise to
574.6 ns. clkd falls as p1d rises at the start of the next cycle, and p1s is
its complement, so the summing inputs stay connected until the sequencer has
registered cmp.

======== ========= ========= =====================================================
Phase    Rises     Falls     Use
======== ========= ========= =====================================================
p1       8.5 ns    502.3 ns  bottom plates to vcmi, second integrator samples v1
p1d      8.5 ns    504.5 ns  first integrator's left plates to the input
p1s      10.4 ns   530.6 ns  summing inputs held until the decision is latched
strobe   506.6 ns  531.5 ns  comparators evaluate, reset together as it falls
clkd     529.5 ns  1009.5 ns sequencer clock, registers cmp and presents sel
p2       558.5 ns  1002.2 ns charge transfer, held off while int_rst is high
p2d      561.5 ns  1004.8 ns DAC references, held off while int_rst is high
======== ========= ========= =====================================================

The sequencer ranks the DAC weights one cycle ahead, so the only path from
clkd to sel is a compare of the registered code against registered ranks. The
flow gives 3.17 ns for it at the slow corner with a 5% derate (``flow``
bench, ``signoff sim``), within the 29 ns between clkd and p2 at tt, and the
transistor runs carry 5 ns on the sequencer's output bridge. The integrator
reset (int_rst) is high from the clkd edge of cycle N to that of cycle 1,
with no transfer in that phase 2, so the first code is the quantized input.
done rises at the clkd edge that ends cycle N - 2. The same edge loads
result and result_n256, which may change after done rises, so read them at
the falling edge of done. They hold until the next done rises.

4. Operating modes
==================

Both modes run the same circuit at the same clock, so the supply current is
the same. The table gives the figures of each mode. Noise is an estimate from
.noise of the extracted first integrator plus kT/C, since ngspice has no
periodic noise analysis, at the worst of the three corners.

=============================== ============== ==============
Figure                          N = 64         N = 256
=============================== ============== ==============
Conversion rate                 15.6 kS/s      3.906 kS/s
LSB                             64.0 uV        3.86 uV
Full scale                      +-7812         +-129540
Input noise, estimate (ff_hot)  21.86 uV rms   12.51 uV rms
Model noise at 0 V (tt)         not run        10.37 uV rms
Transistor power (tt)           116.2 uW       116.2 uW
Sequencer power (flow, typ)     22.8 uW        22.8 uW
=============================== ============== ==============

The transistor power is that of convert64 and convert256 at 1.2 V and 27 C
in CI, without
the reference and ladder currents. ngspice sees no current in the
sequencer, whose power comes from the flow. The flow bench simulates the
routed netlist with the flow's typical delays inside the real-number model
over 18 conversions in both modes and reads the activity back into OpenSTA
(22.8 uW, glitches included). With cmp toggling at half the clock rate and
the activity propagated by OpenSTA instead, it gives 29.5 uW. The total of
139.0 uW meets the limit of 300 uW. The sequencer is 2.8 uW above the 20 uW
that the architecture allows for the logic (design failure 8.1).

5. Performance
==============

The table gives every row of the specification with its figure, the corner
that gave the worst value, the source and the run. "CI" is ``signoff run
signoff/gincr.toml`` in ``.ci/run`` on a clean clone. "signoff sim" is the
bench run alone at each corner on this landing's commit. "Extracted" means
the first integrator's Magic extraction (capacitance only), reduced as
described in Section 7. Every integrator bench takes its bias currents and
vcmi from gincr_bias. The loop benches break the loops in the amplifier's
schematic and load each of its nets with the capacitance that the
extraction gives that net.

============================ ============ =============== ======== ============ ====
Row                          Limit        Figure          Corner   Source       Run
============================ ============ =============== ======== ============ ====
convert_typ, N = 256         <= 0.5 mV    0.0309 mV       tt       extracted    CI
convert, N = 64              <= 0.5 mV    0.0768 mV       ss_cold  extracted    CI
power                        <= 300 uW    116.2 uW        tt       extracted    CI
offset, 30 samples           <= 4 mV      0.975 mV        tt       extracted    CI
noise256                     <= 15 uV     12.51 uV        ff_hot   extracted,   CI
                                                                   estimate
noise64                      <= 30 uV     21.86 uV        ff_hot   extracted,   CI
                                                                   estimate
settle, 0.1% of a DAC step   <= 350 ns    283.0 ns        ss_cold  extracted    CI
span at 1.08 V and 0 C       <= 50 uV     47.59 uV        ff       extracted    CI
loop1                        >= 60 deg    60.17 deg       ff_hot   schematic,   CI
                                                                   extracted
                                                                   loads
loop1_cm                     >= 45 deg    97.56 deg       ss_cold  schematic,   CI
                                                                   extracted
                                                                   loads
loop2                        >= 60 deg    73.39 deg       ss_cold  schematic    CI
loop2_cm                     >= 45 deg    118.2 deg       tt       schematic    CI
startup                      <= 10 us     3.85 us         ss_cold  schematic    CI
sndr, N = 256                >= 80 dB     87.15 dB        ff_hot   model        CI
inl, N = 256                 <= 30 uV     2.01 uV         ff_hot   model        CI
agree, N = 64                <= 0.3 mV    0.128 mV        ff_hot   model and    CI
                                                                   transistors
logic                        0            0               none     model, RTL   CI
logic_checked                >= 1000      1147            none     model, RTL   CI
logic_reset                  0            0               none     RTL          CI
flow_violations              0            0               none     flow         CI
setup_slack, 5% derate       >= 0 ns      16.78 ns        slow     flow         CI
hold_slack, 5% derate        >= 0 ns      0.108 ns        fast     flow         CI
noise256_stretch             <= 10 uV     12.51 uV,       ff_hot   extracted,   CI
                                          missed                   estimate
sndr_stretch                 >= 88 dB     87.15 dB,       ff_hot   model        CI
                                          missed
============================ ============ =============== ======== ============ ====

Every figure comes from one CI run on a clean clone of commit 7c89af4, which
holds the circuits, benches, model and simulator settings of this landing
(58.5 minutes on 8 cores). convert256 gives codes of -77728, 4 and +77729 at
tt and 116.3 uW. convert64 gives -4687, 0 and +4687 at tt, -4687, 0 and +4686
at ss_cold and -4688, 0 and +4688 at ff_hot (0.0128, 0.0768 and 0.0512 mV),
and the model's codes differ by at most two LSB (0, 0.064 and 0.128 mV).
The converter decks run at reltol 5e-4, trtol 1 and a 20 ns step, with a
time-step breakpoint every 2 ns from 510 to 560 ns into each cycle, since
looser settings without it stopped the simulation at the clkd edge (design
failures 4.9 and 5.8).

The model's figures take their parameters from block runs at the same
corner: the first and second integrators' transients (gain, leakage,
settling error, offset), the quantizer bench (thresholds), the summing
capacitors of the netlist and int1_noise (white and 1/f noise at the
virtual ground). Its SNDR uses 7813 conversions (2.0 s) of a 0.4 V peak
sine at 195.3 Hz with 0.2% sigma of fixed-seed element mismatch and noise
on. A sine at that frequency plus DC is fitted by least squares, and the
mean square of what remains is the noise and distortion, so the flicker
noise down to 0.5 Hz, the lower edge of the noise estimate, is counted. The
model runs in Verilator. The model bench took 160 s at tt, 113 s of it in
the block runs (``signoff sim signoff/gincr.toml model --corner tt``,
beside other ngspice runs).

6. Linearity
============

Smart-DEM gives each DAC element the same accumulated weight within a
conversion, so element mismatch leaves almost no trace in the result. The
model's DC INL over 64 levels across +-0.4 V at N = 256, with the same 0.2%
element mismatch and noise off, is given below for Smart-DEM and for a fixed
selection of the first p elements.

=========== ============ ==================
Corner      Smart-DEM    Fixed selection
=========== ============ ==================
tt          1.95 uV      243.1 uV
ss_cold     1.98 uV      233.2 uV
ff_hot      2.01 uV      299.0 uV
=========== ============ ==================

The figures come from the model bench at each corner in the CI run of
section 5. The plots below are from its run at tt, drawn by
``make model-plots`` with doc/model_plots.py.

.. image:: model_inl.png

.. image:: model_spectrum.png

The largest residue over a sweep of 161 DC levels at N = 64 with comparator
offsets of 3.7 mV sigma is 66.0 uV at tt, 61.1 uV at ss_cold and 68.3 uV at
ff_hot (model bench, CI), against the
60 uV that the accuracy budget holds for each of the two residues that the
conversion rows subtract (design failure 7.3).

7. Area
=======

The drawn first integrator measures 112,877 um2 (``signoff run
signoff/gincr_int1.toml`` in CI). Its devices alone take 15,913 um2, so the
drawn block is 7.1 times its device area, most of it the ring of dummy
capacitors and the spacing of the common-centroid array. The undrawn analog
blocks hold 25,721 um2 of devices (doc/area_estimate.py on the schematics).
The table gives the estimate for each block at the same ratio.

================= ============= ================
Block             Devices       Estimate
================= ============= ================
gincr_int1        15,913 um2    112,877 um2 drawn
gincr_int2        2,820 um2     20,000 um2
gincr_sum         2,425 um2     17,200 um2
gincr_quant       14,722 um2    104,500 um2
gincr_clkgen      1,125 um2     8,000 um2
gincr_bias        4,629 um2     32,800 um2
sequencer         31,899 um2    101,200 um2 die
                  of cells      (flow, 40%)
Total                           about 0.40 mm2
================= ============= ================

The sequencer's die is that of the flow at 40% core utilisation, 318 um
square (the flow bench in CI).

8. Open items
=============

The converter costs 1.71 million MOS evaluations a cycle at tt (``make
speed``, design failure 5.8) against the plan's bar of 1.0 million, so CI
cannot run on a 2-core machine within its time. The comparator's offset is 2.99 mV sigma
(comp_offset at tt, 30 samples) against about 2 mV, the second
integrator's input common mode drifts to 23.5 mV below vcmi by cycle 3 at
ss_cold (convert64 in CI), and the sequencer's power is 2.8 uW above its
budget. The first three are listed with their attempts in
``signoff/pending``, and all four in the design failures.
