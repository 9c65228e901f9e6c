* detection offset of the loop at fixed codes, @title@
* ==============================================================================
* detect.sp   detection offset at fixed codes, loop blocks
* ==============================================================================
* A template, whose fields between at signs benches/detect.py fills in.
.include @header@
.include @netlist@
.include @stdcells@
.include @top@
@levels@
* A 1 Gohm shunt gives the divider's dynamic nodes a dc path, which cuts
* the refactoring of the sparse matrix at the fast corner.
.option method=trap trtol=20 rshunt=1e9

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
.param supply=@vdd@
.param band_word=@band@ dac_word=@dac@ coarse_word=@coarse@ fine_word=@fine@
.param ratio_word=@ratio@ trim_word=@trim@
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

* rails and the reference, as in the loop deck
vdd   vdd       0 {supply}
vlog  vdd_logic 0 {supply}
vref  ref_src   0 pulse(0 {supply} 0 50p 50p @ref_high@ @ref_period@)
xref  ref_in    ref_src vdd_logic 0 sg13g2_buf_2

x1 vdd 0 ref_in inj_en b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 d8
+ c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 swap mc0 mc1 mc2 skip_n t0 t1 t2 t3 t4 t5
+ tdc_q divq out squedge
cout  out   0 100f
xtdcl tdc_q_load tdc_q vdd_logic 0 sg13g2_buf_1
xdivl divq_load  divq  vdd_logic 0 sg13g2_buf_1

* The logic's outputs reach the top through 2 kohm, as in the loop deck, and
* inj_en through the gate that carries the start-up kick.
vkick kick 0 pwl(0 {supply} @kick_end@ {supply} @kick_fall@ 0)
v_inj_en  s_inj_en  0 {supply}
x_inj_en  inj_en s_inj_en kick vdd_logic 0 sg13g2_or2_1
v_swap    s_swap    0 0
r_swap    swap      s_swap    2k
v_skip_n  s_skip_n  0 {supply}
r_skip_n  skip_n    s_skip_n  2k
v_b0 s_b0 0 {supply * bit(band_word, 0)}
v_b1 s_b1 0 {supply * bit(band_word, 1)}
v_b2 s_b2 0 {supply * bit(band_word, 2)}
v_b3 s_b3 0 {supply * bit(band_word, 3)}
r_b0 b0 s_b0 2k
r_b1 b1 s_b1 2k
r_b2 b2 s_b2 2k
r_b3 b3 s_b3 2k
v_d0 s_d0 0 {supply * bit(dac_word, 0)}
v_d1 s_d1 0 {supply * bit(dac_word, 1)}
v_d2 s_d2 0 {supply * bit(dac_word, 2)}
v_d3 s_d3 0 {supply * bit(dac_word, 3)}
v_d4 s_d4 0 {supply * bit(dac_word, 4)}
v_d5 s_d5 0 {supply * bit(dac_word, 5)}
v_d6 s_d6 0 {supply * bit(dac_word, 6)}
v_d7 s_d7 0 {supply * bit(dac_word, 7)}
v_d8 s_d8 0 {supply * bit(dac_word, 8)}
r_d0 d0 s_d0 2k
r_d1 d1 s_d1 2k
r_d2 d2 s_d2 2k
r_d3 d3 s_d3 2k
r_d4 d4 s_d4 2k
r_d5 d5 s_d5 2k
r_d6 d6 s_d6 2k
r_d7 d7 s_d7 2k
r_d8 d8 s_d8 2k
v_c0 s_c0 0 {supply * bit(coarse_word, 0)}
v_c1 s_c1 0 {supply * bit(coarse_word, 1)}
v_c2 s_c2 0 {supply * bit(coarse_word, 2)}
v_c3 s_c3 0 {supply * bit(coarse_word, 3)}
r_c0 c0 s_c0 2k
r_c1 c1 s_c1 2k
r_c2 c2 s_c2 2k
r_c3 c3 s_c3 2k
v_f0 s_f0 0 {supply * bit(fine_word, 0)}
v_f1 s_f1 0 {supply * bit(fine_word, 1)}
v_f2 s_f2 0 {supply * bit(fine_word, 2)}
v_f3 s_f3 0 {supply * bit(fine_word, 3)}
v_f4 s_f4 0 {supply * bit(fine_word, 4)}
v_f5 s_f5 0 {supply * bit(fine_word, 5)}
v_f6 s_f6 0 {supply * bit(fine_word, 6)}
r_f0 f0 s_f0 2k
r_f1 f1 s_f1 2k
r_f2 f2 s_f2 2k
r_f3 f3 s_f3 2k
r_f4 f4 s_f4 2k
r_f5 f5 s_f5 2k
r_f6 f6 s_f6 2k
v_mc0 s_mc0 0 {supply * bit(ratio_word, 0)}
v_mc1 s_mc1 0 {supply * bit(ratio_word, 1)}
v_mc2 s_mc2 0 {supply * bit(ratio_word, 2)}
r_mc0 mc0 s_mc0 2k
r_mc1 mc1 s_mc1 2k
r_mc2 mc2 s_mc2 2k
v_t0 s_t0 0 {supply * bit(trim_word, 0)}
v_t1 s_t1 0 {supply * bit(trim_word, 1)}
v_t2 s_t2 0 {supply * bit(trim_word, 2)}
v_t3 s_t3 0 {supply * bit(trim_word, 3)}
v_t4 s_t4 0 {supply * bit(trim_word, 4)}
v_t5 s_t5 0 {supply * bit(trim_word, 5)}
r_t0 t0 s_t0 2k
r_t1 t1 s_t1 2k
r_t2 t2 s_t2 2k
r_t3 t3 s_t3 2k
r_t4 t4 s_t4 2k
r_t5 t5 s_t5 2k

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* The run stops @read@ into every reference period from the first read on,
* after tdc_q has settled and before the codes are used again, and every
* code changes there, as the logic's do at the falling edge of ref_in.
.control
set wr_singlescale
set numdgt=12
* The bias start-up and the LDOs defeat gmin stepping; source stepping alone
* finds the operating point.
optran 1 1 1 10n 1u 0
let supply = @vdd@
let dac_code = @dac@
let step = @gear@
let k = @first_read@
let tread = k * @ref_period@ + @read@
stop when time > $&tread
tran 40p @tstop@

* acquisition: the DAC code moves against tdc_q at the reset trim, its
* step halved at every change of tdc_q down to 1 LSB, as the logic's gear
* does. A ring that starts ahead of the injection passes it unseen and
* reads early until the code has slowed it into capture. A code changed at
* a read still leaves about half of the next period's drift to the code
* before, so each decision is followed by a period that is not read.
let last = -1
let n = 0
while n lt @decisions@
  let early = v(tdc_q)[length(time) - 1] gt supply / 2
  if (last ge 0) & (early ne last) & (step gt 1)
    let step = step / 2
  end
  let last = early
  if early
    let dac_code = dac_code - step
  else
    let dac_code = dac_code + step
  end
  if dac_code lt 0
    let dac_code = 0
  end
  if dac_code gt 511
    let dac_code = 511
  end
  foreach index 0 1 2 3 4 5 6 7 8
    let level = supply * (floor(dac_code / 2^$index) - 2 * floor(dac_code / 2^($index + 1)))
    alter v_d$index dc = $&level
  end
  echo "detect_acquire $&k $&early $&dac_code"
  let n = n + 1
  let k = k + 1
  let tread = k * @ref_period@ + @read@
  delete all
  stop when time > $&tread
  resume
  if n lt @decisions@
    let k = k + 1
    let tread = k * @ref_period@ + @read@
    delete all
    stop when time > $&tread
    resume
  end
end

* the trim bisected for the change of tdc_q, one injection a code
let low = 0
let high = 64
let n = 0
while n lt 6
  let trim_code = floor((low + high) / 2)
  foreach index 0 1 2 3 4 5
    let level = supply * (floor(trim_code / 2^$index) - 2 * floor(trim_code / 2^($index + 1)))
    alter v_t$index dc = $&level
  end
  let k = k + 1
  let tread = k * @ref_period@ + @read@
  delete all
  stop when time > $&tread
  resume
  let early = v(tdc_q)[length(time) - 1] gt supply / 2
  echo "detect_search $&k $&trim_code $&early"
  if early
    let high = trim_code
  else
    let low = trim_code + 1
  end
  let n = n + 1
end

* held at the change for the grid jump
let trim_code = low
if trim_code gt 63
  let trim_code = 63
end
foreach index 0 1 2 3 4 5
  let level = supply * (floor(trim_code / 2^$index) - 2 * floor(trim_code / 2^($index + 1)))
  alter v_t$index dc = $&level
end
echo "detect_hold $&trim_code"
let k = k + @hold@
let tread = k * @ref_period@ + @read@
delete all
stop when time > $&tread
resume

* one skipped period, and the injection after it
alter v_skip_n dc = 0
let k = k + 1
let tread = k * @ref_period@ + @read@
delete all
stop when time > $&tread
resume
alter v_skip_n dc = $&supply
let k = k + 1
let tread = k * @ref_period@ + @read@
delete all
stop when time > $&tread
resume

* the code stepped for the injected ring's gain
let gain_code = dac_code + @gain_step@
if gain_code gt 511
  let gain_code = dac_code - @gain_step@
end
foreach index 0 1 2 3 4 5 6 7 8
  let level = supply * (floor(gain_code / 2^$index) - 2 * floor(gain_code / 2^($index + 1)))
  alter v_d$index dc = $&level
end
echo "detect_gain $&gain_code"
delete all
resume
rusage all
wrdata @output@ @vectors@
.endc
.end
