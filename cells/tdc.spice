* ==============================================================================
* tdc.spice   StrongARM sign detector with SR latch
* ==============================================================================
* The ring outputs cross between 0.43 and 0.65 V, so the comparator takes a
* pmos input pair from vdd and resets its outputs to ground.

.subckt tdc vdd vss clk in_p in_n q

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* clk_n is clk inverted on vdd. clk reaches only vreg, so the pmos still sees
* about 0.35 V of gate drive when clk is high. It is long and narrow, under a
* fiftieth of the nmos in W/L, so clk_n falls in tens of ps and sits near
* ground while the comparator evaluates. Its slow rise only starts the reset
* and the tracking.
xckn clk_n clk  vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xckp clk_n clk  vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1

* ------------------------------------------------------------------------------
* Sampling switches
* ------------------------------------------------------------------------------
* The comparator resolves 80 to 230 ps after its clock, with an aperture that
* moves with corner and input slope. The inputs are therefore held at the
* fall of clk_n, which turns these switches off before the tail turns on, and
* the comparator resolves the held values. The hold instant is placed on the
* aligned point by the timing of clk in dtc_fine_mux.
* 1.9 um. The large input pair below decides sooner after the hold, which
* with 1.5 um switches put the balance 11 ps early. The lower on-resistance
* shortens the hold node's lag by as much, so the balance stays at 27.9 ps
* in the swap bench's tdc deck at tt without mismatch.
xsp  hold_p clk_n in_p vss sg13_lv_nmos w=1.9u l=0.13u ng=1
xsn  hold_n clk_n in_n vss sg13_lv_nmos w=1.9u l=0.13u ng=1

* hold, 9 fF, so the tail's turn-on does not shrink the held difference
xchp hold_p vss cap_cmim w=2.4u l=2.4u
xchn hold_n vss cap_cmim w=2.4u l=2.4u

* Where the ring outputs cross near 0.65 V the input pair has little
* overdrive, and a held difference of a few mV took 2 ns to resolve. The fall
* of clk_n pulls both hold nodes down by about 0.2 V through 2.7 fF, after
* the switches have opened.
xccp hold_p clk_n cap_cmim w=1.3u l=1.3u
xccn hold_n clk_n cap_cmim w=1.3u l=1.3u

* ------------------------------------------------------------------------------
* Dummy hold
* ------------------------------------------------------------------------------
* While the hold switches are open, a copy of the switch and both capacitors
* loads each ring output, so the ring sees the same load for the 4 ns that
* clk is high as while tracking. Without it ring_p lost about 12 fF and the
* ring's periods after each injection ran fast. The copies close one
* inverter after the hold, inside the select pulse, where a kick on ring_p
* does not reach the ring's first stage. While open they are shorted
* together, so each closes near the level at which ring_p and ring_n cross
* and the kick is common to both.
xckb  ck_b  clk_n vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xckbp ck_b  clk_n vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1
* same width as the hold switches
xdsp  dum_p ck_b  in_p vss  sg13_lv_nmos w=1.9u l=0.13u ng=1
xdsn  dum_n ck_b  in_n vss  sg13_lv_nmos w=1.9u l=0.13u ng=1
xdcp  dum_p vss   cap_cmim w=2.4u l=2.4u
xdcn  dum_n vss   cap_cmim w=2.4u l=2.4u
xdccp dum_p vss   cap_cmim w=1.3u l=1.3u
xdccn dum_n vss   cap_cmim w=1.3u l=1.3u
* A quarter of an input device's gate stands in for the comparator's input
* pair, which the ring sees through the hold switch only while tracking.
* Without it ring_p ran 10 ps fast in the period after each injection.
xdgp  vdd   dum_p vdd  vdd  sg13_lv_pmos w=1u l=0.26u ng=1
xdgn  vdd   dum_n vdd  vdd  sg13_lv_pmos w=1u l=0.26u ng=1

* Equalizer, off as soon as clk rises and on again two inverters after ck_b
* has fallen, so it never bridges ring_p and ring_n through the copies'
* switches
xbd1n ck_bn ck_b  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xbd1p ck_bn ck_b  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
xbd2n ck_bd ck_bn vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xbd2p ck_bd ck_bn vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
xeqa  eq    clk   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xeqb  eq    ck_bd vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xeqc  eq_s  clk   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
xeqd  eq    ck_bd eq_s vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
xeq   dum_p eq    dum_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* tail, 2 um, the W/L of one input device
xtail tail  clk_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* input pair, 4 um by 0.26 um. An offset here moves the balance one way on
* rising ring edges and the other way on falling ones, and the swap
* calibration takes that difference for a swap offset. At 1 um by 0.13 um
* the tdc's own mismatch gave up to 8.3 ps of rise-fall difference over 8
* samples at tt, most of it from this pair. Eight times the area cuts the
* Vt spread of each device from 6.1 to 2.2 mV (2.2 mV um), and at twice the
* length the kit's 2 nm length spread moves the current 0.18 %/nm instead of
* 0.70 %/nm.
xinp  xp    hold_p tail vdd sg13_lv_pmos w=4u l=0.26u ng=2
xinn  xn    hold_n tail vdd sg13_lv_pmos w=4u l=0.26u ng=2
* regenerative pair, pmos from the pair drains and nmos to ground. The nmos
* are the stronger half so the latch still resolves when the inputs reverse
* during evaluation.
xlpp  on    op   xp   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlpn  op    on   xn   vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlnp  on    op   vss  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xlnn  op    on   vss  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* Reset to ground while clk is low. xp and xn get no reset of their own: they
* discharge through the regenerative pmos to about one threshold, so the
* pair conducts as soon as the tail turns on.
xrop  op    clk_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xron  on    clk_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* ------------------------------------------------------------------------------
* SR latch and output
* ------------------------------------------------------------------------------
* op sets and on resets; both are low during reset, so the latch holds
xs1n1 qi    on   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs1n2 qi    qi_n vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs1p1 ps1   on   vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xs1p2 qi    qi_n ps1  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xs2n1 qi_n  op   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs2n2 qi_n  qi   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs2p1 ps2   op   vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xs2p2 qi_n  qi   ps2  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* output drive into a kit flop input
xqn   q     qi_n vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xqp   q     qi_n vdd  vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_clk_n clk_n vss 2f
cw_hold_p hold_p vss 0.5f
cw_hold_n hold_n vss 0.5f
cw_ck_b  ck_b  vss 0.5f
cw_dum_p dum_p vss 1f
cw_dum_n dum_n vss 1f
cw_ck_bn ck_bn vss 0.3f
cw_ck_bd ck_bd vss 0.3f
cw_eq    eq    vss 0.3f
cw_eq_s  eq_s  vss 0.2f
cw_tail  tail  vss 1f
cw_xp    xp    vss 0.5f
cw_xn    xn    vss 0.5f
cw_op    op    vss 1f
cw_on    on    vss 1f
cw_ps1   ps1   vss 0.3f
cw_ps2   ps2   vss 0.3f
cw_qi    qi    vss 0.5f
cw_qi_n  qi_n  vss 1f

.ends tdc
