ring bench at the crossings: band plan with the bias held live at the start
* ==============================================================================
* crossings_ring.sp   ring band plan, bias held live at the start
* ==============================================================================
* benches/ring.sp with initial conditions on the bias core and the regulator
* outputs. At slow-cold the deck's 20 ns pseudo-transient ended while the
* bias was still starting (su 0.49 V, vreg 0.17 V), and the balancing
* resistor then held vreg there; nodesets did not change that. The values
* are the live state that the divider and dtc benches reach at slow-cold.
* Without uic they hold only during the operating point, so the figures
* still come from the cells.

* One transient holds every measurement. The codes are held on dc sources and
* changed with alter while the run is stopped, so the operating point is solved
* once. Each segment waits for the ring to settle, then times one period of
* tap_p between two rising crossings of vreg/2 found with stop conditions.

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}

xbias vdd 0 ib1 ib2 ib3 bias
xldo1 vdd 0 ib1 vreg_out ldo
xldo2 vdd 0 ib2 vdtc ldo
vml vreg_out vreg 0

* live state of bias and regulators at ss, 1.14 V, -40 C
.ic v(xbias.su)=0.04 v(xbias.vbp)=0.64 v(xbias.vbpf)=0.64 v(xbias.vbn)=0.41
.ic v(xbias.vbnc)=0.80 v(xbias.vbpc)=0.29 v(vreg_out)=0.82 v(vdtc)=0.82

* Balancing load. The regulator follows a step in its load only over
* microseconds, and the ring's current steps at start-up and with every
* code. After each change the control script resets rbal so that the
* regulator's load stays at its value at the operating point, plus 20 mS
* times the excess of vreg over its value there, which returns the decap's
* charge within about 15 ns.
rbal vreg 0 1k

* ring and multiplexer supply currents
vmr vreg vreg_ring 0
vmm vreg vreg_mux  0

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* Each bit is a dc level behind 1 kohm and 20 fF into a kit buffer, so an
* altered level reaches the cell with a buffer's own edge.
vb0 sb0 0 0
vb1 sb1 0 0
vb2 sb2 0 0
vb3 sb3 0 0
vd0 sd0 0 {vdd}
vd1 sd1 0 {vdd}
vd2 sd2 0 {vdd}
vd3 sd3 0 {vdd}
vd4 sd4 0 {vdd}
vd5 sd5 0 {vdd}
vd6 sd6 0 {vdd}
vd7 sd7 0 {vdd}
vd8 sd8 0 {vdd}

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
* Oscillator loop
* ------------------------------------------------------------------------------
xdac  vdd 0 vreg ib3 d0 d1 d2 d3 d4 d5 d6 d7 d8 vbn dac
xring vreg_ring 0 vbn b0 b1 b2 b3 inj_p inj_n out_p out_n tap_p tap_n ring

* multiplexer in recirculation, sel low
xmux vdtc vreg_mux 0 lo lo lo lo lo lo lo lo
+    lo lo lo lo lo hi lo sel sel_n
+    out_p out_n inj_p inj_n ref_dtc ref_clk dtc_fine_mux

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
xtdc vdd 0 ref_clk out_p out_n tdc_q tdc
* divider free-running at 16 as in the band search
xdiv vreg vdd 0 tap_p hi hi hi lo sel div divq divider
xout vreg 0 tap_p out outbuf
cout out 0 100f

* Start-up kick: an nmos pulls inj_p low for 0.3 ns. An .ic on any ring
* node made the operating point fail with the multiplexer in place.
vkick skick 0 pwl(0 0 50p 0 100p {vdd} 350p {vdd} 400p 0)
xbkick kick skick vdd 0 sg13g2_buf_1
xkick inj_p kick 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* A 1 Gohm shunt on every node gives the divider's dynamic nodes a dc path.
* Without it the operating point took thousands of iterations or failed.
.option method=trap rshunt=1e9

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Segment list
* ------------------------------------------------------------------------------
* Segments 0 to 15 run bands 0 to 15 at code 511, segments 16 to 31 bands 15
* to 0 at code 0, so the dac moves only once. Segments 32 to 35 run codes
* 192 and 320 in the band that holds 450 MHz, then two estimates of the
* code nearest 450 MHz, the second a secant step from the first.
let fhi = vector(16) * 0
let flo = vector(16) * 0
let band = 0
let code = 511
let band450 = 0
let code450 = 256
let f192 = 0
let f320 = 0
let f450 = 0
let iring = 0
let steps = 1e9
let duty_pct = 0
let tper = 1.5e-9
let settle = 4e-9
let nbal = 2
let lastcode = -1
let tnow = 0
let nseg = 36
let seg = 0

* ------------------------------------------------------------------------------
* Operating point and first stop
* ------------------------------------------------------------------------------
* gmin and source stepping, then a short pseudo-transient that fails fast
optran 0 1 1 1n 20n 0

* tmax follows the rail as a proxy for the corner's speed, for 50 steps in a
* cycle of the fastest band at each corner. steps_per_cycle reports the least.
let vddv = @vdd[dc]
let tmax = 23e-12 * (1.2 / vddv)^6
stop when time > 0.2e-9
tran 100p 1u 0 $&tmax
let vmid = v(vreg)[0] / 2
let vreg_v = v(vreg)[0]
let vref = v(vreg)[0]
let iload0 = i(vml)[0]
let vreg_lo = 10
let vreg_hi = 0
let tnow = time[length(time) - 1]

while seg < nseg

  * ----------------------------------------------------------------------------
  * Codes of this segment
  * ----------------------------------------------------------------------------
  if seg < 16
    let band = seg
    let code = 511
  end
  if seg > 15
    if seg < 32
      let band = 31 - seg
      let code = 0
    end
  end
  if seg = 16
    let settle = 4e-9
    let nbal = 2
  end
  if seg = 32
    * band whose range puts 450 MHz nearest its middle code
    let best = 1e9
    let k = 0
    while k < 16
      if flo[k] <= 450e6
        if fhi[k] >= 450e6
          let pos = abs((450e6 - flo[k]) / (fhi[k] - flo[k]) - 0.5)
          if pos < best
            let best = pos
            let band450 = k
          end
        end
      end
      let k = k + 1
    end
    let band = band450
    let code = 192
    let settle = 4e-9
    let nbal = 2
  end
  if seg = 33
    let code = 320
    let settle = 2e-9
  end
  if seg = 34
    * piecewise-linear code for 450 MHz from codes 0, 192, 320 and 511
    let fl = flo[band450]
    let fh = fhi[band450]
    let code450 = 192 * (450e6 - fl) / (f192 - fl)
    if 450e6 > f192
      let code450 = 192 + 128 * (450e6 - f192) / (f320 - f192)
    end
    if 450e6 > f320
      let code450 = 320 + 191 * (450e6 - f320) / (fh - f320)
    end
    let code450 = floor(code450 + 0.5)
    if code450 < 0
      let code450 = 0
    end
    if code450 > 511
      let code450 = 511
    end
    let code = code450
    let settle = 2e-9
  end
  if seg = 35
    * one more step along the piece of the model that holds the first estimate
    let slope = (f192 - flo[band450]) / 192
    if code450 > 192
      let slope = (f320 - f192) / 128
    end
    if code450 > 320
      let slope = (fhi[band450] - f320) / 191
    end
    let code450 = floor(code450 + (450e6 - f450) / slope + 0.5)
    if code450 < 0
      let code450 = 0
    end
    if code450 > 511
      let code450 = 511
    end
    let code = code450
    let settle = 2e-9
  end

  let b0v = vddv * (band - 2 * floor(band / 2))
  let b1v = vddv * (floor(band / 2) - 2 * floor(band / 4))
  let b2v = vddv * (floor(band / 4) - 2 * floor(band / 8))
  let b3v = vddv * (floor(band / 8) - 2 * floor(band / 16))
  alter vb0 dc = $&b0v
  alter vb1 dc = $&b1v
  alter vb2 dc = $&b2v
  alter vb3 dc = $&b3v
  let d0v = vddv * (code - 2 * floor(code / 2))
  let d1v = vddv * (floor(code / 2) - 2 * floor(code / 4))
  let d2v = vddv * (floor(code / 4) - 2 * floor(code / 8))
  let d3v = vddv * (floor(code / 8) - 2 * floor(code / 16))
  let d4v = vddv * (floor(code / 16) - 2 * floor(code / 32))
  let d5v = vddv * (floor(code / 32) - 2 * floor(code / 64))
  let d6v = vddv * (floor(code / 64) - 2 * floor(code / 128))
  let d7v = vddv * (floor(code / 128) - 2 * floor(code / 256))
  let d8v = vddv * (floor(code / 256) - 2 * floor(code / 512))
  alter vd0 dc = $&d0v
  alter vd1 dc = $&d1v
  alter vd2 dc = $&d2v
  alter vd3 dc = $&d3v
  alter vd4 dc = $&d4v
  alter vd5 dc = $&d5v
  alter vd6 dc = $&d6v
  alter vd7 dc = $&d7v
  alter vd8 dc = $&d8v

  * ----------------------------------------------------------------------------
  * Settle, then two rising crossings
  * ----------------------------------------------------------------------------
  * Settle in nbal steps, rebalancing the regulator's load after each over
  * the last period. After a code change the wait goes on a period at a time
  * until vbn moves less than 0.2 mV, because vbn settles with a time
  * constant near 3 ns.
  let tstep = settle / nbal
  let kbal = 0
  let moving = 1
  let vbprev = 0
  let tset = tnow
  while moving > 0
    let tset = tset + tstep
    if kbal >= nbal
      let tset = tset - tstep + tper
    end
    delete all
    stop when time > $&tset
    resume
    let tbal = tset - tper
    meas tran iload avg i(vml) from=$&tbal to=$&tset
    meas tran vbal avg v(vreg) from=$&tbal to=$&tset
    meas tran vbnow avg v(vbn) from=$&tbal to=$&tset
    let rnow = @rbal[resistance]
    let ibal = iload0 - (iload - vbal / rnow) + 20e-3 * (vbal - vref)
    if ibal < 1e-5
      let ibal = 1e-5
    end
    let rnew = vbal / ibal
    alter rbal $&rnew
    let kbal = kbal + 1
    if kbal >= nbal
      let moving = 0
      if code <> lastcode
        if abs(vbnow - vbprev) > 0.2e-3
          let moving = 1
        end
      end
      if kbal > 16
        let moving = 0
      end
    end
    let vbprev = vbnow
  end
  delete all
  stop when v(tap_p) < $&vmid
  resume
  let tlow1 = time[length(time) - 1]
  delete all
  stop when v(tap_p) > $&vmid
  resume
  let n1 = length(time)
  delete all
  stop when v(tap_p) < $&vmid
  resume
  let tlow2 = time[length(time) - 1]
  delete all
  stop when v(tap_p) > $&vmid
  resume
  let n2 = length(time)
  let tnow = time[length(time) - 1]

  meas tran ta when v(tap_p)=$&vmid rise=1 td=$&tlow1
  meas tran tb when v(tap_p)=$&vmid rise=1 td=$&tlow2
  let tper = tb - ta
  let fseg = 1 / tper
  if n2 - n1 < steps
    let steps = n2 - n1
  end
  meas tran vseg avg v(vreg) from=$&ta to=$&tb
  if vseg < vreg_lo
    let vreg_lo = vseg
  end
  if vseg > vreg_hi
    let vreg_hi = vseg
  end

  if seg < 16
    let fhi[band] = fseg
  end
  if seg > 15
    if seg < 32
      let flo[band] = fseg
    end
  end
  if seg = 32
    let f192 = fseg
  end
  if seg = 33
    let f320 = fseg
  end
  if seg = 34
    let f450 = fseg
  end
  if seg = 35
    let f450 = fseg
    meas tran imr avg i(vmr) from=$&ta to=$&tb
    meas tran imm avg i(vmm) from=$&ta to=$&tb
    let vreg_v = vseg
    * output buffer duty cycle, high time of out over the same period
    let vom = vseg / 2
    meas tran tof when v(out)=$&vom fall=1 td=$&ta
    meas tran tor when v(out)=$&vom rise=1 td=$&tof
    let duty_pct = 100 - (tor - tof) / tper * 100
    let iring = imr + imm
  end

  let fseg_mhz = fseg / 1e6
  let vseg_mv = vseg * 1e3
  echo segment $&seg band $&band code $&code f_mhz $&fseg_mhz vreg_mv $&vseg_mv

  let settle = 0.6 * tper
  let nbal = 1
  let lastcode = code
  let seg = seg + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let fmin_mhz = flo[15] / 1e6
let fmax_mhz = fhi[0] / 1e6
let k = 0
while k < 16
  if flo[k] / 1e6 < fmin_mhz
    let fmin_mhz = flo[k] / 1e6
  end
  if fhi[k] / 1e6 > fmax_mhz
    let fmax_mhz = fhi[k] / 1e6
  end
  let k = k + 1
end

* band k+1 is the slower of each pair
let overlap_pct = 1e3
let k = 0
while k < 15
  let ov = (fhi[k + 1] - flo[k]) / flo[k] * 100
  if ov < overlap_pct
    let overlap_pct = ov
  end
  let k = k + 1
end

let headroom_v = vddv - vreg_v
let kdac_pct = (f320 - f192) / 128 / ((f320 + f192) / 2) * 100
let band_450 = band450
let code_450 = code450
let f450_mhz = f450 / 1e6
let ring_power_mw = iring * vddv * 1e3
let steps_per_cycle = steps
let vreg_span_mv = (vreg_hi - vreg_lo) * 1e3
let outbuf_duty_pct = duty_pct

echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "overlap_pct = $&overlap_pct"
echo "vreg_v = $&vreg_v"
echo "headroom_v = $&headroom_v"
echo "kdac_pct = $&kdac_pct"
echo "band_450 = $&band_450"
echo "code_450 = $&code_450"
echo "f450_mhz = $&f450_mhz"
echo "ring_power_mw = $&ring_power_mw"
echo "steps_per_cycle = $&steps_per_cycle"
echo "vreg_span_mv = $&vreg_span_mv"
echo "outbuf_duty_pct = $&outbuf_duty_pct"
.endc

.end
