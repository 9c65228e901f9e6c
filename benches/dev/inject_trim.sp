inject trim: static grid jump at out against the tdc clock trim
* ==============================================================================
* inject_trim.sp   static grid jump against the tdc clock trim
* ==============================================================================
* Run from benches/dev with plain ngspice, PDK_ROOT exported and the kit's
* .spiceinit beside the deck; the corner is the section named on the .lib
* line. The loop blocks are wired as in inject_grid.sp and injected every
* 25 ns in integer mode, three reference periods a segment, and each
* segment is read at its second injection as there.
*
* Segments 0 to 3 run at trim 32 and find the dac code at which tdc_q
* changes, as inject_grid.sp does. They give the line of the grid jump
* against the ring's edge error and the error at which tdc_q changes
* (tdc_balance_ps). At trim 0 that error lies beyond the dac range at ss,
* which is why the line is found at trim 32. The next four periods run
* trims 0, 16, 48 and 63 and give ref_clk's delay against x_p at each. The
* balance at the other trims, the detection offset at trim 0 among them, is
* taken to move with ref_clk, and the static jump is the line at that
* balance. Segments 4 to 6 then bisect the trim over the eight codes around
* the predicted zero, at the dac code whose error lies nearest the zero of
* the jump line, which finds the zero-jump code directly.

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

* trim code, altered by the control script
vt0 st0 0 0
vt1 st1 0 0
vt2 st2 0 0
vt3 st3 0 0
vt4 st4 0 0
vt5 st5 0 0
xbt0 trim0 st0 vdd 0 sg13g2_buf_1
xbt1 trim1 st1 vdd 0 sg13g2_buf_1
xbt2 trim2 st2 vdd 0 sg13g2_buf_1
xbt3 trim3 st3 vdd 0 sg13g2_buf_1
xbt4 trim4 st4 vdd 0 sg13g2_buf_1
xbt5 trim5 st5 vdd 0 sg13g2_buf_1

* fine code 64, swap 0, ratio 11 (mc 2), injection enabled, skip_n high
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
+       trim0 trim1 trim2 trim3 trim4 trim5 lo sel sel_n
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
let trim = 32
let trim_lo = -1
let trim_hi = 64
let code_lo = -1
let code_hi = 512
let code_zero = -1

let b0v = vddv * (band - 2 * floor(band / 2))
let b1v = vddv * (floor(band / 2) - 2 * floor(band / 4))
let b2v = vddv * (floor(band / 4) - 2 * floor(band / 8))
let b3v = vddv * (floor(band / 8) - 2 * floor(band / 16))
alter vb0 dc = $&b0v
alter vb1 dc = $&b1v
alter vb2 dc = $&b2v
alter vb3 dc = $&b3v

foreach seg 0 1 2 3 4 5 6

  * ----------------------------------------------------------------------------
  * Codes of this segment
  * ----------------------------------------------------------------------------
  * A higher dac code runs the ring faster, so its edge comes earlier. A
  * higher trim delays ref_clk, so tdc_q reads the ring early sooner.
  if $seg > 0
    if $seg < 4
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
  end
  if $seg > 3
    let code = code_zero
    let trim = floor((trim_lo + trim_hi) / 2)
  end
  if code < 0
    let code = 0
  end
  if code > 511
    let code = 511
  end
  let code_$seg = code
  let trim_$seg = trim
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
  let t0v = vddv * (trim - 2 * floor(trim / 2))
  let t1v = vddv * (floor(trim / 2) - 2 * floor(trim / 4))
  let t2v = vddv * (floor(trim / 4) - 2 * floor(trim / 8))
  let t3v = vddv * (floor(trim / 8) - 2 * floor(trim / 16))
  let t4v = vddv * (floor(trim / 16) - 2 * floor(trim / 32))
  let t5v = vddv * (floor(trim / 32) - 2 * floor(trim / 64))
  alter vt0 dc = $&t0v
  alter vt1 dc = $&t1v
  alter vt2 dc = $&t2v
  alter vt3 dc = $&t3v
  alter vt4 dc = $&t4v
  alter vt5 dc = $&t5v

  * ----------------------------------------------------------------------------
  * Three reference periods, stopped halfway through the last
  * ----------------------------------------------------------------------------
  let tstop = t0 + tref * (3 * $seg + 3) + 12.5n
  if $seg > 3
    let tstop = tstop + 4 * tref
  end
  if $seg = 0
    stop when time > $&tstop
    tran 5p 642.5n 0 20p
  else
    delete all
    stop when time > $&tstop
    resume
  end

  * ----------------------------------------------------------------------------
  * Injected edges and ref_clk
  * ----------------------------------------------------------------------------
  let pfirst = 3 * $seg
  if $seg > 3
    let pfirst = pfirst + 4
  end
  foreach k 1 2 3
    let tr = t0 + tref * (pfirst + $k)
    let tr_end = tr + 6n
    let tu = -1
    let td = -1
    let tx = -1
    let ti = -1
    let tc = -1
    meas tran tu when v(sel)=$&vh rise=1 from=$&tr to=$&tr_end
    meas tran td when v(sel)=$&vh fall=1 from=$&tu to=$&tr_end
    meas tran tx when v(xfine.x_p)=v(xfine.x_n) rise=1 from=$&tu to=$&td
    meas tran ti when v(inj_p)=v(inj_n) rise=LAST from=$&tu to=$&td
    meas tran tc when v(ref_clk)=$&vh rise=1 from=$&tr to=$&tr_end
    if ti > 0
      let tig = ti - tx
    end
    let tinj_$k = tx
    let tclk_$k = tc - tx
    let tq = tx + tig + 1.5n
    let qv = 0
    meas tran qv find v(tdc_q) at=$&tq
    let q_$k = 0
    if qv > qh
      let q_$k = 1
    end
  end
  let clkseg_$seg = tclk_2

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
  end
  let period = slope_1
  let steps = floor((first_2 - off_1) / period + 0.5)
  let jump = off_2 - (off_1 + steps * period)
  let jump = jump - period * floor(jump / period + 0.5)

  * ----------------------------------------------------------------------------
  * Ring edge against the aligned point
  * ----------------------------------------------------------------------------
  let ta = -1
  let tb = -1
  let tgs = t0 + tref * (pfirst + 2) + 12n
  meas tran ta when v(ring_p)=v(ring_n) rise=1 from=$&tgs
  meas tran tb when v(inj_p)=v(inj_n) rise=1 from=$&ta
  let tgate = tb - ta
  let wa = tinj_2 + tig - tgate - period / 2
  let wb = tinj_2 + tig - tgate + period / 2
  let tring = -1
  meas tran tring when v(ring_p)=v(ring_n) rise=1 from=$&wa to=$&wb
  let errx_$seg = tring + tgate - tinj_2
  let jump_$seg = jump

  * ----------------------------------------------------------------------------
  * Brackets
  * ----------------------------------------------------------------------------
  if $seg < 4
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
  end
  if $seg > 3
    if q_2 > 0.5
      let trim_hi = trim
    else
      let trim_lo = trim
    end
  end

  * After the trim-32 segments: the jump line, the balance and the dac code
  * whose error lies nearest the zero of the line, from a line of error
  * against code
  if $seg = 3
    let err_0 = errx_0 - tig
    let err_1 = errx_1 - tig
    let err_2 = errx_2 - tig
    let err_3 = errx_3 - tig
    let se = err_0 + err_1 + err_2 + err_3
    let sj = jump_0 + jump_1 + jump_2 + jump_3
    let see = err_0 * err_0 + err_1 * err_1 + err_2 * err_2 + err_3 * err_3
    let sej = err_0 * jump_0 + err_1 * jump_1 + err_2 * jump_2 + err_3 * jump_3
    let jslope = (4 * sej - se * sj) / (4 * see - se * se)
    let jzero = (sj - jslope * se) / 4
    let ezero = -jzero / jslope
    let sc = code_0 + code_1 + code_2 + code_3
    let scc = code_0 * code_0 + code_1 * code_1 + code_2 * code_2 + code_3 * code_3
    let sce = code_0 * err_0 + code_1 * err_1 + code_2 * err_2 + code_3 * err_3
    let eslope = (4 * sce - sc * se) / (4 * scc - sc * sc)
    let eoff = (se - eslope * sc) / 4
    let code_zero = floor((ezero - eoff) / eslope + 0.5)

    * ref_clk against x_p at trims 0, 16, 48 and 63, one period each
    let clk_32 = clkseg_0
    let tstop = t0 + tref * 12 + 12.5n
    foreach tcode 0 16 48 63
      let t0v = vddv * ($tcode - 2 * floor($tcode / 2))
      let t1v = vddv * (floor($tcode / 2) - 2 * floor($tcode / 4))
      let t2v = vddv * (floor($tcode / 4) - 2 * floor($tcode / 8))
      let t3v = vddv * (floor($tcode / 8) - 2 * floor($tcode / 16))
      let t4v = vddv * (floor($tcode / 16) - 2 * floor($tcode / 32))
      let t5v = vddv * (floor($tcode / 32) - 2 * floor($tcode / 64))
      alter vt0 dc = $&t0v
      alter vt1 dc = $&t1v
      alter vt2 dc = $&t2v
      alter vt3 dc = $&t3v
      alter vt4 dc = $&t4v
      alter vt5 dc = $&t5v
      let tstop = tstop + tref
      delete all
      stop when time > $&tstop
      resume
      let tr = tstop - 12.5n
      let tr_end = tr + 6n
      let tu = -1
      let td = -1
      let tx = -1
      let tc = -1
      meas tran tu when v(sel)=$&vh rise=1 from=$&tr to=$&tr_end
      meas tran td when v(sel)=$&vh fall=1 from=$&tu to=$&tr_end
      meas tran tx when v(xfine.x_p)=v(xfine.x_n) rise=1 from=$&tu to=$&td
      meas tran tc when v(ref_clk)=$&vh rise=1 from=$&tr to=$&tr_end
      let clk_$tcode = tc - tx
    end

    * balance at trim 32 and the predicted zero-jump trim
    let balance = (errx_lo + errx_hi) / 2 - tig
    let step_clk = (clk_63 - clk_0) / 63
    let trim_guess = floor(32 + (ezero - balance) / step_clk + 0.5)
    let trim_lo = trim_guess - 4
    let trim_hi = trim_guess + 4
    if trim_lo < -1
      let trim_lo = -1
      let trim_hi = 8
    end
    if trim_hi > 64
      let trim_hi = 64
      let trim_lo = 56
    end
  end

  let code_v = code
  let trim_v = trim
  let err_ps = (errx_$seg - tig) * 1e12
  let jump_ps = jump * 1e12
  let clk_ps = clkseg_$seg * 1e12
  let q2 = q_2
  echo "segment $seg: trim $&trim_v code $&code_v error_ps = $&err_ps q = $&q2 jump_ps = $&jump_ps clk_x_ps = $&clk_ps"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let tig_ps = tig * 1e12
let grid_jump_aligned_ps = jzero * 1e12
let ezero_ps = ezero * 1e12
echo "injection gate delay tig_ps = $&tig_ps"
echo "grid_jump_aligned_ps = $&grid_jump_aligned_ps jump_slope = $&jslope zero_jump_error_ps = $&ezero_ps"

if code_lo > -1
  if code_hi < 512
    let half_ps = abs(errx_lo - errx_hi) / 2 * 1e12
    let tdc_balance_ps = balance * 1e12
    echo "trim 32: tdc_balance_ps = $&tdc_balance_ps +- $&half_ps codes $&code_lo $&code_hi"
    foreach tcode 0 16 32 48 63
      let shift = clk_$tcode - clk_32
      let static_ps = (jzero + jslope * (balance + shift)) * 1e12
      let shift_ps = shift * 1e12
      echo "trim $tcode: clk_shift_ps = $&shift_ps static_jump_ps = $&static_ps"
    end
    let offset_ps = (balance + clk_0 - clk_32) * 1e12
    let trim_step_ps = step_clk * 1e12
    echo "detection_offset_trim0_ps = $&offset_ps"
    echo "trim_step_ps = $&trim_step_ps"
  else
    echo "tdc_q reads late at every code"
  end
else
  echo "tdc_q reads early at every code"
end
let err_z = (errx_6 - tig) * 1e12
echo "zero-jump trim between $&trim_lo and $&trim_hi at code $&code_zero (error_ps $&err_z), predicted $&trim_guess"
rusage cputime
.endc

.end
