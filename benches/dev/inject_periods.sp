inject periods: ring periods after each injection at one dac code
* ==============================================================================
* inject_periods.sp   ring periods after each injection, fixed codes
* ==============================================================================
* Run through inject_periods.py, which sets the corner on the .lib line.
* The loop blocks are wired as in inject_grid.sp, on ideal rails. The ring
* starts at the first injection and can take five more to be captured, so
* only the last two of the seven are read. The ring then runs free for
* 45 ns to give its own period at the same code.

.lib tdc_corner.lib tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include ../../cells/ring.spice
.include ../../cells/dac.spice
.include ../../cells/dtc_fine_mux.spice
.include ../../cells/pulser.spice
.include ../../cells/tdc.spice
.include ../../cells/divider.spice
.include ../../cells/outbuf.spice

* probe, one change against the cells as drawn:
*   1  tdc clock held low, so the hold stays closed and the dummy open
*   2  vbn held by 200 pF
*   3  60 fF more on x_n alone, so that with swap 0 the falling half of the
*      injected pair is slow like the ring's starved fall
*   4  tdc clocked by sel, so its hold ends inside the select pulse
.param probe=0 swp=0 code_set=-1

* band and dac code at each corner, picked by the rail; code_set overrides
* the code
.param band_tt=7  code_tt=186
.param band_ss=3  code_ss=470
.param band_ff=13 code_ff=170
.param band={vdd > 1.23 ? band_ff : (vdd < 1.17 ? band_ss : band_tt)}
.param code_corner={vdd > 1.23 ? code_ff : (vdd < 1.17 ? code_ss : code_tt)}
.param code={code_set < 0 ? code_corner : code_set}

.option noinit method=trap rshunt=1e9 chgtol=1e-16

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd  vdd_src  0 {vdd}
rdd  vdd_src  vdd 1
cdd  vdd      0 1p
vreg vreg_src 0 {vregv}
rreg vreg_src vreg 1
creg vreg     0 1p
vdtc vdtc_src 0 {vregv}
rdtc vdtc_src vdtc 1
cdtc vdtc     0 1p

iib  vdd ib 10u
cw_ib ib 0 5f

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* static levels straight from the parameters, through kit buffers
.param bit0={vdd * (band - 2 * floor(band / 2))}
.param bit1={vdd * (floor(band / 2) - 2 * floor(band / 4))}
.param bit2={vdd * (floor(band / 4) - 2 * floor(band / 8))}
.param bit3={vdd * (floor(band / 8) - 2 * floor(band / 16))}
.param dac0={vdd * (code - 2 * floor(code / 2))}
.param dac1={vdd * (floor(code / 2) - 2 * floor(code / 4))}
.param dac2={vdd * (floor(code / 4) - 2 * floor(code / 8))}
.param dac3={vdd * (floor(code / 8) - 2 * floor(code / 16))}
.param dac4={vdd * (floor(code / 16) - 2 * floor(code / 32))}
.param dac5={vdd * (floor(code / 32) - 2 * floor(code / 64))}
.param dac6={vdd * (floor(code / 64) - 2 * floor(code / 128))}
.param dac7={vdd * (floor(code / 128) - 2 * floor(code / 256))}
.param dac8={vdd * (floor(code / 256) - 2 * floor(code / 512))}
vb0 ab0 0 {bit0}
vb1 ab1 0 {bit1}
vb2 ab2 0 {bit2}
vb3 ab3 0 {bit3}
vd0 ad0 0 {dac0}
vd1 ad1 0 {dac1}
vd2 ad2 0 {dac2}
vd3 ad3 0 {dac3}
vd4 ad4 0 {dac4}
vd5 ad5 0 {dac5}
vd6 ad6 0 {dac6}
vd7 ad7 0 {dac7}
vd8 ad8 0 {dac8}
xbb0 b0 ab0 vdd 0 sg13g2_buf_1
xbb1 b1 ab1 vdd 0 sg13g2_buf_1
xbb2 b2 ab2 vdd 0 sg13g2_buf_1
xbb3 b3 ab3 vdd 0 sg13g2_buf_1
xbd0 d0 ad0 vdd 0 sg13g2_buf_1
xbd1 d1 ad1 vdd 0 sg13g2_buf_1
xbd2 d2 ad2 vdd 0 sg13g2_buf_1
xbd3 d3 ad3 vdd 0 sg13g2_buf_1
xbd4 d4 ad4 vdd 0 sg13g2_buf_1
xbd5 d5 ad5 vdd 0 sg13g2_buf_1
xbd6 d6 ad6 vdd 0 sg13g2_buf_1
xbd7 d7 ad7 vdd 0 sg13g2_buf_1
xbd8 d8 ad8 vdd 0 sg13g2_buf_1

* fine code 64, ratio 11 (mc 2), injection enabled, swap from swp
.param swap_level={swp > 0 ? vdd : 0}
vlo slo 0 0
vhi shi 0 {vdd}
vsw ssw 0 {swap_level}
xblo lo slo vdd 0 sg13g2_buf_1
xbhi hi shi vdd 0 sg13g2_buf_1
xbsw sw ssw vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* the 4 ns pulse of dtc_coarse every 25 ns from 5 ns, gated off after the
* seventh, while the pulse is low
vref  ref_s  0 pulse(0 {vregv} 5n 40p 40p 3.96n 25n)
vgate gate_s 0 pwl(0 {vregv} 170n {vregv} 170.1n 0)
xgref ref_c ref_s gate_s vdtc 0 sg13g2_and2_1

* ------------------------------------------------------------------------------
* Loop blocks, wired as the analog top
* ------------------------------------------------------------------------------
xdac    vdd 0 vreg ib d0 d1 d2 d3 d4 d5 d6 d7 d8 vbn dac
xring   vreg 0 vbn b0 b1 b2 b3 inj_p inj_n ring_p ring_n tap_p tap_n ring
xdiv    vreg vdd 0 tap_p lo hi lo hi sel div divq divider
xout    vreg 0 tap_p out outbuf
xskip   ref_sel ref_dtc hi vreg 0 sg13g2_and2_1
xpulser vreg 0 ref_sel sel sel_n pulser

xfine   vdtc vreg 0 ref_c lo lo lo lo lo lo hi
+       lo lo lo lo lo hi sw sel sel_n
+       ring_p ring_n inj_p inj_n ref_dtc ref_clk dtc_fine_mux

.if (probe == 1)
xtdc    vdd 0 0 ring_p ring_n tdc_q tdc
.elseif (probe == 4)
xtdc    vdd 0 sel ring_p ring_n tdc_q tdc
.else
xtdc    vdd 0 ref_clk ring_p ring_n tdc_q tdc
.endif

.if (probe == 2)
cvbn    vbn 0 200p
.endif

.if (probe == 3)
cslow_n xfine.x_n 0 60f
.endif

xqload  q_load  tdc_q vdd 0 sg13g2_buf_1
xdload  d_load  divq  vdd 0 sg13g2_buf_1
cout    out     0 100f

cw_vbn     vbn     0 4f
cw_ring_p  ring_p  0 3f
cw_ring_n  ring_n  0 3f
cw_inj_p   inj_p   0 2f
cw_inj_n   inj_n   0 2f
cw_tap_p   tap_p   0 3f
cw_tap_n   tap_n   0 3f
cw_ref_c   ref_c   0 2f
cw_ref_dtc ref_dtc 0 1.5f
cw_ref_sel ref_sel 0 1f
cw_ref_clk ref_clk 0 2f
cw_sel     sel     0 3f
cw_sel_n   sel_n   0 2f
cw_div     div     0 1f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save ring_p ring_n inj_p inj_n sel sel_n vbn out tap_p ref_clk xfine.x_p xfine.x_n
+ xring.t1 xtdc.clk_n xtdc.ck_b xtdc.hold_p xtdc.hold_n xtdc.dum_p xtdc.dum_n
+ xfine.dum_p vreg#branch
tran 5p 200n 0 20p
wrdata inject_periods.txt v(ring_p) v(ring_n) v(inj_p) v(inj_n) v(sel) v(sel_n)
+ v(vbn) v(out) v(tap_p) v(ref_clk) v(xfine.x_p) v(xfine.x_n) v(xring.t1)
+ v(xtdc.clk_n) v(xtdc.ck_b) v(xtdc.hold_p) v(xtdc.hold_n) v(xtdc.dum_p)
+ v(xtdc.dum_n) v(xfine.dum_p) i(vreg)
rusage cputime
.endc

.end
