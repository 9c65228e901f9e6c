* ==============================================================================
* bias.spice   beta-multiplier bias with three 10 uA outputs
* ==============================================================================
* Each output sources 10 uA into a diode-connected sg13_lv_nmos of w=2u l=1u
* ng=1 at the consumer, about 0.42 V at tt.

.subckt bias vdd vss ib1 ib2 ib3

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* pmos mirror, gm/ID 13 at 10 uA, L 2 for ro
xm3  vbp  vbp  vdd vdd sg13_lv_pmos w=30u l=2u ng=6
xm4  vbn  vbp  vdd vdd sg13_lv_pmos w=30u l=2u ng=6
* diode, gm/ID 10 at 10 uA
xm1  vbn  vbn  vss vss sg13_lv_nmos w=4u  l=2u ng=1
* K = 4, gm/ID 17
xm2  d2   vbn  src vss sg13_lv_nmos w=16u l=2u ng=4
* The cascode holds the drain of xm2, whose output conductance otherwise
* sets most of the supply sensitivity of the core.
xk2  vbp  vbnc d2  vss sg13_lv_nmos w=8u  l=2u ng=2
* About 6.8 kohm of rppd in series with 2 kohm of rsil, 10.3 uA at tt. The
* rsil's +3100 ppm/K holds the current up when cold and down when hot, so the
* top band keeps its range at ss, -40 C and the bottom band at ff, 125 C.
xrs  src  mid  vss rppd w=1u l=26u
xrt  mid  vss  vss rsil w=1u l=285u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* weak pull-up, 0.3 uA
xs1  su   vss  vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
* releases su at about a quarter of the core current
xs2  su   vbn  vss vss sg13_lv_nmos w=0.5u  l=2u  ng=1
* gate lines pulled low while su is high
xs3  vbp  su   vss vss sg13_lv_nmos w=1u    l=0.5u ng=1
xs4  vbpc su   vss vss sg13_lv_nmos w=0.5u  l=1u  ng=1
xs5  vbpf su   vss vss sg13_lv_nmos w=0.5u  l=1u  ng=1
* follower lifts vbnc, so xk2 does not starve the core at start
xs6  vdd  su   vbnc vss sg13_lv_nmos w=0.5u l=1u  ng=1

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* a twelfth of xm3, L 4 for ro
xm11 vbnc vbp  vdd vdd sg13_lv_pmos w=5u l=4u ng=1
* two diodes put d2 about 0.25 V above src
xm12 vbnc vbnc n12 vss sg13_lv_nmos w=1u l=3u ng=1
xm13 n12  n12  vss vss sg13_lv_nmos w=1u l=3u ng=1
* quarter of xm1, L 4 for ro
xm10 vbpc vbn  vss vss sg13_lv_nmos w=2u l=4u ng=1
* The output cascode gate sits a 0.47 V rppd drop below a quarter replica of
* xm3, so the drop tracks the core current across corners and the output
* mirrors keep about 0.28 V across them.
xm9  p9   p9   vdd vdd sg13_lv_pmos w=7.5u l=2u ng=2
xr3  p9   vbpc vss rppd w=0.5u l=360u
* ties the cascode gate to vdd above 1 MHz
xcc  vdd  vbpc vdd vdd sg13_lv_pmos w=10u l=10u ng=1

* ------------------------------------------------------------------------------
* Output filter
* ------------------------------------------------------------------------------
* The output gates follow the core through a 25 kohm, 6 pF low-pass to vdd.
* A longer time constant rejects more ripple but delays the start-up.
xrf1 vbp  vbpf vss rhigh w=0.5u l=9u
xcf1 vdd  vbpf vdd vdd sg13_lv_pmos w=20u l=20u ng=1

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* copies of xm4
xo1  x1   vbpf vdd vdd sg13_lv_pmos w=30u l=2u ng=6
xo2  x2   vbpf vdd vdd sg13_lv_pmos w=30u l=2u ng=6
xo3  x3   vbpf vdd vdd sg13_lv_pmos w=30u l=2u ng=6
* small cascodes, gm/ID 7, keep drain capacitance off the outputs
xc1  ib1  vbpc x1  vdd sg13_lv_pmos w=2u l=0.5u ng=1
xc2  ib2  vbpc x2  vdd sg13_lv_pmos w=2u l=0.5u ng=1
xc3  ib3  vbpc x3  vdd sg13_lv_pmos w=2u l=0.5u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_vbp  vbp  vss 2f
cw_vbn  vbn  vss 2f
cw_vbpc vbpc vss 2f
cw_vbnc vbnc vss 1f
cw_vbpf vbpf vss 2f
cw_n12  n12  vss 0.5f
cw_p9   p9   vss 0.5f
cw_d2   d2   vss 0.5f
cw_src  src  vss 0.5f
cw_su   su   vss 0.5f
cw_x1   x1   vss 0.5f
cw_x2   x2   vss 0.5f
cw_x3   x3   vss 0.5f

.ends bias
