dac development testbench: supply sensitivity of the starve current
* ==============================================================================
* dac_supply.sp   starve current against vdd, dc and 10 MHz
* ==============================================================================
* Run from benches/dev with plain ngspice, PDK_ROOT exported and a .spiceinit
* beside it. The corner is the section named on the .lib line below (tt, ss or
* ff).

.lib ring_corner.lib tt
.include ../../cells/bias.spice
.include ../../cells/ldo.spice
.include ../../cells/dac.spice

.param code=256

* ------------------------------------------------------------------------------
* Supply, bias and regulator
* ------------------------------------------------------------------------------
vdd vdd 0 dc {vdd} ac 1
xbias vdd 0 ib1 ib2 ib3 bias
xldo vdd 0 ib1 vreg ldo
* second regulator input
xl2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1
* typical ring and divider load on vreg
rload vreg 0 1k

* code bits, static
vd0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd6 d6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vd7 d7 0 {vdd*(floor(code/128)-2*floor(code/256))}
vd8 d8 0 {vdd*(floor(code/256)-2*floor(code/512))}

* ------------------------------------------------------------------------------
* Dac into the five starve devices of the ring
* ------------------------------------------------------------------------------
xdac vdd 0 vreg ib3 d0 d1 d2 d3 d4 d5 d6 d7 d8 vbn dac
vtail tail 0 0.25
xstarve tail vbn 0 0 sg13_lv_nmos w=28u l=0.5u ng=4 m=5

.option rshunt=1e9

.control
set num_threads=1

* dc: 10 mV step on vdd
* Values pass between analyses as variables, because each analysis opens a
* new plot.
op
set istarve = "$&i(vtail)"
set vreg0 = "$&v(vreg)"
let vddv = @vdd[dc]
let vstep = vddv + 0.01
set vddnom = "$&vddv"
alter vdd dc = $&vstep
op
let dc_pct = (i(vtail) - $istarve) / $istarve * 100
let vreg_mv = (v(vreg) - $vreg0) * 1e3
echo "dc_pct_per_10mv = $&dc_pct"
echo "vreg_step_mv = $&vreg_mv"
alter vdd dc = $vddnom

* 10 mV amplitude at 10 MHz
ac lin 1 10meg 10meg
let ac_pct = abs(i(vtail)) * 0.01 / abs($istarve) * 100
let istarve_ua = -$istarve * 1e6
echo "istarve_ua = $&istarve_ua"
echo "ac_pct_per_10mv_10mhz = $&ac_pct"
.endc

.end
