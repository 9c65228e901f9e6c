* ==============================================================================
* behavioural.spice   behavioural stand-ins for the Squedge leaf cells
* ==============================================================================
* Development material for the behavioural loop deck. Each beh_<cell> has the
* ports of cells/<cell>.spice in the same order, so squedge_beh takes a
* transistor cell by renaming one instance line. Delays are built from ramps
* (1 V a nanosecond on 1 pF) compared with a code-dependent threshold, which
* keeps every edge exact to well under a fine DTC step.

.func hstep(x, w) {0.5*(1 + tanh(x/w))}
.func level(x)    {hstep(x - 0.6, 0.05)}

* ------------------------------------------------------------------------------
* Analog top with behavioural blocks
* ------------------------------------------------------------------------------
.subckt squedge_beh vdd vss ref_in inj_en b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 d8
+ c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 swap mc0 mc1 mc2 skip_n t0 t1 t2 t3 t4 t5
+ tdc_q divq out

* bias and regulators
xbias    vdd vss ib1 ib2 ib3 beh_bias
xldo_reg vdd vss ib1 vreg_out beh_ldo
vsense   vreg_out vreg 0
xldo_dtc vdd vss ib2 vdtc beh_ldo

* ring loop
xdac  vdd vss vreg ib3 d0 d1 d2 d3 d4 d5 d6 d7 d8 vbn beh_dac
xring vreg vss vbn b0 b1 b2 b3 inj_p inj_n ring_p ring_n tap_p tap_n beh_ring

* reference path
xgate    ref_gated ref_in inj_en vdd vss beh_and2
xcoarse  vdtc vss ref_gated c0 c1 c2 c3 ref_c beh_dtc_coarse
xfine    vdtc vreg vss ref_c f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 t5 swap sel
+        sel_n ring_p ring_n inj_p inj_n ref_dtc ref_clk beh_dtc_fine_mux
xskip    ref_sel ref_dtc skip_n vreg vss beh_and2
xpulser  vreg vss ref_sel sel sel_n beh_pulser
xtdc     vdd vss ref_clk ring_p ring_n tdc_q beh_tdc

* divider and output
xdiv vreg vdd vss tap_p mc0 mc1 mc2 inj_en sel div divq beh_divider
xout vreg vss tap_p out beh_outbuf

* start-up
* With hold_ring = 1, vbn is held at ground for the operating point and
* released at 0.5 ns. A stopped ring gives the transistor divider a clean
* clock level, without which its operating point fails to converge, but the
* regulator then sees the ring's whole current as a step. A short current
* pulse into ring_p breaks the symmetry of the behavioural ring.
sstart vbn    vss start vss start_switch
vstart start  vss pwl(0 {hold_ring} 0.5n {hold_ring} 0.52n 0)
.model start_switch sw vt=0.5 vh=0 ron=10 roff=1g
ikick  vss    ring_p pwl(0 0 0.6n 0 0.62n 20u 0.8n 20u 0.82n 0)

* A dummy load of vreg_load stands in for the stopped ring during the
* operating point and hands over to it at 0.5 ns, because the regulator takes
* microseconds to follow a load step. vsense reads the load current.
iload  vreg   vss pwl(0 {vreg_load} 0.5n {vreg_load} 0.52n 0)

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
cw_tap_n     tap_n     vss 1f
cw_ref_gated ref_gated vss 2f
cw_ref_c     ref_c     vss 2f
cw_ref_dtc   ref_dtc   vss 1.5f
cw_ref_clk   ref_clk   vss 2f
cw_sel       sel       vss 3f
cw_sel_n     sel_n     vss 2f
cw_div       div       vss 1f
.ends squedge_beh

* ------------------------------------------------------------------------------
* Bias and regulator
* ------------------------------------------------------------------------------
.subckt beh_bias vdd vss ib1 ib2 ib3 iout=10u
bi1 vdd ib1 i = {iout}*tanh(max(v(vdd) - v(ib1), 0)/0.1)
bi2 vdd ib2 i = {iout}*tanh(max(v(vdd) - v(ib2), 0)/0.1)
bi3 vdd ib3 i = {iout}*tanh(max(v(vdd) - v(ib3), 0)/0.1)
.ends beh_bias

.subckt beh_ldo vdd vss ib vout ratio=0.72 rout=1 cdecap=300p
rib   ib    vss  40k
bref  vset  vss  v = {ratio}*v(vdd)
rpass vset  vout {rout}
cdec  vout  vss  {cdecap}
.ends beh_ldo

* ------------------------------------------------------------------------------
* Current DAC and ring
* ------------------------------------------------------------------------------
* The ring's starve current follows kn*(vbn - vt)^2, so the DAC sets vbn to
* the root of its output current and the frequency moves linearly with code.
.subckt beh_dac vdd vss vreg ib d0 d1 d2 d3 d4 d5 d6 d7 d8 vbn
+ ibase=52.16u ilsb=23.71n kn=1.5m vt=0.35
rib  ib vss 40k
* max() keeps source stepping away from a division by zero
bcode code vss v = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5)
+                  + 64*v(d6) + 128*v(d7) + 256*v(d8))/max(v(vdd), 0.5)
bout vset vss v = {vt} + sqrt(({ibase} + {ilsb}*v(code))/{kn})
rout vset vbn 1k
bdrain vreg vss i = {ibase} + {ilsb}*v(code)
.ends beh_dac

* One inverting half stage with its latch partner z. The pull-up and pull-down
* currents are drawn from vreg and returned to vss, so the supply sees the load.
.subckt beh_ring_half vreg vss istarve x z y latch=0.3 vs=0.05 vk=0.1 cnode=20f
bup vreg y i = v(istarve)*tanh((v(vreg) - v(y))/{vk})
+   *(1 - hstep(v(x) - 0.5*v(vreg), {vs}) + {latch}*(1 - hstep(v(z) - 0.5*v(vreg), {vs})))
bdn y vss  i = v(istarve)*tanh(v(y)/{vk})
+   *(hstep(v(x) - 0.5*v(vreg), {vs}) + {latch}*hstep(v(z) - 0.5*v(vreg), {vs}))
cnode y vss {cnode}
rleak y vss 1g
.ends beh_ring_half

* Frequency is about 8.37 MHz per uA of starve current at band 8 and scales
* with 1/(1 + cu*band), normalised to band 8.
.subckt beh_ring vreg vss vbn b0 b1 b2 b3 in_p in_n out_p out_n tap_p tap_n
+ kn=1.5m vt=0.35 cu=0.063
bband   band    vss v = level(v(b0)) + 2*level(v(b1)) + 4*level(v(b2)) + 8*level(v(b3))
bstarve istarve vss v = {kn}*pow(max(v(vbn) - {vt}, 0), 2)*(1 + 8*{cu})/(1 + {cu}*v(band))

x1p vreg vss istarve in_p  n1    p1    beh_ring_half
x1n vreg vss istarve in_n  p1    n1    beh_ring_half
x2p vreg vss istarve p1    n2    p2    beh_ring_half
x2n vreg vss istarve n1    p2    n2    beh_ring_half
x3p vreg vss istarve p2    tap_n tap_p beh_ring_half
x3n vreg vss istarve n2    tap_p tap_n beh_ring_half
x4p vreg vss istarve tap_p n4    p4    beh_ring_half
x4n vreg vss istarve tap_n p4    n4    beh_ring_half
x5p vreg vss istarve p4    out_n out_p beh_ring_half
x5n vreg vss istarve n4    out_p out_n beh_ring_half

cin_p in_p vss 5f
cin_n in_n vss 5f
.ends beh_ring

* ------------------------------------------------------------------------------
* Reference path
* ------------------------------------------------------------------------------
* Delays in nanoseconds: tap 0 at delay0, step per coarse code, and a pulse of
* width after the selected tap rises.
.subckt beh_dtc_coarse vdtc vss ref_in c0 c1 c2 c3 ref_c
+ delay0=0.15 step=0.22 width=4
bramp vss ramp i = 1m*hstep(v(ref_in) - 0.6, 0.02) - (1 - hstep(v(ref_in) - 0.6, 0.02))*v(ramp)/10
cramp ramp vss 1p
rleak ramp vss 1g
bcode code vss v = level(v(c0)) + 2*level(v(c1)) + 4*level(v(c2)) + 8*level(v(c3))
bout  tap  vss v = v(vdtc)*hstep(v(ramp) - {delay0} - {step}*v(code), 0.01)
+                 *hstep({delay0} + {step}*v(code) + {width} - v(ramp), 0.01)
rout  tap  ref_c 100
.ends beh_dtc_coarse

* ref_dtc leads the injected edge by early, and ref_clk leads it by the TDC's
* own clock-to-decision delay (zero for beh_tdc).
.subckt beh_dtc_fine_mux vdtc vreg vss ref_c f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 t5
+ swap sel sel_n
+ ring_p ring_n inj_p inj_n ref_dtc ref_clk
+ delay0=0.05 step=0.002 early=0.315 decision=0 gon=1m

* fine delay
bramp vss ramp i = 1m*hstep(v(ref_c) - 0.5*v(vdtc), 0.02) - (1 - hstep(v(ref_c) - 0.5*v(vdtc), 0.02))*v(ramp)/10
cramp ramp vss 1p
rleak ramp vss 1g
bcode code vss v = level(v(f0)) + 2*level(v(f1)) + 4*level(v(f2)) + 8*level(v(f3))
+                + 16*level(v(f4)) + 32*level(v(f5)) + 64*level(v(f6))
bdel  delay vss v = {delay0} + {step}*v(code)

* edges
bdtc  dtc_int vss v = v(vdtc)*hstep(v(ramp) - v(delay), 0.01)
rdtc  dtc_int ref_dtc 100
bref  ref_p   vss v = v(vdtc)*hstep(v(ramp) - v(delay) - {early}, 0.01)
bnref ref_n   vss v = v(vdtc) - v(ref_p)
bclk  clk_int vss v = v(vreg)*hstep(v(ramp) - v(delay) - {early} + {decision}, 0.01)
rclk  clk_int ref_clk 100

* swapping multiplexer
bsel  on  vss v = hstep(v(sel) - v(sel_n), 0.05)
bswap inv vss v = level(v(swap))
binjp vss inj_p i = {gon}*(v(on)*((1 - v(inv))*(v(ref_p) - v(inj_p)) + v(inv)*(v(ref_n) - v(inj_p)))
+                          + (1 - v(on))*(v(ring_p) - v(inj_p)))
binjn vss inj_n i = {gon}*(v(on)*((1 - v(inv))*(v(ref_n) - v(inj_n)) + v(inv)*(v(ref_p) - v(inj_n)))
+                          + (1 - v(on))*(v(ring_n) - v(inj_n)))
bretp vss ring_p i = {gon}*(1 - v(on))*(v(inj_p) - v(ring_p))
bretn vss ring_n i = {gon}*(1 - v(on))*(v(inj_n) - v(ring_n))
cw_inj_p inj_p vss 2f
cw_inj_n inj_n vss 2f
rleak_p  inj_p vss 1g
rleak_n  inj_n vss 1g
.ends beh_dtc_fine_mux

.subckt beh_pulser vreg vss ref_dtc sel sel_n width=0.6
bramp vss ramp i = 1m*hstep(v(ref_dtc) - 0.5*v(vreg), 0.02) - (1 - hstep(v(ref_dtc) - 0.5*v(vreg), 0.02))*v(ramp)/10
cramp ramp vss 1p
rleak ramp vss 1g
bsel  sel_int  vss v = v(vreg)*hstep(v(ref_dtc) - 0.5*v(vreg), 0.02)*hstep({width} - v(ramp), 0.01)
bseln seln_int vss v = v(vreg) - v(sel_int)
rsel  sel_int  sel   1k
rseln seln_int sel_n 1k
.ends beh_pulser

* Master tracks in_p - in_n while clk is low, slave copies it while clk is
* high, so q changes only at the rising edge of clk.
.subckt beh_tdc vdd vss clk in_p in_n q
bclk    high   vss v = hstep(v(clk) - 0.36*v(vdd), 0.005)
bmaster vss master i = 1m*(1 - v(high))*(v(in_p) - v(in_n) - v(master))
cmaster master vss 1f
rmaster master vss 1g
bslave  vss slave  i = 1m*v(high)*(v(master) - v(slave))
cslave  slave  vss 1f
rslave  slave  vss 1g
bq      q_int  vss v = v(vdd)*hstep(v(slave), 0.002)
rq      q_int  q   1k
.ends beh_tdc

* ------------------------------------------------------------------------------
* Divider and output buffer
* ------------------------------------------------------------------------------
* Down counter of ring edges in XSPICE gates: at count 0 (div) it reloads
* mc + 8, so div repeats every mc + 9 edges. From the rise of inj_en until the
* end of the first sel pulse the count is held at 1, which puts div on the
* first ring edge after that injection. divq toggles on every second div.
* Note that a ring edge still in flight from before the first injection can
* take that first count, which moves div one ring period early for good.
.subckt beh_divider vreg vdd vss clk mc0 mc1 mc2 inj_en sel div divq
aring  [clk sel]                [dclk dsel]          bridge_vreg
alogic [mc0 mc1 mc2 inj_en]     [dm0 dm1 dm2 dinj]   bridge_vdd
.model bridge_vreg adc_bridge in_low=0.43 in_high=0.43 rise_delay=1p fall_delay=1p
.model bridge_vdd  adc_bridge in_low=0.6  in_high=0.6  rise_delay=1p fall_delay=1p

* hold until the end of the first sel pulse
aone   one  pullup
.model pullup d_pullup
anoinj dinj dnoinj inverter
anosel dsel dnosel inverter
.model inverter d_inverter rise_delay=1p fall_delay=1p
aseen  one dnosel NULL dnoinj seen NULL flop
ahold  [dinj seen] hold lut_hold
.model lut_hold d_lut table_values="0100" rise_delay=1p fall_delay=1p

* counter
ac0 n0 dclk hold NULL q0 NULL flop
ac1 n1 dclk NULL hold q1 NULL flop
ac2 n2 dclk NULL hold q2 NULL flop
ac3 n3 dclk NULL hold q3 NULL flop
an0 [q0 q1 q2 q3 dm0 dm1 dm2] n0 lut_n0
an1 [q0 q1 q2 q3 dm0 dm1 dm2] n1 lut_n1
an2 [q0 q1 q2 q3 dm0 dm1 dm2] n2 lut_n2
an3 [q0 q1 q2 q3 dm0 dm1 dm2] n3 lut_n3
.model lut_n0 d_lut rise_delay=1p fall_delay=1p table_values=
+ "00101010101010101010101010101010001010101010101010101010101010100010101010101010101010101010101000101010101010101010101010101010"
.model lut_n1 d_lut rise_delay=1p fall_delay=1p table_values=
+ "00011001100110010001100110011001100110011001100110011001100110010001100110011001000110011001100110011001100110011001100110011001"
.model lut_n2 d_lut rise_delay=1p fall_delay=1p table_values=
+ "00000111100001110000011110000111000001111000011100000111100001111000011110000111100001111000011110000111100001111000011110000111"
.model lut_n3 d_lut rise_delay=1p fall_delay=1p table_values=
+ "10000000011111111000000001111111100000000111111110000000011111111000000001111111100000000111111110000000011111111000000001111111"
azero  [q0 q1 q2 q3] tc lut_zero
.model lut_zero d_lut table_values="1000000000000000" rise_delay=1p fall_delay=1p

* divide by four
atog  [toggle tc]       ntoggle lut_xor
.model lut_xor d_lut table_values="0110" rise_delay=1p fall_delay=1p
aquad [quarter toggle tc] nquarter lut_quarter
.model lut_quarter d_lut table_values="01010110" rise_delay=1p fall_delay=1p
aft   ntoggle  dclk NULL NULL toggle  NULL flop
afq   nquarter dclk NULL NULL quarter NULL flop
.model flop d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0

* outputs
aout   [tc quarter] [div_unit divq_unit] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 t_rise=30p t_fall=30p
bdiv   div_int  vss v = v(vreg)*v(div_unit)
bdivq  divq_int vss v = v(vdd)*v(divq_unit)
rdiv   div_int  div  500
rdivq  divq_int divq 500
.ends beh_divider

.subckt beh_outbuf vreg vss in out
cin  in      vss 2f
bout out_int vss v = v(vreg)*hstep(v(in) - 0.5*v(vreg), 0.02)
rout out_int out 200
.ends beh_outbuf

* ------------------------------------------------------------------------------
* Kit gate stand-ins (sg13g2_and2_1, sg13g2_buf_1 port order)
* ------------------------------------------------------------------------------
.subckt beh_and2 X A B VDD VSS
ca   A     VSS 2f
cb   B     VSS 2f
bx   x_int VSS v = v(VDD)*hstep(v(A) - 0.5*v(VDD), 0.03)*hstep(v(B) - 0.5*v(VDD), 0.03)
rx   x_int X   500
.ends beh_and2

.subckt beh_buf X A VDD VSS
ca   A     VSS 2f
bx   x_int VSS v = v(VDD)*hstep(v(A) - 0.5*v(VDD), 0.03)
rx   x_int X   500
.ends beh_buf
