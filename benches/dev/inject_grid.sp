inject grid: output grid jump at injection and tdc decision at fixed dac codes
* ==============================================================================
* inject_grid.sp   output grid jump at injection, fixed dac codes
* ==============================================================================
* Run from benches/dev with plain ngspice, PDK_ROOT exported and the kit's
* .spiceinit beside the deck; the corner is the section named on the .lib
* line. The ring is injected every 25 ns in integer mode (ratio 11, swap 0) at
* four dac codes, three reference periods each. The first code is near the
* code under injection that the loop bench found. The next ones step towards
* the code at which tdc_q changes, then bisect between the codes that bracket
* it.
*
* For each code, at its second injection:
*   error_ps  ring_p's own edge plus the recirculation gate delay, less the
*             injected edge at inj_p; positive means the ring's edge is late
*   q         tdc_q 1.5 ns after the injected edge; 1 reads the ring early
*   jump_ps   jump of the output's rising-edge grid at the injection, from
*             lines fitted 1.5 ns clear of each injection (as the loop bench)
* grid_jump_aligned_ps is the jump on a line fitted against error_ps, taken
* at error_ps = 0: the static error of a loop whose detection is exactly
* aligned. static_error_ps is the same line at the error where tdc_q changes,
* between the two codes that bracket it, which is where the loop settles.

.lib tdc_corner.lib tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include ../../cells/ring.spice
.include ../../cells/dac.spice
.include ../../cells/dtc_fine_mux.spice
.include ../../cells/pulser.spice
.include ../../cells/tdc.spice
.include ../../cells/divider.spice
.include ../../cells/outbuf.spice

* band, first dac code and code step at each corner, picked by the rail
.param band_tt=7  code_tt=180 step_tt=6
.param band_ss=3  code_ss=470 step_ss=8
.param band_ff=13 code_ff=154 step_ff=4
.param band={vdd > 1.23 ? band_ff : (vdd < 1.17 ? band_ss : band_tt)}
.param code={vdd > 1.23 ? code_ff : (vdd < 1.17 ? code_ss : code_tt)}
.param step={vdd > 1.23 ? step_ff : (vdd < 1.17 ? step_ss : step_tt)}
vpband pband 0 {band}
vpcode pcode 0 {code}
vpstep pstep 0 {step}

.option noinit method=trap rshunt=1e9 chgtol=1e-16

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* rails through 1 ohm and 1 pF, as the other development decks
vdd  vdd_src  0 {vdd}
rdd  vdd_src  vdd 1
cdd  vdd      0 1p
vreg vreg_src 0 {vregv}
rreg vreg_src vreg 1
creg vreg     0 1p
vdtc vdtc_src 0 {vregv}
rdtc vdtc_src vdtc 1
cdtc vdtc     0 1p

* the bias cell's 10 uA into the dac
iib  vdd ib 10u
cw_ib ib 0 5f

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* dc levels behind 1 kohm and 20 fF into kit buffers; the control script
* alters the dac levels while the run is stopped
vb0 sb0 0 0
vb1 sb1 0 0
vb2 sb2 0 0
vb3 sb3 0 0
vd0 sd0 0 0
vd1 sd1 0 0
vd2 sd2 0 0
vd3 sd3 0 0
vd4 sd4 0 0
vd5 sd5 0 0
vd6 sd6 0 0
vd7 sd7 0 0
vd8 sd8 0 0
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

* fine code 64, swap 0, ratio 11 (mc 2), injection enabled
vlo slo 0 0
vhi shi 0 {vdd}
xblo lo slo vdd 0 sg13g2_buf_1
xbhi hi shi vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* the 4 ns pulse of dtc_coarse, every 25 ns from 5 ns
vref  ref_s 0 pulse(0 {vregv} 5n 40p 40p 3.96n 25n)
xbref ref_c ref_s vdtc 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Loop blocks, wired as the analog top
* ------------------------------------------------------------------------------
xdac    vdd 0 vreg ib d0 d1 d2 d3 d4 d5 d6 d7 d8 vbn dac
xring   vreg 0 vbn b0 b1 b2 b3 inj_p inj_n ring_p ring_n tap_p tap_n ring
xfine   vdtc vreg 0 ref_c lo lo lo lo lo lo hi
+       lo lo lo lo lo hi lo sel sel_n
+       ring_p ring_n inj_p inj_n ref_dtc ref_clk dtc_fine_mux
xskip   ref_sel ref_dtc hi vreg 0 sg13g2_and2_1
xpulser vreg 0 ref_sel sel sel_n pulser
xtdc    vdd 0 ref_clk ring_p ring_n tdc_q tdc
xdiv    vreg vdd 0 tap_p lo hi lo hi sel div divq divider
xout    vreg 0 tap_p out outbuf

* logic inputs behind tdc_q and divq, and the output pad
xqload  q_load  tdc_q vdd 0 sg13g2_buf_1
xdload  d_load  divq  vdd 0 sg13g2_buf_1
cout    out     0 100f

* wires of the analog top
cw_vbn     vbn     0 4f
cw_ring_p  ring_p  0 3f
cw_ring_n  ring_n  0 3f
cw_inj_p   inj_p   0 2f
cw_inj_n   inj_n   0 2f
cw_tap_p   tap_p   0 3f
cw_tap_n   tap_n   0 3f
cw_ref_c   ref_c   0 2f
cw_ref_dtc ref_dtc 0 1.5f
cw_ref_sel ref_sel 0 1f
cw_ref_clk ref_clk 0 2f
cw_sel     sel     0 3f
cw_sel_n   sel_n   0 2f
cw_div     div     0 1f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
let vddv = @vdd[dc]
let vh = @vreg[dc] / 2
let qh = vddv / 2
let tref = 25n
let t0 = 5n
let guard = 1.5n
let tig = 100p
let code = @vpcode[dc]
let step = @vpstep[dc]
let band = @vpband[dc]

* latest code read late (q = 0) and earliest read early (q = 1)
let code_lo = -1
let code_hi = 512

let b0v = vddv * (band - 2 * floor(band / 2))
let b1v = vddv * (floor(band / 2) - 2 * floor(band / 4))
let b2v = vddv * (floor(band / 4) - 2 * floor(band / 8))
let b3v = vddv * (floor(band / 8) - 2 * floor(band / 16))
alter vb0 dc = $&b0v
alter vb1 dc = $&b1v
alter vb2 dc = $&b2v
alter vb3 dc = $&b3v

foreach seg 0 1 2 3

  * ----------------------------------------------------------------------------
  * Code of this segment
  * ----------------------------------------------------------------------------
  * A higher code runs the ring faster, so its edge comes earlier.
  if $seg > 0
    if code_hi - code_lo > 1
      let code = floor((code_lo + code_hi) / 2)
    else
      let code = code_hi + 1
    end
    if code_lo < 0
      let code = code_hi - step
    end
    if code_hi > 511
      let code = code_lo + step
    end
  end
  if code < 0
    let code = 0
  end
  if code > 511
    let code = 511
  end
  let code_$seg = code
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
  * Three reference periods, stopped halfway through the last
  * ----------------------------------------------------------------------------
  * The codes change while the line is idle, as the logic changes them.
  let tstop = t0 + tref * (3 * $seg + 3) + 12.5n
  if $seg = 0
    stop when time > $&tstop
    tran 5p 317.5n 0 20p
  else
    delete all
    stop when time > $&tstop
    resume
  end

  * ----------------------------------------------------------------------------
  * Injected edges
  * ----------------------------------------------------------------------------
  * The reference edge is timed at x_p, where it always appears. At inj_p
  * it is the last rising crossing while sel is high, which is missing when
  * the ring's own edge reached inj_p before sel rose; the injection gate's
  * delay comes from the latest injection that shows it.
  foreach k 1 2 3
    let tr = t0 + tref * (3 * $seg + $k)
    let tr_end = tr + 6n
    let tu = -1
    let td = -1
    let tx = -1
    let ti = -1
    meas tran tu when v(sel)=$&vh rise=1 from=$&tr to=$&tr_end
    meas tran td when v(sel)=$&vh fall=1 from=$&tu to=$&tr_end
    meas tran tx when v(xfine.x_p)=v(xfine.x_n) rise=1 from=$&tu to=$&td
    meas tran ti when v(inj_p)=v(inj_n) rise=LAST from=$&tu to=$&td
    if ti > 0
      let tig = ti - tx
    end
    let tinj_$k = tx
    let tq = tx + tig + 1.5n
    let qv = 0
    meas tran qv find v(tdc_q) at=$&tq
    let q_$k = 0
    if qv > qh
      let q_$k = 1
    end
  end

  * ----------------------------------------------------------------------------
  * Output grid before and after the second injection
  * ----------------------------------------------------------------------------
  foreach side 1 2
    let fa = tinj_1 + guard
    let fb = tinj_2 - guard
    if $side = 2
      let fa = tinj_2 + guard
      let fb = tinj_3 - guard
    end
    let n = 0
    let si = 0
    let st = 0
    let sii = 0
    let sit = 0
    let tf = -1
    foreach e 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      let tx = -1
      meas tran tx when v(out)=$&vh rise=$e from=$&fa to=$&fb
      if tx > 0
        if n = 0
          let tf = tx
        end
        let si = si + n
        let st = st + tx
        let sii = sii + n * n
        let sit = sit + n * tx
        let n = n + 1
      end
    end
    let slope_$side = (n * sit - si * st) / (n * sii - si * si)
    let off_$side = (st - slope_$side * si) / n
    let first_$side = tf
    let edges_$side = n
  end
  let period = slope_1
  let steps = floor((first_2 - off_1) / period + 0.5)
  let jump = off_2 - (off_1 + steps * period)
  let jump = jump - period * floor(jump / period + 0.5)

  * ----------------------------------------------------------------------------
  * Ring edge against the aligned point
  * ----------------------------------------------------------------------------
  * gate delay from ring_p to inj_p with sel low, 12 ns after the reference
  let ta = -1
  let tb = -1
  let tgs = t0 + tref * (3 * $seg + 2) + 12n
  meas tran ta when v(ring_p)=v(ring_n) rise=1 from=$&tgs
  meas tran tb when v(inj_p)=v(inj_n) rise=1 from=$&ta
  let tgate = tb - ta

  * ring_p's own edge of the injected polarity within half a period
  let wa = tinj_2 + tig - tgate - period / 2
  let wb = tinj_2 + tig - tgate + period / 2
  let tring = -1
  meas tran tring when v(ring_p)=v(ring_n) rise=1 from=$&wa to=$&wb
  let errx_$seg = tring + tgate - tinj_2
  let jump_$seg = jump

  * bracket of the code at which tdc_q changes
  if q_2 > 0.5
    if code < code_hi
      let code_hi = code
      let errx_hi = errx_$seg
    end
  else
    if code > code_lo
      let code_lo = code
      let errx_lo = errx_$seg
    end
  end

  let code_v = code
  let err_ps = (errx_$seg - tig) * 1e12
  let jump_ps = jump * 1e12
  let tgate_ps = tgate * 1e12
  let period_ps = period * 1e12
  let q2 = q_2
  let q3 = q_3
  let n1 = edges_1
  let n2 = edges_2
  echo "code $&code_v: error_ps = $&err_ps q = $&q2 $&q3 jump_ps = $&jump_ps tgate_ps = $&tgate_ps period_ps = $&period_ps edges $&n1 $&n2"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* errors against the injection gate's latest delay
let tig_ps = tig * 1e12
echo "injection gate delay tig_ps = $&tig_ps"
let err_0 = errx_0 - tig
let err_1 = errx_1 - tig
let err_2 = errx_2 - tig
let err_3 = errx_3 - tig

* least-squares line of jump against error over the four codes
let se = err_0 + err_1 + err_2 + err_3
let sj = jump_0 + jump_1 + jump_2 + jump_3
let see = err_0 * err_0 + err_1 * err_1 + err_2 * err_2 + err_3 * err_3
let sej = err_0 * jump_0 + err_1 * jump_1 + err_2 * jump_2 + err_3 * jump_3
let jslope = (4 * sej - se * sj) / (4 * see - se * se)
let jzero = (sj - jslope * se) / 4
let grid_jump_aligned_ps = jzero * 1e12
echo "grid_jump_aligned_ps = $&grid_jump_aligned_ps jump_slope = $&jslope"

* the loop settles between the two codes that bracket the change of tdc_q
if code_lo > -1
  if code_hi < 512
    let balance = (errx_lo + errx_hi) / 2 - tig
    let half_ps = abs(errx_lo - errx_hi) / 2 * 1e12
    let tdc_balance_ps = balance * 1e12
    let static_error_ps = (jzero + jslope * balance) * 1e12
    echo "tdc_balance_ps = $&tdc_balance_ps +- $&half_ps codes $&code_lo $&code_hi"
    echo "static_error_ps = $&static_error_ps"
  else
    echo "tdc_q reads late at every code"
  end
else
  echo "tdc_q reads early at every code"
end
rusage cputime
.endc

.end
