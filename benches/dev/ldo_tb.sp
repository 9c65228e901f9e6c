ldo development testbench
* ==============================================================================
* ldo_tb.sp   regulator dc, loop, rejection, load steps and start-up
* ==============================================================================
* Run with plain ngspice beside a copy of the kit .spiceinit, with PDK_ROOT and
* PDK set. The corner is the section named on the .lib line below (tt, ss or
* ff). Figures that depend on the load are printed once for each load
* of the sweep.

.lib ldo_corner.lib tt
.include ../../cells/bias.spice
.include ../../cells/ldo.spice

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsup vdd0 0 dc {vdd} pwl(0 0 1u {vdd})
vripple vdd vdd0 dc 0 ac 0 sin(0 0 10meg)

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xbias vdd 0 ib1 ib2 ib3 bias
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1

* regulator under test, ideal load current with 1 ns edges
vmeas vdd vddl dc 0
xldo vddl 0 ib1 out ldo
iload out 0 dc 0 pwl(0 0 1 0)
rstart out 0 1e9
iprobe 0 out dc 0 ac 0

* Copy whose amplifier output is frozen to vdd at ac, for the loop gain. The
* driver then no longer sees vout, and the ratio of the two output impedances
* is one plus the loop gain.
xopen vdd 0 ib2 outo ldo
iloado outo 0 dc 0
iprobeo 0 outo dc 0 ac 0
cfreeze xopen.amp vdd 1

.option method=trap
.control
set num_threads=1
op
let vddv = v(vdd)
set vddval = "$&vddv"

* ------------------------------------------------------------------------------
* Quiescent point without external load
* ------------------------------------------------------------------------------
let vout_v = v(out)
let iq_ua = i(vmeas) * 1e6
print vout_v iq_ua

* ------------------------------------------------------------------------------
* Load sweep: dc, 10 MHz rejection and phase margin
* ------------------------------------------------------------------------------
foreach load_ma 0.1 0.5 2 4
  let il = $load_ma * 1e-3
  alter iload dc = $&il
  alter iloado dc = $&il
  op
  let vout_v = v(out)
  let headroom_v = v(vdd) - v(out)
  let pass_margin_v = @n.xldo.xpass.nsg13_lv_pmos[vds] - @n.xldo.xpass.nsg13_lv_pmos[vdss]
  let amp_margin_v = @n.xldo.xmf.nsg13_lv_nmos[vds] - @n.xldo.xmf.nsg13_lv_nmos[vdss]
  let mirror_margin_v = @n.xldo.xnm.nsg13_lv_nmos[vds] - @n.xldo.xnm.nsg13_lv_nmos[vdss]
  echo "load_ma = $load_ma"
  print vout_v headroom_v pass_margin_v amp_margin_v mirror_margin_v
  alter @vripple[acmag] = 1
  alter @iprobe[acmag] = 0
  alter @iprobeo[acmag] = 0
  ac dec 20 1e3 1e8
  meas ac psrr_db find vdb(out) at=10e6
  alter @vripple[acmag] = 0
  alter @iprobe[acmag] = 1
  alter @iprobeo[acmag] = 1
  ac dec 40 1e3 1e9
  let loopgain = v(outo) / v(out) - 1
  let loopdb = db(loopgain)
  let loopph = 180 / pi * cph(loopgain)
  meas ac ugf_hz when loopdb=0 fall=last
  meas ac phase_deg find loopph when loopdb=0 fall=last
  let pm_deg = 180 + phase_deg
  print pm_deg
end

* ------------------------------------------------------------------------------
* Ripple of 10 mVpp at 10 MHz at 2 and 4 mA, steady state
* ------------------------------------------------------------------------------
alter iloado dc = 0
alter @vsup[pwl] = [ 0 $vddval 1u $vddval ]
alter @vripple[sin] = [ 0 5m 10meg ]
foreach load_ma 2 4
  let il = $load_ma * 1e-3
  alter iload dc = $&il
  alter @iload[pwl] = [ 0 $&il 1 $&il ]
  tran 0.5n 3u
  meas tran ripple_pp_mv pp v(out) from=2u to=3u
  let ripple_pp_mv = ripple_pp_mv * 1e3
  let rejection_db = 20 * log10(10 / ripple_pp_mv)
  echo "load_ma = $load_ma"
  print ripple_pp_mv rejection_db
end
alter @vripple[sin] = [ 0 0 10meg ]

* ------------------------------------------------------------------------------
* Load step 1.5 to 1.8 mA and back
* ------------------------------------------------------------------------------
alter iload dc = 1.5m
alter @iload[pwl] = [ 0 1.5m 1u 1.5m 1.001u 1.8m 3u 1.8m 3.001u 1.5m ]
tran 0.2n 5u
meas tran vout_before find v(out) at=1u
meas tran vout_min min v(out) from=1u to=3u
meas tran vout_high find v(out) at=3u
meas tran vout_max max v(out) from=3u to=5u
meas tran vout_after find v(out) at=5u
let band_low = vout_high - 2m
let band_high = vout_after + 2m
meas tran settle_up_at when v(out)=band_low cross=last from=1u to=3u
meas tran settle_down_at when v(out)=band_high cross=last from=3u to=5u
let step_droop_mv = (vout_before - vout_min) * 1e3
let step_rise_mv = (vout_max - vout_high) * 1e3
let step_settle_up_ns = (settle_up_at - 1u) * 1e9
let step_settle_down_ns = (settle_down_at - 3u) * 1e9
print step_droop_mv step_rise_mv step_settle_up_ns step_settle_down_ns

* ------------------------------------------------------------------------------
* Load step 0.1 to 2 mA and back
* ------------------------------------------------------------------------------
alter iload dc = 0.1m
alter @iload[pwl] = [ 0 0.1m 1u 0.1m 1.001u 2m 4u 2m 4.001u 0.1m ]
tran 0.2n 8u
meas tran vout_before find v(out) at=1u
meas tran vout_min min v(out) from=1u to=4u
meas tran vout_high find v(out) at=4u
meas tran vout_max max v(out) from=4u to=8u
meas tran vout_after find v(out) at=8u
let band_low = vout_high - 5m
let band_high = vout_after + 5m
meas tran settle_up_at when v(out)=band_low cross=last from=1u to=4u
meas tran settle_down_at when v(out)=band_high cross=last from=4u to=8u
let droop_mv = (vout_before - vout_min) * 1e3
let overshoot_mv = (vout_max - vout_after) * 1e3
let settle_up_ns = (settle_up_at - 1u) * 1e9
let settle_down_ns = (settle_down_at - 4u) * 1e9
print droop_mv overshoot_mv settle_up_ns settle_down_ns

* ------------------------------------------------------------------------------
* Start-up of bias and regulator from a 1 us supply ramp, 2 mA load
* ------------------------------------------------------------------------------
* A resistor takes the load here, because a current source would pull the
* output below ground before the supply is up.
alter iload dc = 0
alter @iload[pwl] = [ 0 0 1 0 ]
let rl = 0.72 * $vddval / 2m
alter rstart = $&rl
alter @vsup[pwl] = [ 0 0 1u $vddval ]
tran 5n 30u
meas tran vout_final find v(out) at=30u
let band = 0.01 * vout_final
meas tran settle_at when v(out)=vout_final-band cross=last
meas tran vout_peak max v(out)
let settle_us = settle_at * 1e6
let startup_overshoot_mv = (vout_peak - vout_final) * 1e3
print settle_us startup_overshoot_mv
.endc

.end
