tdc offset: crossover of a ring-like edge against the clock, both polarities
* ==============================================================================
* tdc_offset.sp   tdc decision time and clock-to-q at one corner
* ==============================================================================
* Run from benches/dev with plain ngspice, PDK_ROOT exported and the kit's
* .spiceinit beside the deck; the corner is the section named on the .lib
* line. A first clock edge at 2 ns sets q to the old sign of in_p - in_n. The
* ring-like edge then crosses at 6 ns + dly and the second clock edge comes at
* 6 ns. Bisection on dly finds where q flips. The offset is the input crossing
* time minus the clock's vreg/2 crossing at that point; positive means the tdc
* still sees an edge that crosses after the clock edge.

.lib tdc_corner.lib tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include ../../cells/tdc.spice

* pol 1: in_p rises, pol -1: in_p falls; slope is the source ramp
.param dly=0 pol=1 slope=150p
.param lo={pol > 0 ? vdd : 0} hi={pol > 0 ? 0 : vdd}

.option method=trap rshunt=1e10

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
* Both rails have 1 ohm and 1 pF, the order of the kit rail and regulator;
* from ideal sources the transient stalls at the data breakpoint.
vdd  vdd_src  0 {vdd}
rdd  vdd_src  vdd 1
cdd  vdd      0 1p
* regulator stand-in for the vreg-level drivers
vreg vreg_src 0 {vregv}
rreg vreg_src vreg 1
creg vreg     0 1p

* clock as ref_clk: vreg level from a kit inverter, high for 2 ns
vck sck 0 pwl(0 {vdd} 1.97n {vdd} 2.03n 0 3.97n 0 4.03n {vdd}
+ 5.97n {vdd} 6.03n 0 7.97n 0 8.03n {vdd})
xck clk sck vreg 0 sg13g2_inv_1

* ring-like edges: kit inverters on vreg, loaded like the ring's stage-5 outputs
vp sp 0 pwl(0 {lo} {6n+dly-slope/2} {lo} {6n+dly+slope/2} {hi})
vn sn 0 pwl(0 {hi} {6n+dly-slope/2} {hi} {6n+dly+slope/2} {lo})
xdp in_p sp vreg 0 sg13g2_inv_1
xdn in_n sn vreg 0 sg13g2_inv_1
cin_p in_p 0 5f
cin_n in_n 0 5f

xdut vdd 0 clk in_p in_n q tdc
xq   q_load q vdd 0 sg13g2_buf_1

.control
set num_threads=1
* The bounds live in shell variables: a vector set after a run belongs to that
* run's plot and is gone after the next one.
foreach edge 1 -1
  alterparam pol=$edge
  set tlo = -150e-12
  set thi = 150e-12
  foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let mid = ($tlo + $thi) / 2
    set midv = "$&mid"
    alterparam dly=$midv
    reset
    tran 2p 8n
    * seen is 1 when q shows the new sign
    let qend = v(q)[length(v(q)) - 1] - mean(v(vdd)) / 2
    let seen = 0
    if (qend > 0) & ($edge > 0)
      let seen = 1
    end
    if (qend < 0) & ($edge < 0)
      let seen = 1
    end
    if seen > 0.5
      set tlo = "$midv"
    else
      set thi = "$midv"
    end
  end
  let cth = mean(v(vreg)) / 2
  meas tran tcross when v(in_p)=v(in_n) cross=1
  meas tran tclk when v(clk)=$&cth rise=2
  let offset_ps = (tcross - tclk) * 1e12
  echo "edge $edge: offset_ps = $&offset_ps"
  * clock-to-q with the edge 200 ps ahead of the clock
  alterparam dly=-200p
  reset
  tran 2p 8n
  let cth = mean(v(vreg)) / 2
  let qth = mean(v(vdd)) / 2
  meas tran tclk when v(clk)=$&cth rise=2
  meas tran tq when v(q)=$&qth cross=1 td=5.5n
  let clk_to_q_ps = (tq - tclk) * 1e12
  echo "edge $edge: clk_to_q_ps = $&clk_to_q_ps"
end
.endc

.end
