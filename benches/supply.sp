supply bench: ring and DTC timing error from 10 mVpp at 10 MHz on vdd
* ==============================================================================
* supply.sp   supply ripple into regulators, ring and DTC
* ==============================================================================
* A noiseless transient, so every figure is deterministic supply-induced
* jitter and none is random jitter. The ring runs free in recirculation at a
* band and code near 450 MHz at ss, loaded as in the loop. A second
* dtc_fine_mux, behind the coarse DTC, carries the reference edges, so the
* ring is never injected. benches/supply_post.py takes the edge times from
* the waveforms that the run writes.

* band and code of the ring bench's 450 MHz point at ss
.param band=2 code=107

* ------------------------------------------------------------------------------
* Supply network
* ------------------------------------------------------------------------------
* 10 mVpp at 10 MHz at the source, then package and grid: 0.5 ohm and 1 nH
vsup  vsrc  0   dc {vdd} sin({vdd} 5m 10meg)
rsup  vsrc  vl  0.5
lsup  vl    vdd 1n

* clean rail of the crystal oscillator's output driver
vclean clean 0 {vdd}

* ------------------------------------------------------------------------------
* Bias and regulators
* ------------------------------------------------------------------------------
xbias vdd 0 ib1 ib2 ib3 bias
xldo1 vdd 0 ib1 vreg ldo
xldo2 vdd 0 ib2 vdtc ldo

* The regulators settle over microseconds. These sources draw the difference
* between the running and the static load of each regulator while the
* operating point is found, and stop when the ring starts and when the first
* reference edge arrives, so the run starts near its periodic steady state.
.param ireg={0.225m + 0.45m*(vdd - 1.14)} idtc={65.7u + 56.7u*(vdd - 1.2)}
ipre_reg vreg 0 pwl(0 {ireg} 0.40n {ireg} 0.60n 0)
ipre_dtc vdtc 0 pwl(0 {idtc} 4.8n {idtc} 5.0n 0)

* Integrator levels of both regulators with the ring and the DTC running,
* from a 900 ns run of this deck at ss without them, averaged over its last
* 100 ns. The running load rectifies in the gate drive, so they lie 1.4 mV
* (ring) and 0.4 mV (DTC) below the operating point's. Take them again when
* a regulator, the ring or the DTC changes; jitter_mean_period_pp_ps and
* vreg_drift_mv grow when they are stale.
.ic v(xldo1.zc)=0.786955 v(xldo2.zc)=0.864293

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* Logic levels on vdd behind 1 kohm: each bit's source follows the rippled
* rail as a logic output would.
eb0 sb0 0 vdd 0 {band - 2*floor(band/2)}
eb1 sb1 0 vdd 0 {floor(band/2) - 2*floor(band/4)}
eb2 sb2 0 vdd 0 {floor(band/4) - 2*floor(band/8)}
eb3 sb3 0 vdd 0 {floor(band/8) - 2*floor(band/16)}
ed0 sd0 0 vdd 0 {code - 2*floor(code/2)}
ed1 sd1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
ed2 sd2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
ed3 sd3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
ed4 sd4 0 vdd 0 {floor(code/16) - 2*floor(code/32)}
ed5 sd5 0 vdd 0 {floor(code/32) - 2*floor(code/64)}
ed6 sd6 0 vdd 0 {floor(code/64) - 2*floor(code/128)}
ed7 sd7 0 vdd 0 {floor(code/128) - 2*floor(code/256)}
ed8 sd8 0 vdd 0 {floor(code/256) - 2*floor(code/512)}
rb0 sb0 b0 1k
rb1 sb1 b1 1k
rb2 sb2 b2 1k
rb3 sb3 b3 1k
rd0 sd0 d0 1k
rd1 sd1 d1 1k
rd2 sd2 d2 1k
rd3 sd3 d3 1k
rd4 sd4 d4 1k
rd5 sd5 d5 1k
rd6 sd6 d6 1k
rd7 sd7 d7 1k
rd8 sd8 d8 1k

* DTC at coarse tap 4 and fine code 64, near the longest delay the loop
* uses at 450 MHz, and no swap
rhi  hi   vdd 1k
rlo  lo   0   1k
rinj inj_en vdd 1k

* ------------------------------------------------------------------------------
* Oscillator loop
* ------------------------------------------------------------------------------
xdac  vdd 0 vreg ib3 d0 d1 d2 d3 d4 d5 d6 d7 d8 vbn dac
xring vreg 0 vbn b0 b1 b2 b3 inj_p inj_n ring_p ring_n tap_p tap_n ring

* Multiplexer in recirculation. Its reference input is the idle output of a
* gated coarse DTC, so its pulser holds sel low.
xmux    vdtc vreg 0 lo lo lo lo lo lo lo lo
+       lo lo lo lo lo hi lo sel sel_n
+       ring_p ring_n inj_p inj_n ref_dtc ref_clk dtc_fine_mux
xskip   ref_sel ref_dtc hi vreg 0 sg13g2_and2_1
xpulser vreg 0 ref_sel sel sel_n pulser
xtdc    vdd 0 ref_clk ring_p ring_n tdc_q tdc
ctdc_q  tdc_q 0 2f

* Divider input: its clock buffer as drawn, the six clocked gates after it,
* and 56 kohm for the 15 uA that the rest of it draws at 450 MHz / 16.
xdiv_1n div_ck_n tap_p    0    0    sg13_lv_nmos w=0.4u l=0.13u ng=1
xdiv_1p div_ck_n tap_p    vreg vreg sg13_lv_pmos w=0.7u l=0.13u ng=1
xdiv_2n div_ck   div_ck_n 0    0    sg13_lv_nmos w=1.2u l=0.13u ng=2
xdiv_2p div_ck   div_ck_n vreg vreg sg13_lv_pmos w=2u   l=0.13u ng=2
cdiv_ck div_ck   0 12f
rdiv    vreg     0 56k

xout vreg 0 tap_p out outbuf
cout out 0 100f

* Start-up kick: an nmos pulls inj_p low for 0.3 ns, as in the ring bench.
vkick  skick 0 pwl(0 0 50p 0 100p {vdd} 350p {vdd} 400p 0)
xbkick kick skick vdd 0 sg13g2_buf_1
xkick  inj_p kick 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Reference path
* ------------------------------------------------------------------------------
* 40 MHz from a kit buffer on the clean rail, gated on vdd as in the top
vref   ref_s 0 pulse(0 {vdd} 5.0n 0.04n 0.04n 12.46n 25.0n)
xbref  ref_in ref_s clean 0 sg13g2_buf_1
xgate  ref_gated ref_in inj_en vdd 0 sg13g2_and2_1

xcoarse  vdtc 0 ref_gated lo lo hi lo dtc_ref_c dtc_coarse
xfine    vdtc vreg 0 dtc_ref_c lo lo lo lo lo lo hi
+        lo lo lo lo lo hi lo dtc_sel dtc_sel_n
+        dtc_ring_p dtc_ring_n dtc_p dtc_n dtc_ref_dtc dtc_ref_clk dtc_fine_mux
xskip2   dtc_ref_sel dtc_ref_dtc hi vreg 0 sg13g2_and2_1
xpulser2 vreg 0 dtc_ref_sel dtc_sel dtc_sel_n pulser

* The ring outputs that this multiplexer recirculates sit at the levels the
* ring shows before a rising injected edge, and the injected edge sees the
* input gates of ring stage 1 and the tdc's clock gates.
rdtc_rp  dtc_ring_p 0    1k
rdtc_rn  dtc_ring_n vreg 1k
xdtc_pp  vreg dtc_p vreg vreg sg13_lv_pmos w=10u  l=0.13u ng=2
xdtc_np  0    dtc_p 0    0    sg13_lv_nmos w=8u   l=0.26u ng=2
xdtc_pn  vreg dtc_n vreg vreg sg13_lv_pmos w=10u  l=0.13u ng=2
xdtc_nn  0    dtc_n 0    0    sg13_lv_nmos w=8u   l=0.26u ng=2
xdtc_ckn 0    dtc_ref_clk 0   0   sg13_lv_nmos w=3u    l=0.13u ng=2
xdtc_ckp vdd  dtc_ref_clk vdd vdd sg13_lv_pmos w=0.15u l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Wire loads of the analog top
* ------------------------------------------------------------------------------
cw_ib1       ib1         0 5f
cw_ib2       ib2         0 5f
cw_ib3       ib3         0 5f
cw_vbn       vbn         0 4f
cw_ring_p    ring_p      0 3f
cw_ring_n    ring_n      0 3f
cw_inj_p     inj_p       0 2f
cw_inj_n     inj_n       0 2f
cw_tap_p     tap_p       0 3f
cw_tap_n     tap_n       0 1f
cw_sel       sel         0 3f
cw_sel_n     sel_n       0 2f
cw_ref_clk   ref_clk     0 2f
cw_ref_gated ref_gated   0 2f
cw_ref_c     dtc_ref_c   0 2f
cw_ref_dtc   dtc_ref_dtc 0 1.5f
cw_dtc_clk   dtc_ref_clk 0 2f
cw_dtc_sel   dtc_sel     0 3f
cw_dtc_sel_n dtc_sel_n   0 2f
cw_dtc_p     dtc_p       0 2f
cw_dtc_n     dtc_n       0 2f

* A 1 Gohm shunt on every node gives floating nodes a dc path, as in the
* ring bench.
.option method=trap rshunt=1e9

.control
set num_threads=1
set numdgt=12

* ------------------------------------------------------------------------------
* Run plan
* ------------------------------------------------------------------------------
* Started from the operating point, the regulators' integrators settle with
* about 140 ns. With them started at their settled levels (above), two
* ripple periods from 60 ns hold the whole response, which repeats every
* ripple period. The ring's period still creeps after the start, by more
* when the levels above are stale, and supply_post.py takes that linear
* drift out before it forms the windows. 44 ps is 50 steps a period of the
* ring, to keep the run within 6 CPU minutes.
let tstart = 60n
let tspan  = 200n
let tstop  = tstart + tspan
let tstep  = 44p

* ------------------------------------------------------------------------------
* Operating point and transient
* ------------------------------------------------------------------------------
optran 0 1 1 1n 20n 0
tran 100p $&tstop 0 $&tstep
rusage all
wrdata supply_waves.txt v(tap_p) v(tap_n) v(vdd) v(vreg) v(vdtc) v(ref_in) v(dtc_p) v(dtc_n)
echo "$&tstart $&tstop 10e6 25e-9" > supply_times.txt
.endc

.end
