* ==============================================================================
* squedge.spice   analog top of the Squedge MDLL
* ==============================================================================
* Leaf cells come from cells/; the decks include this file. Logic outputs arrive
* on vdd levels through kit buffers placed in the decks.

.subckt squedge vdd vss ref_in inj_en b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 d8
+ c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 swap mc0 mc1 mc2 skip_n t0 t1 t2 t3 t4 t5
+ tdc_q divq out

* bias and regulators
xbias    vdd vss ib1 ib2 ib3 bias
xldo_reg vdd vss ib1 vreg ldo
xldo_dtc vdd vss ib2 vdtc ldo

* ring loop
xdac  vdd vss vreg ib3 d0 d1 d2 d3 d4 d5 d6 d7 d8 vbn dac
xring vreg vss vbn b0 b1 b2 b3 inj_p inj_n ring_p ring_n tap_p tap_n ring

* reference path
* Injection is gated at the reference input, so the DTC and pulser stay idle
* while inj_en is low. inj_en changes on the falling edge of ref_in.
xgate    ref_gated ref_in inj_en vdd vss sg13g2_and2_1
xcoarse  vdtc vss ref_gated c0 c1 c2 c3 ref_c dtc_coarse
xfine    vdtc vreg vss ref_c f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 t5 swap sel
+        sel_n ring_p ring_n inj_p inj_n ref_dtc ref_clk dtc_fine_mux

* A skipped period keeps the DTC and ref_clk running but leaves sel low, so
* the ring recirculates through the injection point. skip_n changes on the
* falling edge of ref_in, while ref_dtc is low.
xskip    ref_sel ref_dtc skip_n vreg vss sg13g2_and2_1
xpulser  vreg vss ref_sel sel sel_n pulser
xtdc     vdd vss ref_clk ring_p ring_n tdc_q tdc

* divider and output
xdiv vreg vdd vss tap_p mc0 mc1 mc2 inj_en sel div divq divider
xout vreg vss tap_p out outbuf

* wire loads between blocks
cw_ib1       ib1       vss 5f
cw_ib2       ib2       vss 5f
cw_ib3       ib3       vss 5f
cw_vbn       vbn       vss 4f
cw_ring_p    ring_p    vss 3f
cw_ring_n    ring_n    vss 3f
cw_inj_p     inj_p     vss 2f
cw_inj_n     inj_n     vss 2f
cw_tap_p     tap_p     vss 3f
cw_tap_n     tap_n     vss 3f
cw_ref_gated ref_gated vss 2f
cw_ref_c     ref_c     vss 2f
cw_ref_dtc   ref_dtc   vss 1.5f
cw_ref_sel   ref_sel   vss 1f
cw_ref_clk   ref_clk   vss 2f
cw_sel       sel       vss 3f
cw_sel_n     sel_n     vss 2f
cw_div       div       vss 1f
.ends squedge
