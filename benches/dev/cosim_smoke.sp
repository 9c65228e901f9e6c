Squedge loop logic in d_cosim against an ideal 40 MHz reference
* ==============================================================================
* cosim_smoke.sp   loop logic in d_cosim, output timing
* ==============================================================================
* Build the logic, then run the deck, both from the repository root:
*
*   iverilog -g2012 -s squedge_cosim -o build/rtl/squedge_cosim.vvp \
*       rtl/requantizer.sv rtl/tracking_filter.sv rtl/lock_detector.sv \
*       rtl/squedge_core.sv rtl/cosim/squedge_cosim.sv
*   ngspice -b benches/dev/cosim_smoke.sp
*
* The configuration is fixed at compile time by parameter overrides such as
* -Psquedge_cosim.FCW=812646 (FCW 12.4 with 16 fractional bits) or
* -Psquedge_cosim.O=-12. The defaults are listed in squedge_cosim.sv.
*
* sim_args names the vvp file relative to the directory that ngspice runs in,
* so give an absolute path when the deck runs elsewhere. simulation="ivlng"
* loads ivlng.so, ivlng.vpi and libvvp.so from /usr/local/lib/ngspice.
* ngspice lists a vector MSB first, so din[4] (alt) and dout[31] come first;
* dout_high (dout[38:32]) follows dout[0].
* alt is held low here, so the logic runs on its first operating point.

.option method=trap

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
vref   ref_in 0 pulse(0 1.2 0 40p 40p 12.46n 25n)
vreset rst_n  0 pwl(0 0 100n 0 100.04n 1.2)
vtdc   tdc_q  0 pulse(0 1.2 3n 40p 40p 24.96n 50n)
vdivq  divq   0 pulse(0 1.2 4n 40p 40p 49.96n 100n)
valt   alt    0 0

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
asample [alt divq tdc_q rst_n ref_in] [alt_d divq_d tdc_q_d rst_n_d ref_in_d] sample
.model sample adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

alogic [alt_d divq_d tdc_q_d rst_n_d ref_in_d]
+ [s_applied_d corr_sign_d locked_d inj_en_d mc2_d mc1_d mc0_d swap_d
+  fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+  coarse3_d coarse2_d coarse1_d coarse0_d band3_d band2_d band1_d band0_d
+  dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  skip_n_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] logic
.model logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["build/rtl/squedge_cosim.vvp"]

alevel [dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+       band3_d inj_en_d swap_d mc0_d]
+      [dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 band3 inj_en swap mc0] level
.model level dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p

.control
set num_threads=1
tran 20p 1u 0 100p

* Delay of each output edge after the falling edge of ref_in before it. The
* dac0 loop ends on the first crossing that meas can't find.
let period = 25n
let edges = 0
let lag_min = 1
let lag_max = -1
let edge = 1
while edge <= 80
  let t_edge = -1
  meas tran t_edge when v(dac0)=0.6 cross=$&edge
  if t_edge lt 0
    break
  end
  let fall = floor(t_edge / period) + 1
  meas tran t_fall when v(ref_in)=0.6 fall=$&fall
  let lag = t_edge - t_fall
  if lag lt lag_min
    let lag_min = lag
  end
  if lag gt lag_max
    let lag_max = lag
  end
  let edges = edges + 1
  let edge = edge + 1
end
echo "dac_edges = $&edges"
echo "dac_lag_min = $&lag_min"
echo "dac_lag_max = $&lag_max"

* First edges, which place each field of dout
let t_edge = -1
meas tran t_edge when v(inj_en)=0.6 rise=1
let fall = floor(t_edge / period) + 1
meas tran t_fall when v(ref_in)=0.6 fall=$&fall
let inj_en_lag = t_edge - t_fall
echo "inj_en_rise = $&t_edge"
echo "inj_en_lag = $&inj_en_lag"

let t_edge = -1
meas tran t_edge when v(swap)=0.6 rise=1
let fall = floor(t_edge / period) + 1
meas tran t_fall when v(ref_in)=0.6 fall=$&fall
let swap_lag = t_edge - t_fall
echo "swap_rise = $&t_edge"
echo "swap_lag = $&swap_lag"

let t_edge = -1
meas tran t_edge when v(mc0)=0.6 rise=1
echo "mc0_reset_rise = $&t_edge"

let t_edge = -1
meas tran t_edge when v(mc0)=0.6 rise=2
echo "mc0_rise = $&t_edge"

let t_edge = -1
meas tran t_edge when v(dac8)=0.6 fall=1
echo "dac8_fall = $&t_edge"

meas tran level find v(band3) at=990n
echo "band3_level = $&level"

* DAC code half a period after each of the updates 3 to 10 (update n falls
* at 162.5 ns + n x 25 ns): the preset, then the first steps of the gear
let update = 3
while update <= 10
  let t_code = 175n + update * period
  let code = 0
  let bit = 8
  while bit >= 0
    meas tran level find v(dac$&bit) at=$&t_code
    let code = 2 * code + (level gt 0.6)
    let bit = bit - 1
  end
  echo "dac_after_$&update = $&code"
  let update = update + 1
end

let code = 0
let bit = 8
while bit >= 0
  meas tran level find v(dac$&bit) at=990n
  let code = 2 * code + (level gt 0.6)
  let bit = bit - 1
end
echo "dac_final = $&code"
.endc

.end
