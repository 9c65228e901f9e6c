* ==============================================================================
* pulser.spice   select pulse on rising edges of ref_dtc
* ==============================================================================
.subckt pulser vreg vss ref_dtc sel sel_n

* input buffer, sized for the NAND and the RC
xn_in1    in_b     ref_dtc  vss      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xp_in1    in_b     ref_dtc  vreg     vreg  sg13_lv_pmos w=2u    l=0.13u ng=1
xn_in2    in_t     in_b     vss      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xp_in2    in_t     in_b     vreg     vreg  sg13_lv_pmos w=2u    l=0.13u ng=1
cw_in_b   in_b     vss      1f
cw_in_t   in_t     vss      1f

* The width comes from rppd into an nmos gate capacitor rather than from
* gate delays. rppd moves little with temperature and the gate capacitance
* falls at ss and rises at ff, so the RC stays nearly flat and the width
* holds within 0.53 to 0.75 ns over the corners and the ss cold and ff hot
* crossings. rhigh cancelled the corners only through its temperature
* coefficient and missed both crossings. 22 um of rppd drives about 25 fF
* of gate.
xr_dl     in_b     dl       vss      rppd w=0.5u l=22u
xn_cap    vss      dl       vss      vss   sg13_lv_nmos w=1.5u  l=1.5u  ng=1
cw_dl     dl       vss      1f

* delayed and inverted copy
xn_dl1    dl_b     dl       vss      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_dl1    dl_b     dl       vreg     vreg  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_dl2    dl_t     dl_b     vss      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xp_dl2    dl_t     dl_b     vreg     vreg  sg13_lv_pmos w=2u    l=0.13u ng=1
cw_dl_b   dl_b     vss      1f
cw_dl_t   dl_t     vss      1f

* AND gate: NAND, then drivers for the multiplexer gates and the divider
xn_nd1    nd       in_t     nd_s     vss   sg13_lv_nmos w=3u    l=0.13u ng=2
xn_nd2    nd_s     dl_t     vss      vss   sg13_lv_nmos w=3u    l=0.13u ng=2
xp_nd1    nd       in_t     vreg     vreg  sg13_lv_pmos w=2u    l=0.13u ng=1
xp_nd2    nd       dl_t     vreg     vreg  sg13_lv_pmos w=2u    l=0.13u ng=1
cw_nd     nd       vss      1f
cw_nd_s   nd_s     vss      0.3f
xn_sel    sel      nd       vss      vss   sg13_lv_nmos w=3u    l=0.13u ng=2
xp_sel    sel      nd       vreg     vreg  sg13_lv_pmos w=6u    l=0.13u ng=2
xn_seln   sel_n    sel      vss      vss   sg13_lv_nmos w=3u    l=0.13u ng=2
xp_seln   sel_n    sel      vreg     vreg  sg13_lv_pmos w=6u    l=0.13u ng=2

.ends pulser
