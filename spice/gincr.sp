* ------------------------------------------------------------------------------
* gincr.sp  Top level of the gincr incremental converter
* ------------------------------------------------------------------------------
* The sequencer runs in d_cosim, so this file holds $ROOT, which the deck
* reader replaces with the project root.

* ------------------------------------------------------------------------------
* Sequencer delay
* ------------------------------------------------------------------------------
* Clock-to-sel delay expected from the flow at the slow corner: clock tree
* about 1 ns, clock to Q 0.45 ns, rank compare 1.2 ns and output buffer
* 0.3 ns in the kit's 1.08 V, 125 C cells, rounded up with margin. The
* sequencer's outputs carry it, so every transistor run sees the late sel.
.param seq_delay = 5n

.subckt gincr vinp vinn vrefp vrefn vrefp_q vrefn_q clk rst_n mode done result_n256
+ r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 vdd vss

* ------------------------------------------------------------------------------
* Bias and clocks
* ------------------------------------------------------------------------------
xbias  ib1 ib2 vcmi vdd vss gincr_bias
xclk   clk int_rst p1 p1d p1s strobe clkd p2 p2d p2s vdd vss gincr_clkgen

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------
xint1  vinp vinn vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+      p1 p1d p2 p2d p2s int_rst v1p v1n vcmi ib1 vdd vss gincr_int1
xint2  v1p v1n p1 p2 p2s int_rst v2p v2n vcmi ib2 vdd vss gincr_int2
xsum   vinp vinn v1p v1n v2p v2n p1s p2s sump sumn vrefn_q vcmi vdd vss gincr_sum

* ------------------------------------------------------------------------------
* Quantizer
* ------------------------------------------------------------------------------
xquant sump sumn vrefp_q vrefn_q strobe cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7
+      vdd vss gincr_quant

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
abin [clkd rst_n mode cmp7 cmp6 cmp5 cmp4 cmp3 cmp2 cmp1 cmp0]
+    [d_clkd d_rst_n d_mode d_cmp7 d_cmp6 d_cmp5 d_cmp4 d_cmp3 d_cmp2 d_cmp1 d_cmp0] seq_in
aseq [d_clkd d_rst_n d_mode d_cmp7 d_cmp6 d_cmp5 d_cmp4 d_cmp3 d_cmp2 d_cmp1 d_cmp0]
+    [d_int_rst d_done d_n256 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+     d_r17 d_r16 d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4
+     d_r3 d_r2 d_r1 d_r0] seq_core
aout [d_int_rst d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+    [int_rst sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0] seq_out
ares [d_done d_n256 d_r17 d_r16 d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7
+     d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0]
+    [done result_n256 r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]
+    seq_out

.model seq_in   adc_bridge(in_low = {0.35*vdd} in_high = {0.65*vdd} rise_delay = 100p fall_delay = 100p)
.model seq_core d_cosim(simulation = "$ROOT/build/seq/gincr_seq_wrap.so" delay = {seq_delay})
.model seq_out  dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 500p t_fall = 500p)

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_sel0 sel0 0 5f
cw_sel1 sel1 0 5f
cw_sel2 sel2 0 5f
cw_sel3 sel3 0 5f
cw_sel4 sel4 0 5f
cw_sel5 sel5 0 5f
cw_sel6 sel6 0 5f
cw_sel7 sel7 0 5f
cw_rst  int_rst 0 20f
.ends gincr
