bias development testbench
* ==============================================================================
* bias_tb.sp   bias currents, supply rejection and start-up
* ==============================================================================
* Run with plain ngspice beside a copy of the kit .spiceinit, with PDK_ROOT and
* PDK set. The corner is the section named on the .lib line below (tt, ss or
* ff).

.lib ldo_corner.lib tt
.include ../../cells/bias.spice

* ------------------------------------------------------------------------------
* Supply and loads
* ------------------------------------------------------------------------------
vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})

xbias vdd 0 ib1 ib2 ib3 bias

* consumer diodes as drawn in ldo and dac
vsense1 ib1 d1 0
vsense2 ib2 d2 0
vsense3 ib3 d3 0
xd1 d1 d1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xd2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xd3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u ng=1

.option method=trap
.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let ib_ua = i(vsense3) * 1e6
let idd_ua = -i(vdd) * 1e6
let su_v = v(xbias.su)
print ib_ua idd_ua su_v
set ibval = "$&i(vsense3)"

* ------------------------------------------------------------------------------
* Supply sensitivity of one output, percent per volt
* ------------------------------------------------------------------------------
ac dec 10 1e3 1e8
let sens = mag(i(vsense3)) / $ibval * 100
meas ac sens_dc_pct_v find sens at=1e3
meas ac sens_1mhz_pct_v find sens at=1e6
meas ac sens_10mhz_pct_v find sens at=1e7

* ------------------------------------------------------------------------------
* Start-up from a 1 us supply ramp
* ------------------------------------------------------------------------------
tran 2n 10u
let target = 0.95 * $ibval
meas tran start_us when i(vsense3)=target cross=1
let start_us = start_us * 1e6
meas tran ib_end_ua find i(vsense3) at=10u
let ib_end_ua = ib_end_ua * 1e6
print start_us ib_end_ua
.endc

.end
