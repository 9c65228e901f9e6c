start levels: analog top with the ring free-running at the loop's operating point
* ==============================================================================
* start_levels.sp   settled levels of the slow nodes at one corner
* ==============================================================================
* start_levels.py fills in the marks between at signs and runs the deck in
* build/dev/start_levels/CORNER. The top is its copy squedge_free, in which
* the pulser's select pulse reaches the multiplexer only while first is
* high, so the DTC and the pulser run every reference period while the ring
* runs free.

@HEADER@
.include @STDCELLS@
@CELLS@
.include @FREE_TOP@
@LEVELS@

.param band=@BAND@ code=@DAC@ coarse=@COARSE@ fine=@FINE@ mc=@MC@
.param first_on=@FIRST_ON@ kick_on=@KICK_ON@

* A 1 Gohm shunt gives the divider's dynamic nodes a dc path.
.option method=trap trtol=20 rshunt=1e9

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd   vdd       0 {vdd}
vlog  vdd_logic 0 {vdd}

* 40 MHz through a kit buffer, 50 ps edges, first edge at 0
vref  ref_src 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
xref  ref_in ref_src vdd_logic 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* Each bit reaches its port through 2 kohm, the output of a logic buffer.
.func bit(value, index) {floor(value/pow(2, index)) - 2*floor(value/pow(2, index + 1))}
v_b0 s_b0 0 {vdd*bit(band, 0)}
v_b1 s_b1 0 {vdd*bit(band, 1)}
v_b2 s_b2 0 {vdd*bit(band, 2)}
v_b3 s_b3 0 {vdd*bit(band, 3)}
v_d0 s_d0 0 {vdd*bit(code, 0)}
v_d1 s_d1 0 {vdd*bit(code, 1)}
v_d2 s_d2 0 {vdd*bit(code, 2)}
v_d3 s_d3 0 {vdd*bit(code, 3)}
v_d4 s_d4 0 {vdd*bit(code, 4)}
v_d5 s_d5 0 {vdd*bit(code, 5)}
v_d6 s_d6 0 {vdd*bit(code, 6)}
v_d7 s_d7 0 {vdd*bit(code, 7)}
v_d8 s_d8 0 {vdd*bit(code, 8)}
v_c0 s_c0 0 {vdd*bit(coarse, 0)}
v_c1 s_c1 0 {vdd*bit(coarse, 1)}
v_c2 s_c2 0 {vdd*bit(coarse, 2)}
v_c3 s_c3 0 {vdd*bit(coarse, 3)}
v_f0 s_f0 0 {vdd*bit(fine, 0)}
v_f1 s_f1 0 {vdd*bit(fine, 1)}
v_f2 s_f2 0 {vdd*bit(fine, 2)}
v_f3 s_f3 0 {vdd*bit(fine, 3)}
v_f4 s_f4 0 {vdd*bit(fine, 4)}
v_f5 s_f5 0 {vdd*bit(fine, 5)}
v_f6 s_f6 0 {vdd*bit(fine, 6)}
v_m0 s_m0 0 {vdd*bit(mc, 0)}
v_m1 s_m1 0 {vdd*bit(mc, 1)}
v_m2 s_m2 0 {vdd*bit(mc, 2)}
r_b0 b0  s_b0 2k
r_b1 b1  s_b1 2k
r_b2 b2  s_b2 2k
r_b3 b3  s_b3 2k
r_d0 d0  s_d0 2k
r_d1 d1  s_d1 2k
r_d2 d2  s_d2 2k
r_d3 d3  s_d3 2k
r_d4 d4  s_d4 2k
r_d5 d5  s_d5 2k
r_d6 d6  s_d6 2k
r_d7 d7  s_d7 2k
r_d8 d8  s_d8 2k
r_c0 c0  s_c0 2k
r_c1 c1  s_c1 2k
r_c2 c2  s_c2 2k
r_c3 c3  s_c3 2k
r_f0 f0  s_f0 2k
r_f1 f1  s_f1 2k
r_f2 f2  s_f2 2k
r_f3 f3  s_f3 2k
r_f4 f4  s_f4 2k
r_f5 f5  s_f5 2k
r_f6 f6  s_f6 2k
r_m0 mc0 s_m0 2k
r_m1 mc1 s_m1 2k
r_m2 mc2 s_m2 2k
r_sw swap 0   2k

* inj_en high, so the reference reaches the DTC every period
v_inj s_inj 0 {vdd}
x_inj inj_en s_inj vdd_logic 0 sg13g2_buf_1

* skip_n high and trim code 32, as TRIM_CODE in benches/loop.py
v_tlo s_tlo 0 0
v_thi s_thi 0 {vdd}
x_tlo trim_lo s_tlo vdd_logic 0 sg13g2_buf_1
x_thi trim_hi s_thi vdd_logic 0 sg13g2_buf_1
x_skp skip_n  s_thi vdd_logic 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
* first passes the select pulse of the first reference edge, as the loop
* decks inject once to start the ring. kick instead pulls inj_p low for
* 0.3 ns at once, as the ring bench does.
vfirst first 0 pwl(0 {vdd*first_on} 6n {vdd*first_on} 6.05n 0)
vkick  kick  0 pwl(0 0 50p 0 100p {vdd*kick_on} 350p {vdd*kick_on} 400p 0)

* ------------------------------------------------------------------------------
* Analog top and its loads
* ------------------------------------------------------------------------------
x1 vdd 0 ref_in inj_en b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 d8
+ c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 swap mc0 mc1 mc2 skip_n
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi tdc_q divq out first kick squedge_free
cout  out   0 100f
xtdcl tdc_q_load tdc_q vdd_logic 0 sg13g2_buf_1
xdivl divq_load  divq  vdd_logic 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set numdgt=12

* ------------------------------------------------------------------------------
* Run plan
* ------------------------------------------------------------------------------
* The run goes on period by period. With settle set it ends at the first
* period from least on whose mean vreg lies within 0.1 mV of the period
* before, and otherwise after periods periods.
let period  = 25n
let periods = @PERIODS@
let least   = @LEAST@
let settle  = @SETTLE@
let tstop   = periods * period

optran 1 1 1 10n 1u 0
stop when time > $&period
tran 40p $&tstop

let k = 1
let last = 0
while k le periods
  let from = (k - 1) * period
  let to = k * period
  let mean_vreg = -1
  meas tran mean_vreg avg v(x1.vreg) from=$&from to=$&to
  echo "period $&k vreg $&mean_vreg"
  if (settle gt 0) & (k ge least) & (abs(mean_vreg - last) lt 0.1m)
    break
  end
  let last = mean_vreg
  if k eq periods
    break
  end
  let k = k + 1
  let tnext = k * period
  delete all
  stop when time > $&tnext
  resume
end
echo "periods_run $&k"

* ------------------------------------------------------------------------------
* Levels over the last period
* ------------------------------------------------------------------------------
@MEANS@

rusage all
wrdata @TRACE@ @VECTORS@
.endc

.end
