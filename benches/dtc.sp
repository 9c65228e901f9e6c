DTC bench: fine codes and every coarse tap stepped at the logic update time
* ==============================================================================
* dtc.sp   DTC, pulser and multiplexer code sweep
* ==============================================================================
* One code a reference period. The codes change 12.5 ns after each rising
* edge of ref_in, as the logic drives them, and the first two periods only
* warm up the slow nodes. The fine codes are a subset, taken alternately low
* and high so that the regulator sees a steady average load: every bit
* weight, both ends and the carries of the upper bits. Code 0 is repeated
* after them, and the drift between the two is removed from the fine sweep.

* The default charge tolerance is larger than the charge of a femtofarad node,
* so the step would otherwise grow across whole edges of the kit devices.
.option method=trap chgtol=1e-16

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 ib1 ib2 vbn bias
xldo1 vdd 0 ib1 vreg ldo
xldo2 vdd 0 ib2 vdtc ldo

* The dac's input diode takes the third bias output and sets the starve bias
* of the ring stage below.
xdac_d vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
cw_vbn vbn 0 5f

* The regulators settle over microseconds. These sources draw the average
* current of the DTC and of the vreg loads while the operating point is
* found and stop at the first reference edge, so the run starts close to
* its periodic steady state instead of on the decaps alone.
.param idtc={65.7u + 56.7u*(vdd - 1.2)} ireg={11.7u + 18.3u*(vdd - 1.2)}
ipre_dtc vdtc 0 pwl(0 {idtc} 4.8n {idtc} 5.0n 0)
ipre_reg vreg 0 pwl(0 {ireg} 4.8n {ireg} 5.0n 0)

* ------------------------------------------------------------------------------
* Reference and codes
* ------------------------------------------------------------------------------
* kit buffers give every input a real edge and source impedance
vref  ref_s 0 pulse(0 {vdd} 5.0n 0.04n 0.04n 12.46n 25.0n)
xbref ref_in ref_s vdd 0 sg13g2_buf_1

vc0 c0_s 0 pwl(
+ 0.00n 0 467.50n 0 467.54n {vdd} 492.50n {vdd} 492.54n 0 517.50n 0
+ 517.54n {vdd} 542.50n {vdd} 542.54n 0 567.50n 0 567.54n {vdd} 592.50n {vdd}
+ 592.54n 0 617.50n 0 617.54n {vdd} 642.50n {vdd} 642.54n 0 667.50n 0
+ 667.54n {vdd} 692.50n {vdd} 692.54n 0 717.50n 0 717.54n {vdd} 742.50n {vdd}
+ 742.54n 0 767.50n 0 767.54n {vdd} 792.50n {vdd} 792.54n 0 817.50n 0
+ 817.54n {vdd} 867.50n {vdd} 867.54n 0
+ )
xbc0 c0 c0_s vdd 0 sg13g2_buf_1

vc1 c1_s 0 pwl(
+ 0.00n 0 492.50n 0 492.54n {vdd} 542.50n {vdd} 542.54n 0 592.50n 0
+ 592.54n {vdd} 642.50n {vdd} 642.54n 0 692.50n 0 692.54n {vdd} 742.50n {vdd}
+ 742.54n 0 792.50n 0 792.54n {vdd} 867.50n {vdd} 867.54n 0
+ )
xbc1 c1 c1_s vdd 0 sg13g2_buf_1

vc2 c2_s 0 pwl(
+ 0.00n 0 542.50n 0 542.54n {vdd} 642.50n {vdd} 642.54n 0 742.50n 0
+ 742.54n {vdd} 867.50n {vdd} 867.54n 0
+ )
xbc2 c2 c2_s vdd 0 sg13g2_buf_1

vc3 c3_s 0 pwl(
+ 0.00n 0 642.50n 0 642.54n {vdd} 867.50n {vdd} 867.54n 0
+ )
xbc3 c3 c3_s vdd 0 sg13g2_buf_1

vf0 f0_s 0 pwl(
+ 0.00n 0 67.50n 0 67.54n {vdd} 117.50n {vdd} 117.54n 0 217.50n 0
+ 217.54n {vdd} 242.50n {vdd} 242.54n 0 342.50n 0 342.54n {vdd} 392.50n {vdd}
+ 392.54n 0 842.50n 0 842.54n {vdd} 867.50n {vdd} 867.54n 0
+ )
xbf0 f0 f0_s vdd 0 sg13g2_buf_1

vf1 f1_s 0 pwl(
+ 0.00n 0 67.50n 0 67.54n {vdd} 92.50n {vdd} 92.54n 0 142.50n 0
+ 142.54n {vdd} 167.50n {vdd} 167.54n 0 217.50n 0 217.54n {vdd} 242.50n {vdd}
+ 242.54n 0 342.50n 0 342.54n {vdd} 392.50n {vdd} 392.54n 0 842.50n 0
+ 842.54n {vdd} 867.50n {vdd} 867.54n 0
+ )
xbf1 f1 f1_s vdd 0 sg13g2_buf_1

vf2 f2_s 0 pwl(
+ 0.00n 0 67.50n 0 67.54n {vdd} 92.50n {vdd} 92.54n 0 192.50n 0
+ 192.54n {vdd} 242.50n {vdd} 242.54n 0 342.50n 0 342.54n {vdd} 392.50n {vdd}
+ 392.54n 0 842.50n 0 842.54n {vdd} 867.50n {vdd} 867.54n 0
+ )
xbf2 f2 f2_s vdd 0 sg13g2_buf_1

vf3 f3_s 0 pwl(
+ 0.00n 0 67.50n 0 67.54n {vdd} 92.50n {vdd} 92.54n 0 217.50n 0
+ 217.54n {vdd} 267.50n {vdd} 267.54n 0 342.50n 0 342.54n {vdd} 392.50n {vdd}
+ 392.54n 0 842.50n 0 842.54n {vdd} 867.50n {vdd} 867.54n 0
+ )
xbf3 f3 f3_s vdd 0 sg13g2_buf_1

vf4 f4_s 0 pwl(
+ 0.00n 0 67.50n 0 67.54n {vdd} 92.50n {vdd} 92.54n 0 117.50n 0
+ 117.54n {vdd} 142.50n {vdd} 142.54n 0 217.50n 0 217.54n {vdd} 242.50n {vdd}
+ 242.54n 0 267.50n 0 267.54n {vdd} 317.50n {vdd} 317.54n 0 342.50n 0
+ 342.54n {vdd} 392.50n {vdd} 392.54n 0 417.50n 0 417.54n {vdd} 442.50n {vdd}
+ 442.54n 0 842.50n 0 842.54n {vdd} 867.50n {vdd} 867.54n 0
+ )
xbf4 f4 f4_s vdd 0 sg13g2_buf_1

vf5 f5_s 0 pwl(
+ 0.00n 0 67.50n 0 67.54n {vdd} 92.50n {vdd} 92.54n 0 117.50n 0
+ 117.54n {vdd} 142.50n {vdd} 142.54n 0 167.50n 0 167.54n {vdd} 192.50n {vdd}
+ 192.54n 0 367.50n 0 367.54n {vdd} 442.50n {vdd} 442.54n 0 842.50n 0
+ 842.54n {vdd} 867.50n {vdd} 867.54n 0
+ )
xbf5 f5 f5_s vdd 0 sg13g2_buf_1

vf6 f6_s 0 pwl(
+ 0.00n 0 67.50n 0 67.54n {vdd} 92.50n {vdd} 92.54n 0 117.50n 0
+ 117.54n {vdd} 142.50n {vdd} 142.54n 0 167.50n 0 167.54n {vdd} 192.50n {vdd}
+ 192.54n 0 217.50n 0 217.54n {vdd} 242.50n {vdd} 242.54n 0 267.50n 0
+ 267.54n {vdd} 292.50n {vdd} 292.54n 0 317.50n 0 317.54n {vdd} 342.50n {vdd}
+ 342.54n 0 842.50n 0 842.54n {vdd} 867.50n {vdd} 867.54n 0
+ )
xbf6 f6 f6_s vdd 0 sg13g2_buf_1

vswap swap_s 0 pwl(
+ 0.00n 0 867.50n 0 867.54n {vdd}
+ )
xbswap swap swap_s vdd 0 sg13g2_buf_1

* trim code 32, as TRIM_CODE in benches/loop.py, and skip_n high
vtrim_lo strim_lo 0 0
vtrim_hi strim_hi 0 {vdd}
xbtrim_lo trim_lo strim_lo vdd 0 sg13g2_buf_1
xbtrim_hi trim_hi strim_hi vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xcoarse vdtc 0 ref_in c0 c1 c2 c3 ref_c dtc_coarse
xfine   vdtc vreg 0 ref_c f0 f1 f2 f3 f4 f5 f6
+       trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi swap sel sel_n
+       ring_p ring_n inj_p inj_n ref_dtc ref_clk dtc_fine_mux
xskip   ref_sel ref_dtc trim_hi vreg 0 sg13g2_and2_1
xpulser vreg 0 ref_sel sel sel_n pulser

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Ring stage 1 as drawn in the ring cell, loaded by the inputs of stage 2.
* Copies of the stage 5 inverters stand in for the recirculating ring, which
* would multiply the run time. They hold ring_p at swap and ring_n at its
* complement, the levels the ring shows just before an edge of that polarity.
xs1_pp s1p  inj_p vreg vreg sg13_lv_pmos w=10u   l=0.13u ng=2
xs1_np s1p  inj_p t1   0    sg13_lv_nmos w=5u    l=0.26u ng=1
xs1_pn s1n  inj_n vreg vreg sg13_lv_pmos w=10u   l=0.13u ng=2
xs1_nn s1n  inj_n t1   0    sg13_lv_nmos w=5u    l=0.26u ng=1
xs1_lp s1p  s1n   vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xs1_ln s1p  s1n   t1   0    sg13_lv_nmos w=0.75u l=0.26u ng=1
xs1_mp s1n  s1p   vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xs1_mn s1n  s1p   t1   0    sg13_lv_nmos w=0.75u l=0.26u ng=1
xs1_s  t1   vbn   0    0    sg13_lv_nmos w=20u   l=0.5u  ng=4
xs2_pp vreg s1p   vreg vreg sg13_lv_pmos w=10u   l=0.13u ng=2
xs2_np 0    s1p   0    0    sg13_lv_nmos w=5u    l=0.26u ng=1
xs2_pn vreg s1n   vreg vreg sg13_lv_pmos w=10u   l=0.13u ng=2
xs2_nn 0    s1n   0    0    sg13_lv_nmos w=5u    l=0.26u ng=1
cw_s1p s1p  0 3f
cw_s1n s1n  0 3f
cw_t1  t1   0 1f

xbswap_n swap_n swap vdd 0 sg13g2_inv_1
xrp_p ring_p swap_n vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2
xrp_n ring_p swap_n 0    0    sg13_lv_nmos w=5u  l=0.26u ng=1
xrn_p ring_n swap   vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2
xrn_n ring_n swap   0    0    sg13_lv_nmos w=5u  l=0.26u ng=1

* sel input of the divider, drains tied back so that no node floats
xdiv_n 0    sel 0    0    sg13_lv_nmos w=0.6u l=0.13u ng=1
xdiv_p vreg sel vreg vreg sg13_lv_pmos w=0.8u l=0.13u ng=1

* clock inverter of the TDC, loaded by its tail gate
xtdc_n tdc_ck ref_clk 0   0   sg13_lv_nmos w=1.2u l=0.13u ng=1
xtdc_p tdc_ck ref_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
cw_tdc_ck tdc_ck 0 6f

* wires of the analog top
cw_ref_c   ref_c   0 3f
cw_ref_dtc ref_dtc 0 5f
cw_sel     sel     0 10f
cw_sel_n   sel_n   0 8f
cw_inj_p   inj_p   0 4f
cw_inj_n   inj_n   0 4f
cw_ring_p  ring_p  0 4f
cw_ring_n  ring_n  0 4f
cw_ref_clk ref_clk 0 5f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 2p 905.0n 0 1n

* half levels from the settled rails
let vhr = 0.5*v(vdd)[0]
let vh  = 0.5*v(vreg)[0]
let vhd = 0.5*v(vdtc)[0]

* One window a period, opened 1 ns before the reference edge. A sel crossing
* before the main rise or after the main fall counts as a runt.
let periods = 36
let tref = vector(periods)
let tinj = vector(periods)
let tclk = vector(periods)
let wsel = vector(periods)
let runt_count = 0
let k = 0
while k < periods
  let t0 = 5.0n + k*25.0n - 1n
  let t1 = t0 + 25.0n
  let t_ref   = -1
  let t_inj   = -1
  let t_clk   = -1
  let t_up    = -1
  let t_dn    = -1
  let t_first = -1
  let t_last  = -1
  meas tran t_ref when v(ref_in)=vhr rise=1 from=$&t0 to=$&t1
  if k < 35
    meas tran t_inj when v(inj_p)=vh rise=1 from=$&t0 to=$&t1
  else
    meas tran t_inj when v(inj_n)=vh rise=1 from=$&t0 to=$&t1
  end
  meas tran t_clk   when v(ref_clk)=vh rise=1 from=$&t0 to=$&t1
  meas tran t_up    when v(sel)=vh rise=1 from=$&t0 to=$&t1
  meas tran t_dn    when v(sel)=vh fall=1 from=$&t0 to=$&t1
  meas tran t_first when v(sel)=vh cross=1 from=$&t0 to=$&t1
  meas tran t_last  when v(sel)=vh cross=LAST from=$&t0 to=$&t1
  let tref[k] = t_ref
  let tinj[k] = t_inj
  let tclk[k] = t_clk
  let wsel[k] = t_dn - t_up
  let runt_count = runt_count + ((t_first < t_up - 1e-12) | (t_last > t_dn + 1e-12))
  let k = k + 1
end
let delay = tinj - tref

* Periods 2 to 17 hold the fine codes below at tap 0 and 18 code 0 again, 33 tap 15
* at fine 0, 34 tap 15 at fine 127 and 35 code 0 swapped.
compose fine_codes values 0 127 1 112 2 96 4 95 8 80 16 64 31 63 32 48
let drift_ps = (delay[18] - delay[2])*1e12
let slope = (delay[18] - delay[2])/16
let span = delay[3] - slope - delay[2]
let coarse_span = delay[33] - delay[2]
let fine_step_ps    = span/127*1e12
let coarse_step_ps  = coarse_span/15*1e12
let fine_span_ratio = span/coarse_span*15
let range_ns        = (delay[34] - delay[2])*1e9
let d0_ns           = delay[2]*1e9
let pulse_ns        = wsel[2]*1e9
let ref_clk_skew_ps = (tclk[2] - tinj[2])*1e12
let swap_offset_ps  = (delay[35] - delay[2])*1e12

* taps 1 to 15 at fine 0, each later than the tap before
let tap_steps = 0
let k = 19
while k < 34
  let tap_steps = tap_steps + ((tinj[k] gt 0) and (delay[k] gt delay[k-1]))
  let k = k + 1
end

* peak INL against the line through codes 0 and 127, drift removed
let j = 0
let fine_inl_ps = 0
while j < 16
  let inl = abs(delay[2+j] - slope*j - delay[2] - fine_codes[j]*span/127)*1e12
  if inl > fine_inl_ps
    let fine_inl_ps = inl
  end
  let j = j + 1
end

* last tap and fine node back at rest after the longest code
let t0 = 5.0n + 34*25.0n
let t1 = t0 + 25.0n
let t_tap  = -1
let t_fine = -1
meas tran t_tap  when v(xcoarse.tap15)=vhd fall=1 from=$&t0 to=$&t1
meas tran t_fine when v(xfine.fine)=vhd fall=1 from=$&t0 to=$&t1
let rest_ns = (max(t_tap, t_fine) - tref[34])*1e9
let tap_rest_ns = (t_tap - tref[34])*1e9

let skew = tclk - tinj
let pulse_min_ns = vecmin(wsel)*1e9
let pulse_max_ns = vecmax(wsel)*1e9
let skew_min_ps  = vecmin(skew[0,periods-2])*1e12
let skew_max_ps  = vecmax(skew[0,periods-2])*1e12

echo "fine_step_ps = $&fine_step_ps"
echo "fine_span_ratio = $&fine_span_ratio"
echo "coarse_step_ps = $&coarse_step_ps"
echo "range_ns = $&range_ns"
echo "d0_ns = $&d0_ns"
echo "fine_inl_ps = $&fine_inl_ps"
echo "drift_ps = $&drift_ps"
echo "pulse_ns = $&pulse_ns"
echo "pulse_min_ns = $&pulse_min_ns"
echo "pulse_max_ns = $&pulse_max_ns"
echo "ref_clk_skew_ps = $&ref_clk_skew_ps"
echo "skew_min_ps = $&skew_min_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "swap_offset_ps = $&swap_offset_ps"
echo "rest_ns = $&rest_ns"
echo "tap_rest_ns = $&tap_rest_ns"
echo "tap_steps = $&tap_steps"
echo "runt_count = $&runt_count"
.endc

.end
