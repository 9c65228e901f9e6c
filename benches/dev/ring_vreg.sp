ring development testbench: frequency sensitivity to vreg
* ==============================================================================
* ring_vreg.sp   ring frequency against a 1 % step of vreg
* ==============================================================================
* Run from benches/dev with plain ngspice, PDK_ROOT exported and a .spiceinit
* beside it. The corner is the section named on the .lib line below (tt, ss or
* ff). vreg is an ideal source here, so that the step is exact; the sign-off
* ring bench uses the regulator.

.lib ring_corner.lib tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include ../../cells/bias.spice
.include ../../cells/dac.spice
.include ../../cells/ring.spice
.include ../../cells/dtc_fine_mux.spice
.include ../../cells/tdc.spice
.include ../../cells/divider.spice
.include ../../cells/outbuf.spice

* band 7 and code 160 run near 450 MHz at tt
.param band=7 code=160
.param vregnom={0.72*vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vreg vreg 0 {vregnom}
vdtc vdtc 0 {vregnom}
xbias vdd 0 ib1 ib2 ib3 bias
xl1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1

* ------------------------------------------------------------------------------
* Codes, static levels behind 1 kohm
* ------------------------------------------------------------------------------
vb0 sb0 0 {vdd*(floor(band/1)-2*floor(band/2))}
rb0 sb0 b0 1k
vb1 sb1 0 {vdd*(floor(band/2)-2*floor(band/4))}
rb1 sb1 b1 1k
vb2 sb2 0 {vdd*(floor(band/4)-2*floor(band/8))}
rb2 sb2 b2 1k
vb3 sb3 0 {vdd*(floor(band/8)-2*floor(band/16))}
rb3 sb3 b3 1k
vd0 sd0 0 {vdd*(floor(code/1)-2*floor(code/2))}
rd0 sd0 d0 1k
vd1 sd1 0 {vdd*(floor(code/2)-2*floor(code/4))}
rd1 sd1 d1 1k
vd2 sd2 0 {vdd*(floor(code/4)-2*floor(code/8))}
rd2 sd2 d2 1k
vd3 sd3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rd3 sd3 d3 1k
vd4 sd4 0 {vdd*(floor(code/16)-2*floor(code/32))}
rd4 sd4 d4 1k
vd5 sd5 0 {vdd*(floor(code/32)-2*floor(code/64))}
rd5 sd5 d5 1k
vd6 sd6 0 {vdd*(floor(code/64)-2*floor(code/128))}
rd6 sd6 d6 1k
vd7 sd7 0 {vdd*(floor(code/128)-2*floor(code/256))}
rd7 sd7 d7 1k
vd8 sd8 0 {vdd*(floor(code/256)-2*floor(code/512))}
rd8 sd8 d8 1k
vlo lo 0 0
vhi hi 0 {vdd}
vsel sel 0 0
vseln sel_n 0 {vregnom}

* ------------------------------------------------------------------------------
* Oscillator loop and loads
* ------------------------------------------------------------------------------
xdac  vdd 0 vreg ib3 d0 d1 d2 d3 d4 d5 d6 d7 d8 vbn dac
xring vreg 0 vbn b0 b1 b2 b3 inj_p inj_n out_p out_n tap_p tap_n ring
xmux vdtc vreg 0 lo lo lo lo lo lo lo lo
+    lo lo lo lo lo hi lo sel sel_n
+    out_p out_n inj_p inj_n ref_dtc ref_clk dtc_fine_mux
xtdc vdd 0 ref_clk out_p out_n tdc_q tdc
xdiv vreg vdd 0 tap_p hi hi hi lo sel div divq divider
xout vreg 0 tap_p out outbuf
cout out 0 100f

* start-up kick
vkick kick 0 pwl(0 0 50p 0 100p {vdd} 350p {vdd} 400p 0)
xkick inj_p kick 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.option method=trap rshunt=1e9

.control
set num_threads=1
optran 0 1 1 1n 20n 0

* nominal vreg: three periods from rise 3
stop when time > 16e-9
tran 100p 40n 0 20p
let vmid = v(vreg)[0] / 2
meas tran ta when v(tap_p)=$&vmid rise=3
meas tran tb when v(tap_p)=$&vmid rise=6
let f0 = 3 / (tb - ta)

* vreg 1 % up, then the same count of edges after 6 ns
let vnom = @vreg[dc]
let vup = vnom * 1.01
alter vreg dc = $&vup
let tstep = time[length(time) - 1]
let tgo = tstep + 6e-9
delete all
stop when time > 34e-9
resume
meas tran tc when v(tap_p)=$&vmid rise=1 td=$&tgo
meas tran td when v(tap_p)=$&vmid rise=4 td=$&tgo
let f1 = 3 / (td - tc)

let f_mhz = f0 / 1e6
let sens_pct_per_pct = (f1 - f0) / f0 * 100
echo "f_mhz = $&f_mhz"
echo "sens_pct_per_pct = $&sens_pct_per_pct"
.endc

.end
