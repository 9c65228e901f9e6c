* ==============================================================================
* tdc.spice   StrongARM sign detector with SR latch
* ==============================================================================
* The ring outputs cross near vreg/2, about 0.43 V, so the comparator takes a
* pmos input pair from vdd and resets its outputs to ground.

.subckt tdc vdd vss clk in_p in_n q

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* clk_n is clk inverted on vdd. clk reaches only vreg, so the pmos still sees
* about 0.35 V of gate drive when clk is high. It is long and narrow, under a
* fiftieth of the nmos in W/L, so clk_n falls in tens of ps and sits near
* ground while the comparator evaluates. Its slow rise only starts the reset.
xckn clk_n clk  vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xckp clk_n clk  vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* tail, 2x the pair so the pair sets the current
xtail tail  clk_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* input pair, 1 um: about 2 fF on each ring output, and a voltage offset worth
* well under 1 ps at the 10 mV/ps the difference slews at a crossing
xinp  xp    in_p tail vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn  xn    in_n tail vdd sg13_lv_pmos w=1u l=0.13u ng=1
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
