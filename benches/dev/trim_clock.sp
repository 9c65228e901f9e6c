trim clock: ref_clk against the injected edge over the trim codes
* ==============================================================================
* trim_clock.sp   ref_clk against the injected edge over the trim codes
* ==============================================================================
* Run from benches/dev with plain ngspice, PDK_ROOT exported and the kit's
* .spiceinit beside the deck; the corner is the section named on the .lib
* line. The ring stub of tdc_timing.sp loads the multiplexer, the ring
* makes no edge near the injection, and one reference edge at 10 ns is run
* at each trim code. Times are taken against the crossing of x_p and x_n:
*   clk_x_ps    ref_clk's rise; negative means ref_clk leads
*   clk_n_ps    fall of the tdc's clk_n, which ends the tracking
*   sel_x_ps    middle of the sel pulse
* x_ps is x_p's crossing after the reference edge, which must not move with
* the trim.

.lib tdc_corner.lib tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include ../../cells/dtc_fine_mux.spice
.include ../../cells/pulser.spice
.include ../../cells/tdc.spice

.param ts=20n swp=0
.param sw={swp > 0 ? vdd : 0}
.param lo={swp > 0 ? vdd : 0} hi={swp > 0 ? 0 : vdd}

.option noinit method=trap rshunt=1e10 chgtol=1e-16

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

* starve bias: the dac's vbn diode at a fixed 30 uA
ibn  vreg vbn 30u
xbn  vbn  vbn 0 0 sg13_lv_nmos w=3.5u l=0.5u ng=1
cbn  vbn  0 10p

* ------------------------------------------------------------------------------
* Reference, codes and swap
* ------------------------------------------------------------------------------
* reference pulse of 4 ns, as dtc_coarse gives it
vref  ref_s 0 pwl(0 0 9.98n 0 10.02n {vregv} 13.98n {vregv} 14.02n 0)
xbref ref_c ref_s vdtc 0 sg13g2_buf_1

* fine code 64; the control script alters the trim levels between runs
vflo flo_s 0 0
vfhi fhi_s 0 {vdd}
xbflo flo flo_s vdd 0 sg13g2_buf_1
xbfhi fhi fhi_s vdd 0 sg13g2_buf_1
xbskip skip_n fhi_s vdd 0 sg13g2_buf_1
vt0 st0 0 0
vt1 st1 0 0
vt2 st2 0 0
vt3 st3 0 0
vt4 st4 0 0
vt5 st5 0 0
xbt0 trim0 st0 vdd 0 sg13g2_buf_1
xbt1 trim1 st1 vdd 0 sg13g2_buf_1
xbt2 trim2 st2 vdd 0 sg13g2_buf_1
xbt3 trim3 st3 vdd 0 sg13g2_buf_1
xbt4 trim4 st4 vdd 0 sg13g2_buf_1
xbt5 trim5 st5 vdd 0 sg13g2_buf_1
vsw  sw_s 0 {sw}
xbsw swap sw_s vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Ring output stage
* ------------------------------------------------------------------------------
* Kit inverters stand in for stage 4 and drive a copy of stage 5 with six
* band units on, so ring_p gets the ring's drive and slope.
vsp sp 0 pwl(0 {lo} 3.98n {lo} 4.02n {hi} 6.98n {hi} 7.02n {lo}
+ {ts-20p} {lo} {ts+20p} {hi})
vsn sn 0 pwl(0 {hi} 3.98n {hi} 4.02n {lo} 6.98n {lo} 7.02n {hi}
+ {ts-20p} {hi} {ts+20p} {lo})
xd4p s4p sp vreg 0 sg13g2_inv_2
xd4n s4n sn vreg 0 sg13g2_inv_2
cw_s4p s4p 0 3f
cw_s4n s4n 0 3f

xpp5  ring_p s4p    vreg vreg sg13_lv_pmos w=10u   l=0.13u ng=2
xnp5  ring_p s4p    t5   0    sg13_lv_nmos w=8u    l=0.26u ng=2
xpn5  ring_n s4n    vreg vreg sg13_lv_pmos w=10u   l=0.13u ng=2
xnn5  ring_n s4n    t5   0    sg13_lv_nmos w=8u    l=0.26u ng=2
xlpp5 ring_p ring_n vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xlnp5 ring_p ring_n t5   0    sg13_lv_nmos w=0.75u l=0.26u ng=1
xlpn5 ring_n ring_p vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xlnn5 ring_n ring_p t5   0    sg13_lv_nmos w=0.75u l=0.26u ng=1
xs5   t5     vbn    0    0    sg13_lv_nmos w=28u   l=0.5u  ng=4
xc5p  ring_p 0 cap_cmim w=2.20u l=2.20u m=6
xc5n  ring_n 0 cap_cmim w=2.20u l=2.20u m=6
cw_t5 t5 0 1f

* ------------------------------------------------------------------------------
* Ring stage 1
* ------------------------------------------------------------------------------
* as drawn, with six band units and the inputs of stage 2 as its load
xpp1  s1p    inj_p  vreg vreg sg13_lv_pmos w=10u   l=0.13u ng=2
xnp1  s1p    inj_p  t1   0    sg13_lv_nmos w=8u    l=0.26u ng=2
xpn1  s1n    inj_n  vreg vreg sg13_lv_pmos w=10u   l=0.13u ng=2
xnn1  s1n    inj_n  t1   0    sg13_lv_nmos w=8u    l=0.26u ng=2
xlpp1 s1p    s1n    vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xlnp1 s1p    s1n    t1   0    sg13_lv_nmos w=0.75u l=0.26u ng=1
xlpn1 s1n    s1p    vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xlnn1 s1n    s1p    t1   0    sg13_lv_nmos w=0.75u l=0.26u ng=1
xs1   t1     vbn    0    0    sg13_lv_nmos w=28u   l=0.5u  ng=4
xc1p  s1p    0 cap_cmim w=2.20u l=2.20u m=6
xc1n  s1n    0 cap_cmim w=2.20u l=2.20u m=6
xpp2  vreg   s1p    vreg vreg sg13_lv_pmos w=10u   l=0.13u ng=2
xnp2  0      s1p    0    0    sg13_lv_nmos w=8u    l=0.26u ng=2
xpn2  vreg   s1n    vreg vreg sg13_lv_pmos w=10u   l=0.13u ng=2
xnn2  0      s1n    0    0    sg13_lv_nmos w=8u    l=0.26u ng=2
cw_s1p s1p 0 3f
cw_s1n s1n 0 3f
cw_t1  t1  0 1f

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xfine   vdtc vreg 0 ref_c flo flo flo flo flo flo fhi trim0 trim1 trim2 trim3 trim4 trim5 swap
+       sel sel_n ring_p ring_n inj_p inj_n ref_dtc ref_clk dtc_fine_mux
xskip   ref_sel ref_dtc skip_n vreg 0 sg13g2_and2_1
xpulser vreg 0 ref_sel sel sel_n pulser
xtdc    vdd 0 ref_clk ring_p ring_n tdc_q tdc

xdiv_n 0    sel 0    0    sg13_lv_nmos w=0.6u l=0.13u ng=1
xdiv_p vreg sel vreg vreg sg13_lv_pmos w=0.8u l=0.13u ng=1
xq     q_load tdc_q vdd 0 sg13g2_buf_1

cw_ring_p  ring_p  0 3f
cw_ring_n  ring_n  0 3f
cw_inj_p   inj_p   0 2f
cw_inj_n   inj_n   0 2f
cw_ref_c   ref_c   0 2f
cw_ref_dtc ref_dtc 0 1.5f
cw_ref_sel ref_sel 0 1f
cw_ref_clk ref_clk 0 2f
cw_sel     sel     0 3f
cw_sel_n   sel_n   0 2f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
let vddv = @vdd[dc]
foreach tc 0 1 16 32 48 63
  let b0 = vddv * ($tc - 2 * floor($tc / 2))
  let b1 = vddv * (floor($tc / 2) - 2 * floor($tc / 4))
  let b2 = vddv * (floor($tc / 4) - 2 * floor($tc / 8))
  let b3 = vddv * (floor($tc / 8) - 2 * floor($tc / 16))
  let b4 = vddv * (floor($tc / 16) - 2 * floor($tc / 32))
  let b5 = vddv * (floor($tc / 32) - 2 * floor($tc / 64))
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&b5
  tran 2p 13.5n 0 5p
  let vh = mean(v(vreg)) / 2
  let t_x = -1
  let t_inj = -1
  let t_clk = -1
  let t_up = -1
  let t_dn = -1
  let t_rd = -1
  let t_ckn = -1
  meas tran t_x when v(xfine.x_p)=v(xfine.x_n) cross=1 from=10n to=13.5n
  meas tran t_inj when v(inj_p)=v(inj_n) cross=1 from=10n to=13.5n
  meas tran t_clk when v(ref_clk)=$&vh rise=1 from=10n to=13.5n
  meas tran t_ckn when v(xtdc.clk_n)=$&vh fall=1 from=10n to=13.5n
  meas tran t_up when v(sel)=$&vh rise=1 from=10n to=13.5n
  meas tran t_dn when v(sel)=$&vh fall=1 from=10n to=13.5n
  meas tran t_rd when v(ref_dtc)=$&vh rise=1 from=10n to=13.5n
  let clk_ps = (t_clk - t_x) * 1e12
  let ckn_ps = (t_ckn - t_x) * 1e12
  let x_ps = (t_x - 10n) * 1e12
  let inj_ps = (t_inj - 10n) * 1e12
  let sel_ps = ((t_up + t_dn) / 2 - t_x) * 1e12
  let width_ps = (t_dn - t_up) * 1e12
  let rd_ps = (t_rd - 10n) * 1e12
  echo "trim $tc: clk_x_ps = $&clk_ps clk_n_ps = $&ckn_ps x_ps = $&x_ps inj_ps = $&inj_ps sel_x_ps = $&sel_ps width_ps = $&width_ps ref_dtc_ps = $&rd_ps"
end
rusage cputime
.endc

.end
