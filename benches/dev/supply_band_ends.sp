ring band ends with the regulator alone setting vreg
* ==============================================================================
* supply_band_ends.sp   band-end frequencies without the balancing load
* ==============================================================================
* Run from benches/dev with plain ngspice, PDK_ROOT exported and a .spiceinit
* beside it. The corner is the section named on the .lib line below (tt, ss or
* ff) and the codes are the parameters below: band 15 at DAC 0 for fmin, band
* 0 at DAC 511 for fmax. The loads are those of the ring bench, whose
* balancing resistor is left out, so vreg is what the regulator gives the
* running ring.

.lib ring_corner.lib tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include ../../cells/bias.spice
.include ../../cells/ldo.spice
.include ../../cells/dac.spice
.include ../../cells/ring.spice
.include ../../cells/dtc_fine_mux.spice
.include ../../cells/tdc.spice
.include ../../cells/divider.spice
.include ../../cells/outbuf.spice

.param band=15 code=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 bias
xldo1 vdd 0 ib1 vreg_out ldo
xldo2 vdd 0 ib2 vdtc ldo
vml vreg_out vreg 0

* ------------------------------------------------------------------------------
* Codes, static levels behind 1 kohm as in the ring bench
* ------------------------------------------------------------------------------
vb0 sb0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1 sb1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 sb2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 sb3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vd0 sd0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 sd1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 sd2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 sd3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 sd4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 sd5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd6 sd6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vd7 sd7 0 {vdd*(floor(code/128)-2*floor(code/256))}
vd8 sd8 0 {vdd*(floor(code/256)-2*floor(code/512))}
rb0 sb0 ab0 1k
rb1 sb1 ab1 1k
rb2 sb2 ab2 1k
rb3 sb3 ab3 1k
rd0 sd0 ad0 1k
rd1 sd1 ad1 1k
rd2 sd2 ad2 1k
rd3 sd3 ad3 1k
rd4 sd4 ad4 1k
rd5 sd5 ad5 1k
rd6 sd6 ad6 1k
rd7 sd7 ad7 1k
rd8 sd8 ad8 1k
cb0 ab0 0 20f
cb1 ab1 0 20f
cb2 ab2 0 20f
cb3 ab3 0 20f
cd0 ad0 0 20f
cd1 ad1 0 20f
cd2 ad2 0 20f
cd3 ad3 0 20f
cd4 ad4 0 20f
cd5 ad5 0 20f
cd6 ad6 0 20f
cd7 ad7 0 20f
cd8 ad8 0 20f
xbb0 b0 ab0 vdd 0 sg13g2_buf_1
xbb1 b1 ab1 vdd 0 sg13g2_buf_1
xbb2 b2 ab2 vdd 0 sg13g2_buf_1
xbb3 b3 ab3 vdd 0 sg13g2_buf_1
xbd0 d0 ad0 vdd 0 sg13g2_buf_1
xbd1 d1 ad1 vdd 0 sg13g2_buf_1
xbd2 d2 ad2 vdd 0 sg13g2_buf_1
xbd3 d3 ad3 vdd 0 sg13g2_buf_1
xbd4 d4 ad4 vdd 0 sg13g2_buf_1
xbd5 d5 ad5 vdd 0 sg13g2_buf_1
xbd6 d6 ad6 vdd 0 sg13g2_buf_1
xbd7 d7 ad7 vdd 0 sg13g2_buf_1
xbd8 d8 ad8 vdd 0 sg13g2_buf_1

* fixed levels: low and high on vdd, low and high on vreg
vlo slo 0 0
vhi shi 0 {vdd}
xblo lo  slo vdd  0 sg13g2_buf_1
xbhi hi  shi vdd  0 sg13g2_buf_1
xbsl sel   slo vreg 0 sg13g2_buf_1
xbsn sel_n shi vreg 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Oscillator loop and loads, as in the ring bench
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
vkick skick 0 pwl(0 0 50p 0 100p {vdd} 350p {vdd} 400p 0)
xbkick kick skick vdd 0 sg13g2_buf_1
xkick inj_p kick 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.option method=trap rshunt=1e9

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Free run from the static operating point
* ------------------------------------------------------------------------------
* The regulator's slow mode decays with about 140 ns, so the ring runs for
* 410 ns and its frequency over four periods and vreg over 20 ns are read
* every 100 ns to show the settling.
optran 0 1 1 1n 20n 0
let vddv = @vdd[dc]
let tmax = 23e-12 * (1.2 / vddv)^6
tran 100p 410n 0 $&tmax
let vop = v(vreg)[0]
let vmid = vop / 2
let k = 1
while k <= 4
  let tb = k * 100n
  let ta = tb - 20n
  let four = 0
  meas tran four trig v(tap_p) val=$&vmid rise=1 td=$&ta targ v(tap_p) val=$&vmid rise=5 td=$&ta
  meas tran vwin avg v(vreg) from=$&ta to=$&tb
  meas tran iwin avg i(vml) from=$&ta to=$&tb
  let tns = tb * 1e9
  if four le 0
    echo "no four periods after $&ta"
    quit 1
  end
  let f_mhz = 4 / four * 1e-6
  let vreg_mv = vwin * 1e3
  let iload_ma = iwin * 1e3
  echo "window_end_ns $&tns f_mhz $&f_mhz vreg_mv $&vreg_mv iload_ma $&iload_ma"
  let k = k + 1
end
let vop_mv = vop * 1e3
echo "vreg_op_mv = $&vop_mv"
.endc

.end
