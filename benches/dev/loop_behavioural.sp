Squedge closed loop on behavioural blocks with the logic in d_cosim
* ==============================================================================
* loop_behavioural.sp   closed MDLL loop on behavioural blocks
* ==============================================================================
* run_behavioural.py copies this deck into its run folder together with
* corner.inc (models, temperature, vdd and the transistor cells in use),
* squedge_dev.spice (behavioural.spice with the chosen instances renamed) and
* squedge_cosim.vvp (the logic, compiled with the run's parameters).

.include corner.inc
.include squedge_dev.spice

* ------------------------------------------------------------------------------
* Supply, reference and reset
* ------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vss  vss  0 0

vref    ref_src vss pulse(0 {vdd} 0 40p 40p 12.46n 25n)
xrefbuf ref_in  ref_src vdd vss beh_buf
vrst    rst_n   vss pwl(0 0 30n 0 30.05n {vdd})

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
alogic_in [divq tdc_q rst_n ref_in] [divq_dig tdc_q_dig rst_dig ref_dig] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

alogic [divq_dig tdc_q_dig rst_dig ref_dig]
+ [s_applied_dig corr_sign_dig locked_dig inj_en_dig mc2_dig mc1_dig mc0_dig swap_dig
+  f6_dig f5_dig f4_dig f3_dig f2_dig f1_dig f0_dig c3_dig c2_dig c1_dig c0_dig
+  b3_dig b2_dig b1_dig b0_dig d8_dig d7_dig d6_dig d5_dig d4_dig d3_dig d2_dig
+  d1_dig d0_dig] logic
.model logic d_cosim simulation="ivlng" sim_args=["squedge_cosim.vvp"]

alogic_out
+ [d0_dig d1_dig d2_dig d3_dig d4_dig d5_dig d6_dig d7_dig d8_dig
+  b0_dig b1_dig b2_dig b3_dig c0_dig c1_dig c2_dig c3_dig
+  f0_dig f1_dig f2_dig f3_dig f4_dig f5_dig f6_dig swap_dig
+  mc0_dig mc1_dig mc2_dig inj_en_dig locked_dig corr_sign_dig s_applied_dig]
+ [d0_raw d1_raw d2_raw d3_raw d4_raw d5_raw d6_raw d7_raw d8_raw
+  b0_raw b1_raw b2_raw b3_raw c0_raw c1_raw c2_raw c3_raw
+  f0_raw f1_raw f2_raw f3_raw f4_raw f5_raw f6_raw swap_raw
+  mc0_raw mc1_raw mc2_raw inj_en_raw locked corr_sign s_applied] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p

* output buffers on vdd
xbd0   d0     d0_raw     vdd vss beh_buf
xbd1   d1     d1_raw     vdd vss beh_buf
xbd2   d2     d2_raw     vdd vss beh_buf
xbd3   d3     d3_raw     vdd vss beh_buf
xbd4   d4     d4_raw     vdd vss beh_buf
xbd5   d5     d5_raw     vdd vss beh_buf
xbd6   d6     d6_raw     vdd vss beh_buf
xbd7   d7     d7_raw     vdd vss beh_buf
xbd8   d8     d8_raw     vdd vss beh_buf
xbb0   b0     b0_raw     vdd vss beh_buf
xbb1   b1     b1_raw     vdd vss beh_buf
xbb2   b2     b2_raw     vdd vss beh_buf
xbb3   b3     b3_raw     vdd vss beh_buf
xbc0   c0     c0_raw     vdd vss beh_buf
xbc1   c1     c1_raw     vdd vss beh_buf
xbc2   c2     c2_raw     vdd vss beh_buf
xbc3   c3     c3_raw     vdd vss beh_buf
xbf0   f0     f0_raw     vdd vss beh_buf
xbf1   f1     f1_raw     vdd vss beh_buf
xbf2   f2     f2_raw     vdd vss beh_buf
xbf3   f3     f3_raw     vdd vss beh_buf
xbf4   f4     f4_raw     vdd vss beh_buf
xbf5   f5     f5_raw     vdd vss beh_buf
xbf6   f6     f6_raw     vdd vss beh_buf
xbswap swap   swap_raw   vdd vss beh_buf
xbmc0  mc0    mc0_raw    vdd vss beh_buf
xbmc1  mc1    mc1_raw    vdd vss beh_buf
xbmc2  mc2    mc2_raw    vdd vss beh_buf
xbinj  inj_en inj_en_raw vdd vss beh_buf

* skip_n high and trim code 32, as TRIM_CODE in benches/loop.py
vtlo   trim_lo_raw vss 0
vthi   trim_hi_raw vss {vdd}
xbtlo  trim_lo trim_lo_raw vdd vss beh_buf
xbthi  trim_hi trim_hi_raw vdd vss beh_buf
xbskip skip_n  trim_hi_raw vdd vss beh_buf

* ------------------------------------------------------------------------------
* Analog top
* ------------------------------------------------------------------------------
xdut vdd vss ref_in inj_en b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 d8
+ c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 swap mc0 mc1 mc2 skip_n
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi tdc_q divq out squedge_beh

cload_out out   vss 100f
cload_q   tdc_q vss 2f
cload_dq  divq  vss 2f

* ------------------------------------------------------------------------------
* Observation
* ------------------------------------------------------------------------------
* Codes as numbers, read once per reference period by run_behavioural.py
bdac_code vdac_code vss v = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4)
+                          + 32*v(d5) + 64*v(d6) + 128*v(d7) + 256*v(d8))/{vdd}
bcoarse   vcoarse   vss v = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3))/{vdd}
bfine     vfine     vss v = (v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4)
+                          + 32*v(f5) + 64*v(f6))/{vdd}
bmc_code  vmc_code  vss v = (v(mc0) + 2*v(mc1) + 4*v(mc2))/{vdd}

.option method=trap
.save v(ref_in) v(xdut.sel) v(xdut.ring_p) v(xdut.ring_n) v(xdut.tap_p)
+ v(tdc_q) v(divq) v(inj_en) v(swap) v(locked) v(corr_sign) v(s_applied)
+ v(vdac_code) v(vcoarse) v(vfine) v(vmc_code) v(xdut.vreg) v(xdut.vdtc) v(xdut.div)
+ v(xdut.ib1) v(xdut.ib2) v(xdut.ib3) i(v.xdut.vsense)

.control
set num_threads=1
tran 10p 1.6u 0 20p
wrdata waves.txt v(ref_in) v(xdut.sel) v(xdut.ring_p) v(xdut.ring_n) v(xdut.tap_p)
+ v(tdc_q) v(divq) v(inj_en) v(swap) v(locked) v(corr_sign) v(s_applied)
+ v(vdac_code) v(vcoarse) v(vfine) v(vmc_code) v(xdut.vreg) v(xdut.vdtc) v(xdut.div)
+ v(xdut.ib1) v(xdut.ib2) v(xdut.ib3) i(v.xdut.vsense)
rusage totcputime
.endc
.end
