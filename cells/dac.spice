* ==============================================================================
* dac.spice   9-bit current dac on the ring's starve bias
* ==============================================================================

.subckt dac vdd vss vreg ib d0 d1 d2 d3 d4 d5 d6 d7 d8 vbn

* Every source is a copy of one pmos unit on vreg, 0.5/2 um at 0.1 uA and
* gm/ID near 17, so vdd reaches the output only through ib and the
* regulator.

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* ib diode, L 1 um as in the other consumers of the bias, gm/ID 12 at 10 uA
xni  ib   ib   vss  vss  sg13_lv_nmos w=3u    l=1u    ng=1
xnm  pg   ib   vss  vss  sg13_lv_nmos w=3u    l=1u    ng=1
* 100 units carry the 10 uA, so one unit is 0.1 uA
xpr  pg   pg   vreg vreg sg13_lv_pmos w=0.5u  l=2u    ng=1 m=100

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* base current of 250 units sets the bottom of each band
xpb  vbn  pg   vreg vreg sg13_lv_pmos w=0.5u  l=2u    ng=1 m=250

* binary bits, 511 units full scale. Each bit steers its current to vbn
* or to a dump diode at about the same level, so the source drains hardly
* move. Switched to vreg instead, they kicked the shared gate line, which
* took over 40 ns to recover. Pmos switches keep the sources saturated at
* ss, where nmos switches dropped 0.2 V under body effect. Switch widths
* follow the bit current for a drop under 20 mV. Minimum inverters on
* vdd turn each bit over.
xp0  x0   pg   vreg vreg sg13_lv_pmos w=0.5u  l=2u    ng=1 m=1
xs0  vbn  e0   x0   vreg sg13_lv_pmos w=0.5u  l=0.13u ng=1
xt0  dump d0   x0   vreg sg13_lv_pmos w=0.5u  l=0.13u ng=1
xip0 e0   d0   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
xin0 e0   d0   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xp1  x1   pg   vreg vreg sg13_lv_pmos w=0.5u  l=2u    ng=1 m=2
xs1  vbn  e1   x1   vreg sg13_lv_pmos w=0.5u  l=0.13u ng=1
xt1  dump d1   x1   vreg sg13_lv_pmos w=0.5u  l=0.13u ng=1
xip1 e1   d1   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
xin1 e1   d1   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xp2  x2   pg   vreg vreg sg13_lv_pmos w=0.5u  l=2u    ng=1 m=4
xs2  vbn  e2   x2   vreg sg13_lv_pmos w=0.5u  l=0.13u ng=1
xt2  dump d2   x2   vreg sg13_lv_pmos w=0.5u  l=0.13u ng=1
xip2 e2   d2   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
xin2 e2   d2   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xp3  x3   pg   vreg vreg sg13_lv_pmos w=0.5u  l=2u    ng=1 m=8
xs3  vbn  e3   x3   vreg sg13_lv_pmos w=0.5u  l=0.13u ng=1
xt3  dump d3   x3   vreg sg13_lv_pmos w=0.5u  l=0.13u ng=1
xip3 e3   d3   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
xin3 e3   d3   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xp4  x4   pg   vreg vreg sg13_lv_pmos w=0.5u  l=2u    ng=1 m=16
xs4  vbn  e4   x4   vreg sg13_lv_pmos w=0.5u  l=0.13u ng=1
xt4  dump d4   x4   vreg sg13_lv_pmos w=0.5u  l=0.13u ng=1
xip4 e4   d4   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
xin4 e4   d4   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xp5  x5   pg   vreg vreg sg13_lv_pmos w=0.5u  l=2u    ng=1 m=32
xs5  vbn  e5   x5   vreg sg13_lv_pmos w=1u    l=0.13u ng=1
xt5  dump d5   x5   vreg sg13_lv_pmos w=1u    l=0.13u ng=1
xip5 e5   d5   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
xin5 e5   d5   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xp6  x6   pg   vreg vreg sg13_lv_pmos w=0.5u  l=2u    ng=1 m=64
xs6  vbn  e6   x6   vreg sg13_lv_pmos w=2u    l=0.13u ng=1
xt6  dump d6   x6   vreg sg13_lv_pmos w=2u    l=0.13u ng=1
xip6 e6   d6   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
xin6 e6   d6   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xp7  x7   pg   vreg vreg sg13_lv_pmos w=0.5u  l=2u    ng=1 m=128
xs7  vbn  e7   x7   vreg sg13_lv_pmos w=4u    l=0.13u ng=2
xt7  dump d7   x7   vreg sg13_lv_pmos w=4u    l=0.13u ng=2
xip7 e7   d7   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
xin7 e7   d7   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xp8  x8   pg   vreg vreg sg13_lv_pmos w=0.5u  l=2u    ng=1 m=256
xs8  vbn  e8   x8   vreg sg13_lv_pmos w=8u    l=0.13u ng=4
xt8  dump d8   x8   vreg sg13_lv_pmos w=8u    l=0.13u ng=4
xip8 e8   d8   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
xin8 e8   d8   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* vbn diode, an eighth of each ring starve device (28/0.5 um)
xnd  vbn  vbn  vss  vss  sg13_lv_nmos w=3.5u  l=0.5u  ng=1
* dump diode, a copy of the vbn diode
xnu  dump dump vss  vss  sg13_lv_nmos w=3.5u  l=0.5u  ng=1

* wire loads
cw_pg  pg  vss 20f
cw_x0  x0  vss 0.5f
cw_x1  x1  vss 0.5f
cw_x2  x2  vss 0.5f
cw_x3  x3  vss 0.5f
cw_x4  x4  vss 0.5f
cw_x5  x5  vss 0.5f
cw_x6  x6  vss 0.5f
cw_x7  x7  vss 0.5f
cw_x8  x8  vss 0.5f
cw_e0  e0  vss 0.5f
cw_e1  e1  vss 0.5f
cw_e2  e2  vss 0.5f
cw_e3  e3  vss 0.5f
cw_e4  e4  vss 0.5f
cw_e5  e5  vss 0.5f
cw_e6  e6  vss 0.5f
cw_e7  e7  vss 0.5f
cw_e8  e8  vss 0.5f
cw_dump dump vss 2f
cw_vbn vbn vss 5f

.ends dac
