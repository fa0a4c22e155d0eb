# gincr

gincr is a second-order incremental ADC for the ECG and EEG channel of a wearable patch on IHP SG13G2. A feed-forward loop with a 9-level quantizer runs N = 64 or N = 256 clock periods per conversion at 1 MHz and returns the double-accumulated sum of its codes, an 18-bit signed result. The 8-element bipolar capacitor DAC of the first integrator is linearised by Smart-DEM, which runs with the double accumulator in a SystemVerilog sequencer. Both integrators are reset as each conversion starts.

```
   vinp/vinn --+-----------------------------------------------+ x
               |                                               |
        +------v-------+  v1   +--------------+  v2            |
        | gincr_int1   +---+-->| gincr_int2   +---+            |
        | 8+8 Cu, DAC  |   |   | OTA2         |   |            |
        | OTA1, CMFB   |   |   +--------------+   |            |
        +------^-------+   |4              2      |            |1
               | sel[7:0]  +---------->+----------v------------v-+
               |                       | gincr_sum  y = x+4v1+2v2|
        +------+-------+  cmp[7:0]     +-----------+-------------+
 clk -->| sequencer    |<----------- gincr_quant: 8 x gincr_comp, gincr_ladder
 rst_n >| Smart-DEM,   |
 mode ->| double acc.  +--> done, result[17:0], result_n256
        +--------------+
 gincr_clkgen: p1, p1d, p1s, strobe, clkd, p2, p2d, p2s    gincr_bias: currents, vcmi, start-up
```

## 1. Results

The table below follows the datasheet (doc/datasheet.rst), which gives the timing, both modes, the area and the model's INL with fixed element selection. The first integrator is drawn, and every bench that instantiates it simulates its extracted netlist (capacitance only, with the fingers of each device merged and the couplings between logic nets taken to ground by layout/extreduce.py). int1_loop breaks the loops inside OTA1 and therefore instantiates the amplifier's schematic. The other blocks are schematics with estimated wire loads. Noise figures are estimates from .noise, since ngspice has no periodic noise analysis.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| convert_typ, N = 256 error at +-0.3 V | at most 0.5 mV | 0.0309 mV (codes -77728, 4 and +77729) | tt | extracted | CI |
| convert, N = 64 error at +-0.3 V | at most 0.5 mV | 0.0768 mV (0.0128 at tt, 0.0512 at ff_hot) | ss_cold (worst) | extracted | CI |
| power at 1.2 V, 27 C | at most 300 uW | 116.2 uW | tt | extracted | CI |
| offset, 30 mismatch samples | at most 4 mV | 0.975 mV (worst sample), transistor and capacitor mismatch | tt | extracted | CI |
| noise256 | at most 15 uV | 12.51 uV | ff_hot (worst) | extracted, estimate | CI |
| noise64 | at most 30 uV | 21.86 uV | ff_hot (worst) | extracted, estimate | CI |
| settle, 0.1% of a full DAC step | at most 350 ns | 283.0 ns | ss_cold (worst) | extracted | CI |
| span, sampled-voltage error at 1.08 V, 0 C | at most 50 uV | 47.59 uV | ff process (worst) | extracted | CI |
| loop1, OTA1 phase margin | at least 60 deg | 60.17 deg | ff_hot (worst) | OTA1 schematic with the extracted net loads | CI |
| loop1_cm, OTA1 common-mode phase margin | at least 45 deg | 97.56 deg | ss_cold (worst) | OTA1 schematic with the extracted net loads | CI |
| loop2, OTA2 phase margin | at least 60 deg | 73.39 deg | ss_cold (worst) | schematic | CI |
| loop2_cm, OTA2 common-mode phase margin | at least 45 deg | 118.2 deg | tt (worst) | schematic | CI |
| startup, bias after a supply ramp | at most 10 us | 3.85 us | ss_cold (worst) | schematic | CI |
| sndr, N = 256, 0.2% element mismatch, noise on | at least 80 dB | 87.15 dB | ff_hot (worst) | model | CI |
| inl, N = 256, 0.2% element mismatch, Smart-DEM | at most 30 uV | 2.01 uV | ff_hot (worst) | model | CI |
| agree, model against transistors at N = 64 | at most 0.3 mV | 0.128 mV (0 mV at tt, 0.064 mV at ss_cold) | ff_hot | model and extracted | CI |
| logic, mismatches against the ideal Smart-DEM and double accumulator | 0 | 0 | no corner | model and RTL in Icarus | CI |
| logic_checked, conversion codes checked | at least 1000 | 1147 | no corner | model and RTL in Icarus | CI |
| logic_reset, unknown output bits after reset | 0 | 0 | no corner | RTL in Icarus | CI |
| flow_violations | 0 | 0 | no corner | flow | CI |
| setup_slack, 5% derate | at least 0 ns | 16.78 ns | slow | flow | CI |
| hold_slack, 5% derate | at least 0 ns | 0.108 ns | fast | flow | CI |
| logic_power (stretch, no limit) | | 22.8 uW, from a simulation of the routed netlist | typical | flow | CI |
| total_power_uw (goal) | at most 300 uW | 139.0 uW | tt and typical | extracted and flow | CI |
| noise256_stretch | at most 10 uV | 12.51 uV, missed | ff_hot | extracted, estimate | CI |
| sndr_stretch | at least 88 dB | 87.15 dB, missed at tt and ff_hot | ff_hot | model | CI |

"CI" is `signoff run signoff/gincr.toml` in `.ci/run` on a clean clone of commit 7c89af4 with the locked limits beside it, which has the circuits, benches, model and simulator settings of this landing. It gave SIGNOFF PASS for both configurations in 58 min 32 s on 8 cores and 312 minutes of CPU (user plus system of `time bash .ci/run`), on a machine where one MOS evaluation costs about 5.8 us (`make speed` there at the earlier settings: 14.94 s a cycle for 2.56 million). convert256 took 52.1 minutes, each model bench about 6.5 minutes and the three planted faults 4.6 minutes. Every row was met and all three faults were caught. The drawn first integrator is also signed off on its own by `signoff run signoff/gincr_int1.toml` (kind analog), which gave SIGNOFF PASS in the same run: no DRC error, an LVS match, settling of at most 287.9 ns on Magic's extraction, 112,877 um2, and the planted layout fault caught. Block figures outside the locked rows, such as the quantizer thresholds, the comparator's decision time and its hysteresis, are printed by `make covering`. The crossed corners of `make crossed` are recorded in the design review.

The layout of the first integrator, drawn by `make layout` and pictured by `make layout-png`, is shown below.

![gincr_int1 layout](doc/gincr_int1_layout.png)

Only `SIGNOFF PASS` from `signoff run` is signed off. A row that is unmet, or not built yet, stands in `signoff/pending` with its reason, and CI prints that list.

## 2. Ports

The IP has the following ports.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | analog in | input, 0.6 V common mode, +-0.4 V differential span |
| vrefp, vrefn | analog in | DAC reference, 0.85 V and 0.35 V, decoupled, source at most 50 ohm |
| vrefp_q, vrefn_q | analog in | quantizer ladder reference, the same levels |
| clk | digital in | 1 MHz, 50% duty |
| rst_n | digital in | reset, low active, asynchronous assertion, release synchronised to clkd |
| mode | digital in | 0 selects N = 64, 1 selects N = 256, sampled at the start of each conversion |
| done | digital out | high for one clkd period once per conversion. The clkd edge that raises it loads result and result_n256, which may change after done rises, so read them at the falling edge of done |
| result[17:0] | digital out | signed conversion code, held until the next done |
| result_n256 | digital out | the mode that produced result |

A code converts to volts as x = result Vref / (4 M), with M = (N-1)(N-2)/2, which is 1953 at N = 64 and 32385 at N = 256 (LSB of 64.0 uV and 3.86 uV).

## 3. Files

| Path | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block, the parents gincr_quant and gincr |
| rtl/ | sequencer and its d_cosim wrapper |
| model/ | real-number SystemVerilog model, its stimulus harness and the model bench script |
| flow/ | stock OpenROAD flow of the sequencer: settings, constraints, timing script and figures |
| layout/ | Magic Tcl script of the drawn first integrator, and the reduction of its extraction that the converter benches simulate |
| benches/ | ngspice decks, the conversion, speed, stop-deck and noise scripts, the crossed corners, the logic testbenches and their script |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | tests of the measurement scripts, the model and the sequencer, planted faults |
| doc/ | design review, design failures, the layout picture and its script |

## 4. Use

`signoff` (the project's sign-off command on the chip machine) is required, together with ngspice with d_cosim, Verilator, Icarus Verilog, Magic and OpenROAD-flow-scripts (found through `FLOW_HOME`). Only its last line `SIGNOFF PASS` means signed off.

Convert -0.3, 0 and +0.3 V on transistors at the typical corner and N = 64, three ngspice processes side by side, with the first integrator extracted (11.6 minutes in `make study` on three cores beside other runs), or at N = 256 (52.1 minutes in CI):

    make convert
    make convert N=256

Run the tests, the covering block benches and the whole sign-off, as CI does:

    make ci

`make speed` simulates ten cycles of the converter at tt and prints the seconds a cycle, the MOS count by block, the accepted and rejected time points, the Newton iterations, the MOS evaluations a cycle and the bursts of time points within the clock period. `make study` converts at N = 64 and tt with the converter decks' simulator settings and with the reference settings side by side, and `make stops` runs the reduced deck of the clock generator, summing network, quantizer and bias for 300 cycles at ff_hot on four seeds. `make crossed` runs each block's shortest benches at the crossed corners.

`make flow` takes the sequencer through the kit's stock OpenROAD flow into build/flow, times the routed layout at the slow and fast corners with a 5% derate, and prints the violations, the worst slacks, the power at typical and the clock-to-sel delay (about 11 minutes on 3 cores). `make model-plots` draws the datasheet's spectrum and INL plots from the model bench at tt.

## 5. Model

model/gincr_model.sv is a real-number model of the loop of Section 1 around the unchanged sequencer rtl/gincr_seq.sv, which it clocks at clkd, rising 530 ns after each rising clk edge and falling 10 ns after the next one, as in the transistor circuit. Each cycle it samples x at the end of p1, compares y = x + 4 v1 + 2 v2 with the eight thresholds at the strobe and, in p2, moves both integrators by their gains with leakage, settling error and offset, or clears them while int_rst is high. The DAC elements carry a fixed-seed error of 0.2% sigma, and the noise is white per sample plus a seeded 1/f sequence at the virtual ground (40 poles from 0.5 Hz, two an octave). With no figure file it runs on nominal figures. The model bench (`signoff sim signoff/gincr.toml model --corner tt`) first simulates the blocks at the corner, two ngspice runs at a time, and takes the model's figures from them as the table below lists. It runs the model's records in Verilator, which wrote the same output as Icarus, where the logic and flow benches run it, on the test of tests/test_model.py.

| Figure | Block run |
|---|---|
| int1_gain, int1_leak, int1_offset | int1 transient on the extracted block, eleven transfers (d = -4, 0, +4), least-squares fit of v1 after each transfer |
| int1_settle_error | the same run, settling of a full DAC step to 0.1%, taken as a single pole to the end of p2 |
| int2_gain, int2_leak, int2_offset, int2_settle_error | int2 transient (int2_settle deck with v1 of +-0.15 V and 0), the same fit, settling to 1% |
| sum_v1, sum_v2 | capacitor areas of gincr_sum in the netlist at the corner |
| threshold_1 to threshold_8 | quant deck, thresholds through the summing network referred to x |
| noise_white, flicker_1hz | int1_noise deck and benches/noise_post.py, an estimate from .noise plus kT/C |

The bench prints the following figures, all from the model.

| Figure | Conditions |
|---|---|
| sndr_db | N = 256, 7813 conversions (2.0 s) of a 0.4 V peak sine at 195.3 Hz (one twentieth of the conversion rate), mismatch and noise on, noise and distortion from the residual of a least-squares fit of the sine plus DC |
| inl_uv, inl_fixed_uv | N = 256, 64 levels across +-0.4 V, noise off, least-squares line removed, Smart-DEM and thermometer selection of the first p elements |
| noise256_*_uv, model_noise256_uv | noise estimate parts at N = 256, and the spread of 128 model conversions at 0 V |
| v1_peak_mv, v2_peak_mv, residue_uv | N = 64, 161 DC levels across +-0.4 V, comparator offsets drawn with 3.7 mV sigma at the comparator, noise and mismatch off |
| over_*_code, over_*_mv | N = 64, +-0.45, +-0.5 and +-0.6 V and then 0.1 V, each integrator clipped at the swing of its block run, noise and mismatch off |

`python3 model/model.py dc 64 X ...`, run inside a command bench, makes the same block runs and prints one model code for each DC input X (V) at N = 64, with noise and mismatch off as in the transistor runs.
