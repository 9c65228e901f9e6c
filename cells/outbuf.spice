* ==============================================================================
* outbuf.spice   tapered inverter chain into 100 fF
* ==============================================================================

.subckt outbuf vreg vss in out

* first stage, about 3 fF on the ring tap
xn1 a1  in  vss  vss  sg13_lv_nmos w=1u  l=0.13u ng=1
xp1 a1  in  vreg vreg sg13_lv_pmos w=2u  l=0.13u ng=1

* taper of 3 to keep every edge under 100 ps
xn2 a2  a1  vss  vss  sg13_lv_nmos w=3u  l=0.13u ng=1
xp2 a2  a1  vreg vreg sg13_lv_pmos w=6u  l=0.13u ng=2
xn3 out a2  vss  vss  sg13_lv_nmos w=9u  l=0.13u ng=2
xp3 out a2  vreg vreg sg13_lv_pmos w=18u l=0.13u ng=4

* wire loads
cw_a1 a1 vss 1f
cw_a2 a2 vss 1.5f

.ends outbuf
