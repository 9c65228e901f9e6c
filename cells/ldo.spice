* ==============================================================================
* ldo.spice   pmos-pass regulator at 0.72 vdd with mirror gate drive
* ==============================================================================
* ib sinks 10 uA into xmd, the diode every bias consumer uses.

.subckt ldo vdd vss ib vout

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* 0.28 / 0.72 split of 240 kohm, 5 uA
xrt   vdd    tap    vss rppd w=0.5u l=129u
xrb   tap    vss    vss rppd w=0.5u l=332u
* 150 kohm with about 20 pF puts the pole at 70 to 80 kHz
xrf   tap    ref    vss rppd w=0.5u l=192u
* inverted pmos with its well on ref, 12 fF/um2
xcf   ref    vss    ref ref sg13_lv_pmos w=180u l=10u ng=18

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* gm/ID 10 at 10 uA
xmd   ib     ib     vss  vss sg13_lv_nmos w=2u   l=1u   ng=1
* tail 40 uA, four times ib
xmt   tail   ib     vss  vss sg13_lv_nmos w=8u   l=1u   ng=4
* gm/ID 10 at 20 uA. The narrow pair holds the tail low enough for amp to
* reach the driver's full-load level at ss.
xmr   mirror vout   tail vss sg13_lv_nmos w=4u   l=1u   ng=1
xmf   amp    ref    tail vss sg13_lv_nmos w=4u   l=1u   ng=1
* gm/ID 12 at 20 uA, so mirror sits near amp at mid load
xml1  mirror mirror vdd  vdd sg13_lv_pmos w=24u  l=1u   ng=4
xml2  amp    mirror vdd  vdd sg13_lv_pmos w=24u  l=1u   ng=4

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* The amplifier is an integrator below 1.5 MHz and a gain of about 2 above
* it, so the output capacitor sets the crossover. Both parts return to vdd,
* which keeps the driver's source-gate voltage free of supply ripple.
* 10 kohm
xrz   amp    zc     vss  rppd w=1u l=40u
* 11 pF
xcc   zc     vdd    cap_cmim w=85u l=85u

* ------------------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------------------
* gm/ID 28 to 12 over 3 to 72 uA
xdrv  nd     amp    vdd  vdd sg13_lv_pmos w=40u  l=0.5u ng=8
* 1 : 12 mirror keeps the driver current and the nd capacitance small
xnd   nd     nd     vss  vss sg13_lv_nmos w=5u   l=0.5u ng=1
xnm   ncas   nd     vss  vss sg13_lv_nmos w=60u  l=0.5u ng=12
* The cascode on ref hides the gate swing from xnm, whose output
* conductance otherwise lets 10 MHz ripple into the pass current.
xncas gate   ref    ncas vss sg13_lv_nmos w=200u l=0.5u ng=40
* A fifth of the pass device. Its 1/gm holds the gate to vdd, so the gate
* pole follows the load (35 MHz at 0.1 mA, 100 MHz at 2 mA) and the pass
* device stays a current source for supply ripple.
xdio  gate   gate   vdd  vdd sg13_lv_pmos w=640u  l=0.5u ng=128

* ------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------
* gm/ID 13 at 4 mA, saturated with 0.13 V to spare at ss, 5 um fingers
xpass vout   gate   vdd  vdd sg13_lv_pmos w=3200u l=0.5u ng=640

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* 0.15 mA minimum load holds the gate drive out of deep subthreshold
xrl   vout   vss    vss  rppd w=1u l=22u
* decap, inverted nmos, 10 um fingers, 440 pF at ss
xcd   vss    vout   vss  vss sg13_lv_nmos w=3800u l=10u ng=380

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_tap    tap    vss 1f
cw_ref    ref    vss 1f
cw_tail   tail   vss 0.5f
cw_mirror mirror vss 0.5f
cw_amp    amp    vss 1f
cw_zc     zc     vss 1f
cw_nd     nd     vss 1f
cw_ncas   ncas   vss 2f
cw_gate   gate   vss 20f

.ends ldo
