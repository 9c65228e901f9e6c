* ==============================================================================
* dtc_fine_mux.spice   fine DTC and swapping injection multiplexer
* ==============================================================================
.subckt dtc_fine_mux vdtc vreg vss ref_c f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 t5
+ swap sel sel_n ring_p ring_n inj_p inj_n ref_dtc ref_clk

* ------------------------------------------------------------------------------
* Fine delay
* ------------------------------------------------------------------------------
* driver for the fine and dummy gates, about 90 fF
xn_drv      fine_in   ref_c     vss       vss   sg13_lv_nmos w=4u    l=0.13u ng=2
xp_drv      fine_in   ref_c     vdtc      vdtc  sg13_lv_pmos w=8u    l=0.13u ng=4
cw_fine_in  fine_in   vss       5f

* The delayed edge is the rising one, so off switches see their drains
* pushed up and stay off. The pmos alone sets the slope, so the fine step
* follows the transistors as the coarse taps do. A series resistor made the
* fine span follow the passives and fall short of a coarse step with ss
* devices and bcs passives. The 6 um nmos resets the node within a
* nanosecond at ss.
xp_fine     fine      fine_in   vdtc      vdtc  sg13_lv_pmos w=10.8u l=0.13u ng=6
xn_fine     fine      fine_in   vss       vss   sg13_lv_nmos w=6u    l=0.13u ng=3
cw_fine     fine      vss       6f

* A fixed 150 fF keeps the change of slope over the codes small. It cuts
* the bow of delay against code from 13 ps to under 5 ps at ss.
xc_base     fine      vss       cap_cmim w=10u l=10u

* binary loads: 2^k unit cmim of 1.2 um square (2.3 fF) on 2^k switches of
* 0.3 um, whose RC stays under 10 ps
xs_f0       fine_b0   f0        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
xc_f0       fine      fine_b0   cap_cmim w=1.2u l=1.2u m=1
cw_fine_b0  fine_b0   vss       0.2f
xs_f1       fine_b1   f1        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=2
xc_f1       fine      fine_b1   cap_cmim w=1.2u l=1.2u m=2
cw_fine_b1  fine_b1   vss       0.4f
xs_f2       fine_b2   f2        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=4
xc_f2       fine      fine_b2   cap_cmim w=1.2u l=1.2u m=4
cw_fine_b2  fine_b2   vss       0.8f
xs_f3       fine_b3   f3        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=8
xc_f3       fine      fine_b3   cap_cmim w=1.2u l=1.2u m=8
cw_fine_b3  fine_b3   vss       1.6f
xs_f4       fine_b4   f4        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=16
xc_f4       fine      fine_b4   cap_cmim w=1.2u l=1.2u m=16
cw_fine_b4  fine_b4   vss       3.2f
xs_f5       fine_b5   f5        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=32
xc_f5       fine      fine_b5   cap_cmim w=1.2u l=1.2u m=32
cw_fine_b5  fine_b5   vss       6.4f
xs_f6       fine_b6   f6        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=64
xc_f6       fine      fine_b6   cap_cmim w=1.2u l=1.2u m=64
cw_fine_b6  fine_b6   vss       12.8f

* The dummy bank takes the complement of the code, so every reference edge
* charges the same 127 units whatever the code. Without it the charge drawn
* from vdtc moves with the code and droops the next period's delay by up to
* 8 ps on the 300 pF of the regulator. Its switches are minimum width,
* because their gate charge is drawn from vdtc at every code change.
xp_dummy    dummy     fine_in   vdtc      vdtc  sg13_lv_pmos w=10.8u l=0.13u ng=6
xn_dummy    dummy     fine_in   vss       vss   sg13_lv_nmos w=6u    l=0.13u ng=3
cw_dummy    dummy     vss       6f

* complement code and dummy loads
xn_fn0      f0_n      f0        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xp_fn0      f0_n      f0        vdtc      vdtc  sg13_lv_pmos w=0.6u  l=0.13u ng=1
xs_d0       dummy_b0  f0_n      vss       vss   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xc_d0       dummy     dummy_b0  cap_cmim w=1.2u l=1.2u m=1
cw_f0_n     f0_n      vss       1f
cw_dummy_b0 dummy_b0  vss       0.2f
xn_fn1      f1_n      f1        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xp_fn1      f1_n      f1        vdtc      vdtc  sg13_lv_pmos w=0.6u  l=0.13u ng=1
xs_d1       dummy_b1  f1_n      vss       vss   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
xc_d1       dummy     dummy_b1  cap_cmim w=1.2u l=1.2u m=2
cw_f1_n     f1_n      vss       1f
cw_dummy_b1 dummy_b1  vss       0.4f
xn_fn2      f2_n      f2        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xp_fn2      f2_n      f2        vdtc      vdtc  sg13_lv_pmos w=0.6u  l=0.13u ng=1
xs_d2       dummy_b2  f2_n      vss       vss   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
xc_d2       dummy     dummy_b2  cap_cmim w=1.2u l=1.2u m=4
cw_f2_n     f2_n      vss       1f
cw_dummy_b2 dummy_b2  vss       0.8f
xn_fn3      f3_n      f3        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xp_fn3      f3_n      f3        vdtc      vdtc  sg13_lv_pmos w=0.6u  l=0.13u ng=1
xs_d3       dummy_b3  f3_n      vss       vss   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
xc_d3       dummy     dummy_b3  cap_cmim w=1.2u l=1.2u m=8
cw_f3_n     f3_n      vss       1f
cw_dummy_b3 dummy_b3  vss       1.6f
xn_fn4      f4_n      f4        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xp_fn4      f4_n      f4        vdtc      vdtc  sg13_lv_pmos w=0.6u  l=0.13u ng=1
xs_d4       dummy_b4  f4_n      vss       vss   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
xc_d4       dummy     dummy_b4  cap_cmim w=1.2u l=1.2u m=16
cw_f4_n     f4_n      vss       1f
cw_dummy_b4 dummy_b4  vss       3.2f
xn_fn5      f5_n      f5        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xp_fn5      f5_n      f5        vdtc      vdtc  sg13_lv_pmos w=0.6u  l=0.13u ng=1
xs_d5       dummy_b5  f5_n      vss       vss   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32
xc_d5       dummy     dummy_b5  cap_cmim w=1.2u l=1.2u m=32
cw_f5_n     f5_n      vss       1f
cw_dummy_b5 dummy_b5  vss       6.4f
xn_fn6      f6_n      f6        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xp_fn6      f6_n      f6        vdtc      vdtc  sg13_lv_pmos w=0.6u  l=0.13u ng=1
xs_d6       dummy_b6  f6_n      vss       vss   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64
xc_d6       dummy     dummy_b6  cap_cmim w=1.2u l=1.2u m=64
cw_f6_n     f6_n      vss       1f
cw_dummy_b6 dummy_b6  vss       12.8f

* threshold, sharpening, and the early copy for the pulser
xn_thr      fine_s    fine      vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xp_thr      fine_s    fine      vdtc      vdtc  sg13_lv_pmos w=2u    l=0.13u ng=1
xn_shp      fine_t    fine_s    vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xp_shp      fine_t    fine_s    vdtc      vdtc  sg13_lv_pmos w=2u    l=0.13u ng=1
xn_rdtc     ref_dtc   fine_s    vss       vss   sg13_lv_nmos w=1.5u  l=0.13u ng=1
xp_rdtc     ref_dtc   fine_s    vdtc      vdtc  sg13_lv_pmos w=3u    l=0.13u ng=1
cw_fine_s   fine_s    vss       1.5f
cw_fine_t   fine_t    vss       2f

* Two inverters centre the injected edge in the sel pulse, which the skip
* gate in front of the pulser delays by about 185 ps at tt. Each drives
* 3.7 um of rppd (about 1.9 kohm) into the next gate. Their delay is also
* most of ref_clk's lead at trim 0.
xn_dl0      dl0       fine_t    vss       vss   sg13_lv_nmos w=2u    l=0.13u ng=1
xp_dl0      dl0       fine_t    vdtc      vdtc  sg13_lv_pmos w=4u    l=0.13u ng=2
xr_dl0      dl0       dl0_r     vss       rppd w=0.5u l=3.7u
cw_dl0      dl0       vss       1f
cw_dl0_r    dl0_r     vss       1f
xn_dl1      dl1       dl0_r     vss       vss   sg13_lv_nmos w=2u    l=0.13u ng=1
xp_dl1      dl1       dl0_r     vdtc      vdtc  sg13_lv_pmos w=4u    l=0.13u ng=2
xr_dl1      dl1       dl1_r     vss       rppd w=0.5u l=3.7u
cw_dl1      dl1       vss       1f
cw_dl1_r    dl1_r     vss       1f

* edge restored for both branches
xn_dl2      dl2_b     dl1_r     vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xp_dl2      dl2_b     dl1_r     vdtc      vdtc  sg13_lv_pmos w=2u    l=0.13u ng=1
xn_dl3      dl3       dl2_b     vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xp_dl3      dl3       dl2_b     vdtc      vdtc  sg13_lv_pmos w=2u    l=0.13u ng=1
cw_dl2_b    dl2_b     vss       1f
cw_dl3      dl3       vss       1f

* ------------------------------------------------------------------------------
* Pseudo-differential reference
* ------------------------------------------------------------------------------
* a pass gate stands in for the first inverter of the true branch
xn_pa1      pa_b      dl3       vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xp_pa1      pa_b      dl3       vdtc      vdtc  sg13_lv_pmos w=2u    l=0.13u ng=1
xn_pa2      pa        pa_b      vss       vss   sg13_lv_nmos w=2u    l=0.13u ng=1
xp_pa2      pa        pa_b      vdtc      vdtc  sg13_lv_pmos w=4u    l=0.13u ng=2
xn_na0      na_t      vdtc      dl3       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xp_na0      na_t      vss       dl3       vdtc  sg13_lv_pmos w=2u    l=0.13u ng=1
xn_na1      na        na_t      vss       vss   sg13_lv_nmos w=2u    l=0.13u ng=1
xp_na1      na        na_t      vdtc      vdtc  sg13_lv_pmos w=4u    l=0.13u ng=2
cw_pa_b     pa_b      vss       1f
cw_pa       pa        vss       2f
cw_na_t     na_t      vss       1f
cw_na       na        vss       2f

* cross latch, a quarter of the branch drivers
xn_xa1      na        pa        vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_xa1      na        pa        vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_xa2      pa        na        vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_xa2      pa        na        vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1

* drivers for two pass gates and the ring input, about 25 fF
xn_refp     ref_p     na        vss       vss   sg13_lv_nmos w=4u    l=0.13u ng=2
xp_refp     ref_p     na        vdtc      vdtc  sg13_lv_pmos w=8u    l=0.13u ng=4
xn_refn     ref_n     pa        vss       vss   sg13_lv_nmos w=4u    l=0.13u ng=2
xp_refn     ref_n     pa        vdtc      vdtc  sg13_lv_pmos w=8u    l=0.13u ng=4
cw_ref_p    ref_p     vss       3f
cw_ref_n    ref_n     vss       3f

* ------------------------------------------------------------------------------
* Swapping multiplexer
* ------------------------------------------------------------------------------
* swap is restored to vreg levels; it is static while sel is high
xn_swb      swap_b    swap      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_swb      swap_b    swap      vreg      vreg  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_swt      swap_t    swap_b    vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_swt      swap_t    swap_b    vreg      vreg  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_swap_b   swap_b    vss       2f
cw_swap_t   swap_t    vss       2f

* polarity reverser
xn_pp       x_p       swap_b    ref_p     vss   sg13_lv_nmos w=3u    l=0.13u ng=2
xp_pp       x_p       swap_t    ref_p     vreg  sg13_lv_pmos w=6u    l=0.13u ng=2
xn_np       x_p       swap_t    ref_n     vss   sg13_lv_nmos w=3u    l=0.13u ng=2
xp_np       x_p       swap_b    ref_n     vreg  sg13_lv_pmos w=6u    l=0.13u ng=2
xn_nn       x_n       swap_b    ref_n     vss   sg13_lv_nmos w=3u    l=0.13u ng=2
xp_nn       x_n       swap_t    ref_n     vreg  sg13_lv_pmos w=6u    l=0.13u ng=2
xn_pn       x_n       swap_t    ref_p     vss   sg13_lv_nmos w=3u    l=0.13u ng=2
xp_pn       x_n       swap_b    ref_p     vreg  sg13_lv_pmos w=6u    l=0.13u ng=2
cw_x_p      x_p       vss       2f
cw_x_n      x_n       vss       2f

* injection while sel is high
xn_ip       inj_p     sel       x_p       vss   sg13_lv_nmos w=3u    l=0.13u ng=2
xp_ip       inj_p     sel_n     x_p       vreg  sg13_lv_pmos w=6u    l=0.13u ng=2
xn_in       inj_n     sel       x_n       vss   sg13_lv_nmos w=3u    l=0.13u ng=2
xp_in       inj_n     sel_n     x_n       vreg  sg13_lv_pmos w=6u    l=0.13u ng=2

* recirculation while sel is low, smaller to keep the ring loop fast
xn_rp       inj_p     sel_n     ring_p    vss   sg13_lv_nmos w=2u    l=0.13u ng=1
xp_rp       inj_p     sel       ring_p    vreg  sg13_lv_pmos w=4u    l=0.13u ng=2
xn_rn       inj_n     sel_n     ring_n    vss   sg13_lv_nmos w=2u    l=0.13u ng=1
xp_rn       inj_n     sel       ring_n    vreg  sg13_lv_pmos w=4u    l=0.13u ng=2

* Ring load while sel is high: a copy of the recirculation gate connects
* ring_p to a copy of inj_p's load, so the ring's edge near the injection is
* not advanced. While sel is low the dummy follows x_p, which then sits at
* the level the ring shows just before an edge of the injected polarity, so
* ring_p shares no charge with it when sel rises.
xn_dp       dum_p     sel       ring_p    vss   sg13_lv_nmos w=2u    l=0.13u ng=1
xp_dp       dum_p     sel_n     ring_p    vreg  sg13_lv_pmos w=4u    l=0.13u ng=2
xn_dn       dum_n     sel       ring_n    vss   sg13_lv_nmos w=2u    l=0.13u ng=1
xp_dn       dum_n     sel_n     ring_n    vreg  sg13_lv_pmos w=4u    l=0.13u ng=2
xn_qp       dum_p     sel_n     x_p       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xp_qp       dum_p     sel       x_p       vreg  sg13_lv_pmos w=0.6u  l=0.13u ng=1
xn_qn       dum_n     sel_n     x_n       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xp_qn       dum_n     sel       x_n       vreg  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* stage 1 input gates of the ring; drains on their own sources
xp_lp       vreg      dum_p     vreg      vreg  sg13_lv_pmos w=10u   l=0.13u ng=2
xn_lp       vss       dum_p     vss       vss   sg13_lv_nmos w=8u    l=0.26u ng=2
xp_ln       vreg      dum_n     vreg      vreg  sg13_lv_pmos w=10u   l=0.13u ng=2
xn_ln       vss       dum_n     vss       vss   sg13_lv_nmos w=8u    l=0.26u ng=2
cw_dum_p    dum_p     vss       2f
cw_dum_n    dum_n     vss       2f

* ------------------------------------------------------------------------------
* TDC clock
* ------------------------------------------------------------------------------
* ref_clk is taken from fine_s through as many inverters as the injected
* edge passes, so it leads x_p by the two RC delays above less the trim
* stage (about 210 ps at tt and trim 0). The trim then delays it.
* 0.5 um: least load on fine_s, which also drives ref_dtc
xn_ck1      ck_a      fine_s    vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_ck1      ck_a      fine_s    vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_ck2      ck_b      ck_a      vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xp_ck2      ck_b      ck_a      vdtc      vdtc  sg13_lv_pmos w=2u    l=0.13u ng=1
xn_ck3      ck_c      ck_b      vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xp_ck3      ck_c      ck_b      vdtc      vdtc  sg13_lv_pmos w=2u    l=0.13u ng=1
* 2 um: fanout of about 4 into the trim driver
xn_ck4      ck_e      ck_c      vss       vss   sg13_lv_nmos w=2u    l=0.13u ng=1
xp_ck4      ck_e      ck_c      vdtc      vdtc  sg13_lv_pmos w=4u    l=0.13u ng=2
cw_ck_a     ck_a      vss       1f
cw_ck_b     ck_b      vss       1f
cw_ck_c     ck_c      vss       1f
cw_ck_e     ck_e      vss       1f

* Trim driver, built as the fine driver at half its strength. The rppd
* carries about half of the pull-up resistance, so the step grows about 1.9
* times from ff to ss instead of 2.7 times with the pmos alone. 16 um and
* 4.4 um of rppd give about 4.3 ps a code at tt. The 3 um nmos resets
* ck_d within a nanosecond at ss.
xp_ckd      ck_dr     ck_e      vdtc      vdtc  sg13_lv_pmos w=16u   l=0.13u ng=8
xr_ckd      ck_dr     ck_d      vss       rppd w=1u l=4.4u
xn_ckd      ck_d      ck_e      vss       vss   sg13_lv_nmos w=3u    l=0.13u ng=2
cw_ck_dr    ck_dr     vss       1f
cw_ck_d     ck_d      vss       3f

* binary trim loads as in the fine bank, on the rising edge of ck_d
xs_t0       ck_t0     t0        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
xc_t0       ck_d      ck_t0     cap_cmim w=1.2u l=1.2u m=1
cw_ck_t0    ck_t0     vss       0.2f
xs_t1       ck_t1     t1        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=2
xc_t1       ck_d      ck_t1     cap_cmim w=1.2u l=1.2u m=2
cw_ck_t1    ck_t1     vss       0.4f
xs_t2       ck_t2     t2        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=4
xc_t2       ck_d      ck_t2     cap_cmim w=1.2u l=1.2u m=4
cw_ck_t2    ck_t2     vss       0.8f
xs_t3       ck_t3     t3        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=8
xc_t3       ck_d      ck_t3     cap_cmim w=1.2u l=1.2u m=8
cw_ck_t3    ck_t3     vss       1.6f
xs_t4       ck_t4     t4        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=16
xc_t4       ck_d      ck_t4     cap_cmim w=1.2u l=1.2u m=16
cw_ck_t4    ck_t4     vss       3.2f
xs_t5       ck_t5     t5        vss       vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=32
xc_t5       ck_d      ck_t5     cap_cmim w=1.2u l=1.2u m=32
cw_ck_t5    ck_t5     vss       6.4f

* restoring pair, so the tdc's clock keeps one slope at every code; the
* 2 um output drives the tdc's clock inverter and equalizer gates
xn_ckr      ck_r      ck_d      vss       vss   sg13_lv_nmos w=1.5u  l=0.13u ng=1
xp_ckr      ck_r      ck_d      vdtc      vdtc  sg13_lv_pmos w=3u    l=0.13u ng=2
xn_ckc      ref_clk   ck_r      vss       vss   sg13_lv_nmos w=2u    l=0.13u ng=1
xp_ckc      ref_clk   ck_r      vdtc      vdtc  sg13_lv_pmos w=4u    l=0.13u ng=2
cw_ck_r     ck_r      vss       1f

.ends dtc_fine_mux
