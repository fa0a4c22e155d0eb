gincr sequencer through d_cosim
* ------------------------------------------------------------------------------
* seq_cosim.sp  Sequencer library driven from analog sources
* ------------------------------------------------------------------------------
* $ROOT is replaced by the project root before the run.

vdd vdd 0 1.2

* clkd, rst_n, mode and a changing code, 1 ns edges through 100 ohm
vck   ck_s  0 pulse(0 1.2 530n 1n 1n 499n 1u)
rck   ck_s  clkd 100
vrst  rs_s  0 pwl(0 0 2.2u 0 2.201u 1.2)
rrst  rs_s  rst_n 100
vmode md_s  0 0
rmode md_s  mode 100
vc0   c0_s  0 1.2
vc1   c1_s  0 1.2
vc2   c2_s  0 pulse(0 1.2 100n 1n 1n 1.999u 4u)
vc3   c3_s  0 pulse(0 1.2 100n 1n 1n 2.999u 5u)
vc4   c4_s  0 pulse(0 1.2 100n 1n 1n 0.999u 3u)
rc0   c0_s  cmp0 100
rc1   c1_s  cmp1 100
rc2   c2_s  cmp2 100
rc3   c3_s  cmp3 100
rc4   c4_s  cmp4 100
rc5   0     cmp5 100
rc6   0     cmp6 100
rc7   0     cmp7 100

* input bridges, threshold band 0.4 to 0.8 V
abin [clkd rst_n mode cmp7 cmp6 cmp5 cmp4 cmp3 cmp2 cmp1 cmp0]
+    [d_clkd d_rst_n d_mode d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] bridge_in
.model bridge_in adc_bridge(in_low=0.4 in_high=0.8 rise_delay=0.1n fall_delay=0.1n)

* sequencer, first node of each bracket is the most significant bit
aseq [d_clkd d_rst_n d_mode d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+    [d_int_rst d_done d_n256 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0
+     d_r17 d_r16 d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8
+     d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0] seq
.model seq d_cosim(simulation="$ROOT/build/seq/gincr_seq_wrap.so" delay=5n)

* output bridges
about [d_int_rst d_done d_n256 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_r0 d_r1]
+     [int_rst done n256 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 r0 r1] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n)

.tran 5n 80u
.save v(clkd) v(int_rst) v(done) v(sel0) v(sel1) v(sel5) v(sel7) v(r0)

.control
run
meas tran int_rst_low_v min v(int_rst) from=3u to=60u
meas tran int_rst_high_v max v(int_rst) from=3u to=80u
meas tran done_max_v max v(done)
meas tran sel0_min_v min v(sel0) from=3u to=80u
meas tran sel0_max_v max v(sel0) from=3u to=80u
meas tran sel7_max_v max v(sel7) from=3u to=80u
meas tran t_clk when v(clkd)=0.6 rise=5
meas tran t_int when v(int_rst)=0.6 fall=1
let clock_to_out_ns = (t_int - t_clk)*1e9
echo "clock_to_out_ns = $&clock_to_out_ns"
.endc
.end
