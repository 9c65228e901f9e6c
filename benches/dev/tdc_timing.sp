tdc timing: sampling instant of the tdc against the injected edge
* ==============================================================================
* tdc_timing.sp   tdc sampling instant against the injected edge
* ==============================================================================
* Run from benches/dev with plain ngspice, PDK_ROOT exported and the kit's
* .spiceinit beside the deck; the corner is the section named on the .lib
* line. ring_p makes an edge of the injected polarity at 4 ns while sel is
* low, which gives the gate delay, returns at 7 ns, and makes the same edge
* again near the injected edge of a reference that rises at 10 ns. Bisection
* on the time of that last edge finds the ring crossing at which tdc_q flips.
*
* static_error_ps is that crossing plus the gate delay minus the injected
* crossing at inj_p; positive means the ring's edge is held late.
* ring_load_ps is the delay of the ring's output stage at the aligned point,
* sel high, minus the same delay with sel low. clk_ps is ref_clk's crossing
* against the injected edge, sel_ps the injected edge against the middle of
* sel, and q_ps the latest settling of tdc_q after the injected edge.

.lib tdc_corner.lib tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include ../../cells/dtc_fine_mux.spice
.include ../../cells/pulser.spice
.include ../../cells/tdc.spice

* ts: source time of the ring edge near the injection; swp: swap bit;
* code: 0 or 127 on the fine code
.param ts=9n swp=0 code=0
.param fc={code > 0 ? vdd : 0} sw={swp > 0 ? vdd : 0}
.param lo={swp > 0 ? vdd : 0} hi={swp > 0 ? 0 : vdd}

.option noinit method=trap rshunt=1e10 chgtol=1e-16

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* rails through 1 ohm and 1 pF, as the other development decks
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

vfc  fc_s 0 {fc}
xbf0 f0 fc_s vdd 0 sg13g2_buf_1
xbf1 f1 fc_s vdd 0 sg13g2_buf_1
xbf2 f2 fc_s vdd 0 sg13g2_buf_1
xbf3 f3 fc_s vdd 0 sg13g2_buf_1
xbf4 f4 fc_s vdd 0 sg13g2_buf_1
xbf5 f5 fc_s vdd 0 sg13g2_buf_1
xbf6 f6 fc_s vdd 0 sg13g2_buf_1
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

* trim code 32, as TRIM_CODE in benches/loop.py, and skip_n high
vtrim_lo strim_lo 0 0
vtrim_hi strim_hi 0 {vdd}
xbtrim_lo trim_lo strim_lo vdd 0 sg13g2_buf_1
xbtrim_hi trim_hi strim_hi vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xfine   vdtc vreg 0 ref_c f0 f1 f2 f3 f4 f5 f6
+       trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi swap sel sel_n
+       ring_p ring_n inj_p inj_n ref_dtc ref_clk dtc_fine_mux
xskip   ref_sel ref_dtc trim_hi vreg 0 sg13g2_and2_1
xpulser vreg 0 ref_sel sel sel_n pulser
xtdc    vdd 0 ref_clk ring_p ring_n tdc_q tdc

* sel input of the divider and the flop behind tdc_q
xdiv_n 0    sel 0    0    sg13_lv_nmos w=0.6u l=0.13u ng=1
xdiv_p vreg sel vreg vreg sg13_lv_pmos w=0.8u l=0.13u ng=1
xq     q_load tdc_q vdd 0 sg13g2_buf_1

* wires of the analog top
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
* Results pass between runs in shell variables: a vector set after a run
* belongs to that run's plot and is gone after the next one.
foreach swbit 0 1
  foreach fcode 0 127
    alterparam swp=$swbit
    alterparam code=$fcode

    * gate delay with sel low and the injected edge, no ring edge near it
    alterparam ts=20n
    reset
    tran 2p 13.5n 0 5p
    let vh = mean(v(vreg)) / 2
    let t_s4 = -1
    let t_ring = -1
    let t_gin = -1
    let t_inj = -1
    let t_clk = -1
    let t_up = -1
    let t_dn = -1
    meas tran t_s4 when v(s4p)=v(s4n) cross=1 from=3.5n to=6n
    meas tran t_ring when v(ring_p)=v(ring_n) cross=1 from=3.5n to=6n
    meas tran t_gin when v(inj_p)=v(inj_n) cross=1 from=3.5n to=6n
    meas tran t_inj when v(inj_p)=v(inj_n) cross=1 from=10n to=13.5n
    meas tran t_clk when v(ref_clk)=$&vh rise=1 from=10n to=13.5n
    meas tran t_up when v(sel)=$&vh rise=1 from=10n to=13.5n
    meas tran t_dn when v(sel)=$&vh fall=1 from=10n to=13.5n
    let t_gate = t_gin - t_ring
    let d_low = t_ring - t_s4
    let d_src = t_ring - 4n
    let clk_ps = (t_clk - t_inj) * 1e12
    let sel_ps = (t_inj - (t_up + t_dn) / 2) * 1e12
    let t_aim = t_inj - t_gate - d_src
    let t_from = t_inj - 1.2n
    let t_stop = t_inj + 2n
    let t_q = t_inj + 1.5n
    let b_lo = t_inj - 0.9n
    let b_hi = t_inj + 0.3n
    set tinj = "$&t_inj"
    set tgate = "$&t_gate"
    set dlow = "$&d_low"
    set clkps = "$&clk_ps"
    set selps = "$&sel_ps"
    set taim = "$&t_aim"
    set tfrom = "$&t_from"
    set tstop = "$&t_stop"
    set tq = "$&t_q"
    set tlo = "$&b_lo"
    set thi = "$&b_hi"

    * ring delay with sel high, edge at the aligned point
    alterparam ts=$taim
    reset
    tran 2p $tstop 0 5p
    let t_s4 = -1
    let t_ring = -1
    meas tran t_s4 when v(s4p)=v(s4n) cross=1 from=$tfrom to=$tstop
    meas tran t_ring when v(ring_p)=v(ring_n) cross=1 from=$tfrom to=$tstop
    let d_high = t_ring - t_s4
    let load_ps = (d_high - $dlow) * 1e12
    set loadps = "$&load_ps"

    * bisection; seen is 1 when tdc_q shows the ring edge's new sign, and
    * q_ps is the latest settling of tdc_q after the injected edge
    set qps = 0
    foreach step 1 2 3 4 5 6 7 8 9 10 11
      let mid = ($tlo + $thi) / 2
      set midv = "$&mid"
      alterparam ts=$midv
      reset
      tran 2p $tstop 0 5p
      let q_at = 0
      meas tran q_at find v(tdc_q) at=$tq
      let qh = mean(v(vdd)) / 2
      let t_qx = -1
      meas tran t_qx when v(tdc_q)=$&qh cross=LAST from=$tfrom to=$tstop
      let q_ps = (t_qx - $tinj) * 1e12
      if q_ps > $qps
        set qps = "$&q_ps"
      end
      let seen = 0
      if (q_at > qh) & ($swbit < 0.5)
        let seen = 1
      end
      if (q_at < qh) & ($swbit > 0.5)
        let seen = 1
      end
      if seen > 0.5
        set tlo = "$midv"
      else
        set thi = "$midv"
      end
    end
    let t_flip = -1
    meas tran t_flip when v(ring_p)=v(ring_n) cross=1 from=$tfrom to=$tstop
    let static_error_ps = (t_flip + $tgate - $tinj) * 1e12
    let t_gate_ps = $tgate * 1e12
    echo "swap $swbit code $fcode: static_error_ps = $&static_error_ps t_gate_ps = $&t_gate_ps ring_load_ps = $loadps clk_ps = $clkps sel_ps = $selps q_ps = $qps"
  end
end
.endc

.end
