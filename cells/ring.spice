* ==============================================================================
* ring.spice   five-stage pseudo-differential current-starved ring
* ==============================================================================

.subckt ring vreg vss vbn b0 b1 b2 b3 in_p in_n out_p out_n tap_p tap_n

* Band 0 (b3..b0 = 0000) is the fastest band. Each stage side carries the
* same binary cmim bank, so the band code loads all ten nodes alike.

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------
* inverters. A 0.26 um pmos held band 0 near 420 MHz, so the pmos
* stays at 0.13 um. The nmos is a switch above the starve device, at
* twice the minimum length for flicker and 8 um wide so that the starve
* device still sets the falling current at ss.
xpp1 s1p   in_p  vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2
xnp1 s1p   in_p  t1   vss  sg13_lv_nmos w=8u  l=0.26u ng=2
xpn1 s1n   in_n  vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2
xnn1 s1n   in_n  t1   vss  sg13_lv_nmos w=8u  l=0.26u ng=2

* latch, pmos at 0.15 of the inverter's. At 0.25 it cost 6 % of the top
* frequency.
xlpp1 s1p   s1n   vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xlnp1 s1p   s1n   t1   vss  sg13_lv_nmos w=0.75u l=0.26u ng=1
xlpn1 s1n   s1p   vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xlnn1 s1n   s1p   t1   vss  sg13_lv_nmos w=0.75u l=0.26u ng=1

* starve device, 8 times the vbn diode of the dac (3.5/0.5 um). One
* device serves both sides, so the p and n falls see the same current.
xs1 t1 vbn vss vss sg13_lv_nmos w=28u l=0.5u ng=4

* band bank: unit cmim about 7.6 fF, switch 0.4 um per unit for an RC
* near 20 ps against a 150 ps stage
xc1p0 s1p   c1p0 cap_cmim w=2.20u l=2.20u m=1
xw1p0 c1p0 b0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xc1p1 s1p   c1p1 cap_cmim w=2.20u l=2.20u m=2
xw1p1 c1p1 b1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc1p2 s1p   c1p2 cap_cmim w=2.20u l=2.20u m=4
xw1p2 c1p2 b2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xc1p3 s1p   c1p3 cap_cmim w=2.20u l=2.20u m=8
xw1p3 c1p3 b3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4
xc1n0 s1n   c1n0 cap_cmim w=2.20u l=2.20u m=1
xw1n0 c1n0 b0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xc1n1 s1n   c1n1 cap_cmim w=2.20u l=2.20u m=2
xw1n1 c1n1 b1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc1n2 s1n   c1n2 cap_cmim w=2.20u l=2.20u m=4
xw1n2 c1n2 b2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xc1n3 s1n   c1n3 cap_cmim w=2.20u l=2.20u m=8
xw1n3 c1n3 b3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4

* wire loads
cw_s1p   s1p   vss 3f
cw_s1n   s1n   vss 3f
cw_t1    t1    vss 1f
cw_c1p0  c1p0  vss 0.3f
cw_c1p1  c1p1  vss 0.3f
cw_c1p2  c1p2  vss 0.3f
cw_c1p3  c1p3  vss 0.3f
cw_c1n0  c1n0  vss 0.3f
cw_c1n1  c1n1  vss 0.3f
cw_c1n2  c1n2  vss 0.3f
cw_c1n3  c1n3  vss 0.3f

* ------------------------------------------------------------------------------
* Stage 2, sized as stage 1
* ------------------------------------------------------------------------------
* inverters
xpp2 s2p   s1p   vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2
xnp2 s2p   s1p   t2   vss  sg13_lv_nmos w=8u  l=0.26u ng=2
xpn2 s2n   s1n   vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2
xnn2 s2n   s1n   t2   vss  sg13_lv_nmos w=8u  l=0.26u ng=2

* latch
xlpp2 s2p   s2n   vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xlnp2 s2p   s2n   t2   vss  sg13_lv_nmos w=0.75u l=0.26u ng=1
xlpn2 s2n   s2p   vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xlnn2 s2n   s2p   t2   vss  sg13_lv_nmos w=0.75u l=0.26u ng=1

* starve
xs2 t2 vbn vss vss sg13_lv_nmos w=28u l=0.5u ng=4

* band bank
xc2p0 s2p   c2p0 cap_cmim w=2.20u l=2.20u m=1
xw2p0 c2p0 b0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xc2p1 s2p   c2p1 cap_cmim w=2.20u l=2.20u m=2
xw2p1 c2p1 b1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc2p2 s2p   c2p2 cap_cmim w=2.20u l=2.20u m=4
xw2p2 c2p2 b2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xc2p3 s2p   c2p3 cap_cmim w=2.20u l=2.20u m=8
xw2p3 c2p3 b3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4
xc2n0 s2n   c2n0 cap_cmim w=2.20u l=2.20u m=1
xw2n0 c2n0 b0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xc2n1 s2n   c2n1 cap_cmim w=2.20u l=2.20u m=2
xw2n1 c2n1 b1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc2n2 s2n   c2n2 cap_cmim w=2.20u l=2.20u m=4
xw2n2 c2n2 b2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xc2n3 s2n   c2n3 cap_cmim w=2.20u l=2.20u m=8
xw2n3 c2n3 b3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4

* wire loads
cw_s2p   s2p   vss 3f
cw_s2n   s2n   vss 3f
cw_t2    t2    vss 1f
cw_c2p0  c2p0  vss 0.3f
cw_c2p1  c2p1  vss 0.3f
cw_c2p2  c2p2  vss 0.3f
cw_c2p3  c2p3  vss 0.3f
cw_c2n0  c2n0  vss 0.3f
cw_c2n1  c2n1  vss 0.3f
cw_c2n2  c2n2  vss 0.3f
cw_c2n3  c2n3  vss 0.3f

* ------------------------------------------------------------------------------
* Stage 3, sized as stage 1
* ------------------------------------------------------------------------------
* inverters
xpp3 tap_p s2p   vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2
xnp3 tap_p s2p   t3   vss  sg13_lv_nmos w=8u  l=0.26u ng=2
xpn3 tap_n s2n   vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2
xnn3 tap_n s2n   t3   vss  sg13_lv_nmos w=8u  l=0.26u ng=2

* latch
xlpp3 tap_p tap_n vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xlnp3 tap_p tap_n t3   vss  sg13_lv_nmos w=0.75u l=0.26u ng=1
xlpn3 tap_n tap_p vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xlnn3 tap_n tap_p t3   vss  sg13_lv_nmos w=0.75u l=0.26u ng=1

* starve
xs3 t3 vbn vss vss sg13_lv_nmos w=28u l=0.5u ng=4

* band bank
xc3p0 tap_p c3p0 cap_cmim w=2.20u l=2.20u m=1
xw3p0 c3p0 b0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xc3p1 tap_p c3p1 cap_cmim w=2.20u l=2.20u m=2
xw3p1 c3p1 b1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc3p2 tap_p c3p2 cap_cmim w=2.20u l=2.20u m=4
xw3p2 c3p2 b2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xc3p3 tap_p c3p3 cap_cmim w=2.20u l=2.20u m=8
xw3p3 c3p3 b3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4
xc3n0 tap_n c3n0 cap_cmim w=2.20u l=2.20u m=1
xw3n0 c3n0 b0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xc3n1 tap_n c3n1 cap_cmim w=2.20u l=2.20u m=2
xw3n1 c3n1 b1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc3n2 tap_n c3n2 cap_cmim w=2.20u l=2.20u m=4
xw3n2 c3n2 b2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xc3n3 tap_n c3n3 cap_cmim w=2.20u l=2.20u m=8
xw3n3 c3n3 b3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4

* tap_n dummy. tap_p drives the divider's clock input and the output
* buffer, so tap_n gets copies of both first stages with their next gates,
* and the p and n sides switch into the same load.
xtdn1 tdk   tap_n vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xtdp1 tdk   tap_n vreg vreg sg13_lv_pmos w=0.7u l=0.13u ng=1
xtdn2 vss   tdk   vss  vss  sg13_lv_nmos w=1.2u l=0.13u ng=2
xtdp2 vreg  tdk   vreg vreg sg13_lv_pmos w=2u   l=0.13u ng=2
xton1 tdo   tap_n vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xtop1 tdo   tap_n vreg vreg sg13_lv_pmos w=2u   l=0.13u ng=1
xton2 vss   tdo   vss  vss  sg13_lv_nmos w=3u   l=0.13u ng=1
xtop2 vreg  tdo   vreg vreg sg13_lv_pmos w=6u   l=0.13u ng=2

* wire loads
cw_tap_p tap_p vss 3f
cw_tap_n tap_n vss 3f
cw_tdk   tdk   vss 1f
cw_tdo   tdo   vss 1f
cw_t3    t3    vss 1f
cw_c3p0  c3p0  vss 0.3f
cw_c3p1  c3p1  vss 0.3f
cw_c3p2  c3p2  vss 0.3f
cw_c3p3  c3p3  vss 0.3f
cw_c3n0  c3n0  vss 0.3f
cw_c3n1  c3n1  vss 0.3f
cw_c3n2  c3n2  vss 0.3f
cw_c3n3  c3n3  vss 0.3f

* ------------------------------------------------------------------------------
* Stage 4, sized as stage 1
* ------------------------------------------------------------------------------
* inverters
xpp4 s4p   tap_p vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2
xnp4 s4p   tap_p t4   vss  sg13_lv_nmos w=8u  l=0.26u ng=2
xpn4 s4n   tap_n vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2
xnn4 s4n   tap_n t4   vss  sg13_lv_nmos w=8u  l=0.26u ng=2

* latch
xlpp4 s4p   s4n   vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xlnp4 s4p   s4n   t4   vss  sg13_lv_nmos w=0.75u l=0.26u ng=1
xlpn4 s4n   s4p   vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xlnn4 s4n   s4p   t4   vss  sg13_lv_nmos w=0.75u l=0.26u ng=1

* starve
xs4 t4 vbn vss vss sg13_lv_nmos w=28u l=0.5u ng=4

* band bank
xc4p0 s4p   c4p0 cap_cmim w=2.20u l=2.20u m=1
xw4p0 c4p0 b0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xc4p1 s4p   c4p1 cap_cmim w=2.20u l=2.20u m=2
xw4p1 c4p1 b1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc4p2 s4p   c4p2 cap_cmim w=2.20u l=2.20u m=4
xw4p2 c4p2 b2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xc4p3 s4p   c4p3 cap_cmim w=2.20u l=2.20u m=8
xw4p3 c4p3 b3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4
xc4n0 s4n   c4n0 cap_cmim w=2.20u l=2.20u m=1
xw4n0 c4n0 b0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xc4n1 s4n   c4n1 cap_cmim w=2.20u l=2.20u m=2
xw4n1 c4n1 b1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc4n2 s4n   c4n2 cap_cmim w=2.20u l=2.20u m=4
xw4n2 c4n2 b2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xc4n3 s4n   c4n3 cap_cmim w=2.20u l=2.20u m=8
xw4n3 c4n3 b3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4

* wire loads
cw_s4p   s4p   vss 3f
cw_s4n   s4n   vss 3f
cw_t4    t4    vss 1f
cw_c4p0  c4p0  vss 0.3f
cw_c4p1  c4p1  vss 0.3f
cw_c4p2  c4p2  vss 0.3f
cw_c4p3  c4p3  vss 0.3f
cw_c4n0  c4n0  vss 0.3f
cw_c4n1  c4n1  vss 0.3f
cw_c4n2  c4n2  vss 0.3f
cw_c4n3  c4n3  vss 0.3f

* ------------------------------------------------------------------------------
* Stage 5, sized as stage 1
* ------------------------------------------------------------------------------
* inverters
xpp5 out_p s4p   vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2
xnp5 out_p s4p   t5   vss  sg13_lv_nmos w=8u  l=0.26u ng=2
xpn5 out_n s4n   vreg vreg sg13_lv_pmos w=10u l=0.13u ng=2
xnn5 out_n s4n   t5   vss  sg13_lv_nmos w=8u  l=0.26u ng=2

* latch
xlpp5 out_p out_n vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xlnp5 out_p out_n t5   vss  sg13_lv_nmos w=0.75u l=0.26u ng=1
xlpn5 out_n out_p vreg vreg sg13_lv_pmos w=1.5u  l=0.13u ng=1
xlnn5 out_n out_p t5   vss  sg13_lv_nmos w=0.75u l=0.26u ng=1

* starve
xs5 t5 vbn vss vss sg13_lv_nmos w=28u l=0.5u ng=4

* band bank
xc5p0 out_p c5p0 cap_cmim w=2.20u l=2.20u m=1
xw5p0 c5p0 b0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xc5p1 out_p c5p1 cap_cmim w=2.20u l=2.20u m=2
xw5p1 c5p1 b1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc5p2 out_p c5p2 cap_cmim w=2.20u l=2.20u m=4
xw5p2 c5p2 b2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xc5p3 out_p c5p3 cap_cmim w=2.20u l=2.20u m=8
xw5p3 c5p3 b3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4
xc5n0 out_n c5n0 cap_cmim w=2.20u l=2.20u m=1
xw5n0 c5n0 b0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xc5n1 out_n c5n1 cap_cmim w=2.20u l=2.20u m=2
xw5n1 c5n1 b1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xc5n2 out_n c5n2 cap_cmim w=2.20u l=2.20u m=4
xw5n2 c5n2 b2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xc5n3 out_n c5n3 cap_cmim w=2.20u l=2.20u m=8
xw5n3 c5n3 b3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4

* wire loads
cw_out_p out_p vss 3f
cw_out_n out_n vss 3f
cw_t5    t5    vss 1f
cw_c5p0  c5p0  vss 0.3f
cw_c5p1  c5p1  vss 0.3f
cw_c5p2  c5p2  vss 0.3f
cw_c5p3  c5p3  vss 0.3f
cw_c5n0  c5n0  vss 0.3f
cw_c5n1  c5n1  vss 0.3f
cw_c5n2  c5n2  vss 0.3f
cw_c5n3  c5n3  vss 0.3f

.ends ring
