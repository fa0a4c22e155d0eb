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

The table below gives every row of the specification with its latest figure. Each figure names the run that made it. All transistor figures come from the schematic with estimated wire loads, since no block is drawn yet. RESULTS_TABLE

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
| done | digital out | high for one clkd period once per conversion, when result is loaded |
| result[17:0] | digital out | signed conversion code, held until the next done |
| result_n256 | digital out | the mode that produced result |

A code converts to volts as x = result Vref / (4 M), with M = (N-1)(N-2)/2, which is 1953 at N = 64 and 32385 at N = 256 (LSB of 64.0 uV and 3.86 uV).

## 3. Files

| Path | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block, the parents gincr_quant and gincr |
| rtl/ | sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, the conversion bench and the noise post script |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the measurement scripts and the sequencer, planted faults |
| doc/ | design review table and design failures |

## 4. Use

`signoff` (the project's sign-off command on the chip machine) is required, together with ngspice with d_cosim, Verilator and Icarus Verilog. Only its last line `SIGNOFF PASS` means signed off.

Convert -0.3, 0 and +0.3 V at the typical corner and N = 256:

    make seq && signoff sim signoff/gincr.toml convert256 --corner tt

Run the tests and the whole sign-off, as CI does:

    make ci
