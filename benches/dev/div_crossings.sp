divider development testbench at any kit corner, the crossings included
* ==============================================================================
* div_crossings.sp   divider bench at a corner section of tdc_corner.lib
* ==============================================================================
* Run from benches/dev with plain ngspice, PDK_ROOT exported and the kit's
* .spiceinit beside the deck. The corner is the section named on the .lib line
* (slow_cold and fast_hot are the crossings). Stimulus and figures are those
* of divider.sp.

.lib tdc_corner.lib slow_cold
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include ../../cells/bias.spice
.include ../../cells/ldo.spice
.include ../../cells/divider.spice

.param per=1.6n ten=40.0n tsel=51.60n tsel2=120.50n

* Floating TSPC nodes leave the operating point ill-conditioned. A 1 Gohm
* shunt on every node fixes it at every corner and is far too weak to matter
* within the ns a dynamic node holds.
.option method=trap rshunt=1e9

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}

xbias vdd 0 ib1 ib2 ib3 bias
xldo  vdd 0 ib1 vreg ldo
* the unused bias outputs each feed an nmos diode, as in their own consumers
xib2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xib3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1

* divider supply currents
vmr vreg vreg_div 0
vmd vdd  vdd_div  0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* clock: 60 ps source edges through a kit inverter on vreg, like the ring tap
vck sck 0 pulse(0 {vdd} 0.5n 60p 60p {per/2-60p} {per})
xck clk sck vreg 0 sg13g2_inv_1

ven sen 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
xen inj_en sen vdd 0 sg13g2_buf_1

* inj_en rises during the free run at 16. sel comes as the pulser makes it,
* 0.6 ns at vreg level, rising 0.9 ns ahead of the clock edge at 52.5 ns as it
* leads the first tap edge of an injection. The second pulse falls inside the
* fourth count and must change nothing.
vsel ssel 0 pwl(0 0 {tsel} 0 {tsel+50p} {vdd} {tsel+0.6n} {vdd} {tsel+0.65n} 0
+ {tsel2} 0 {tsel2+50p} {vdd} {tsel2+0.6n} {vdd} {tsel2+0.65n} 0)
xsel sel ssel vreg 0 sg13g2_buf_1

* The counts are 9 16 10 15 11 14 12 13 13 12 14 11 15 10 16 9.
* Each mc value is set halfway through the count before the one that reads it.
vm0 sm0 0 pwl(0 {vdd} 46.00n {vdd} 46.05n 0 59.70n 0 59.75n {vdd}
+ 100.50n {vdd} 100.55n 0 141.30n 0 141.35n {vdd} 182.10n {vdd} 182.15n 0
+ 222.90n 0 222.95n {vdd} 263.70n {vdd} 263.75n 0 304.50n 0 304.55n {vdd}
+ 345.30n {vdd} 345.35n 0)
vm1 sm1 0 pwl(0 {vdd} 46.00n {vdd} 46.05n 0 59.70n 0 59.75n {vdd}
+ 79.70n {vdd} 79.75n 0 100.50n 0 100.55n {vdd} 141.30n {vdd} 141.35n 0
+ 161.30n 0 161.35n {vdd} 182.10n {vdd} 182.15n 0 222.90n 0 222.95n {vdd}
+ 242.90n {vdd} 242.95n 0 263.70n 0 263.75n {vdd} 304.50n {vdd} 304.55n 0
+ 324.50n 0 324.55n {vdd} 345.30n {vdd} 345.35n 0)
vm2 sm2 0 pwl(0 {vdd} 46.00n {vdd} 46.05n 0 59.70n 0 59.75n {vdd}
+ 79.70n {vdd} 79.75n 0 100.50n 0 100.55n {vdd} 120.50n {vdd} 120.55n 0
+ 141.30n 0 141.35n {vdd} 161.30n {vdd} 161.35n 0 182.10n 0 182.15n {vdd}
+ 222.90n {vdd} 222.95n 0 242.90n 0 242.95n {vdd} 263.70n {vdd} 263.75n 0
+ 283.70n 0 283.75n {vdd} 304.50n {vdd} 304.55n 0 324.50n 0 324.55n {vdd}
+ 345.30n {vdd} 345.35n 0)
xm0 mc0 sm0 vdd 0 sg13g2_buf_1
xm1 mc1 sm1 vdd 0 sg13g2_buf_1
xm2 mc2 sm2 vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Divider and loads
* ------------------------------------------------------------------------------
xdut vreg_div vdd_div 0 clk mc0 mc1 mc2 inj_en sel div divq divider
* divq goes to the first synchroniser flop of the logic
xdq divq_load divq vdd 0 sg13g2_buf_1
cw_div  div  0 1f
cw_divq divq 0 5f

.control
set num_threads=1
tran 30p 378.5n 0 30p

let vth  = mean(v(vreg)) / 2
let vdth = mean(v(vdd)) / 2

* ------------------------------------------------------------------------------
* Edges of div
* ------------------------------------------------------------------------------
let above = v(div) gt vth
let npts = length(above)
let ndiv = mean((above[1,npts-1] - above[0,npts-2]) gt 0.5) * (npts - 1)
let tdiv = vector(ndiv + 1) * 0
let k = 1
while k <= ndiv
  meas tran tk when v(div)=$&vth rise=$&k
  let tdiv[k-1] = tk
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Hold and restart
* ------------------------------------------------------------------------------
* No div edge may fall between inj_en and sel. The prescaler output a must
* rise within 1.2 ns of the clock edge at 52.50 ns, which shows that
* this edge was the first one counted.
let held = 0
let first = -1
let k = 0
while k < ndiv
  if (tdiv[k] > 42.0n) & (tdiv[k] < 51.60n)
    let held = held + 1
  end
  if (first < 0) & (tdiv[k] > 51.60n)
    let first = k
  end
  let k = k + 1
end
meas tran tclk when v(clk)=$&vth rise=1 td=52.00n
meas tran ta when v(xdut.a)=$&vth rise=1 td=51.60n
let restart_ok = 0
if (held = 0) & (first >= 0) & (ta - tclk < 1.2n)
  let restart_ok = 1
end
let tc_delay_ns = 0
if first >= 0
  let tc_delay_ns = (tdiv[first] - tclk) * 1e9
end

* ------------------------------------------------------------------------------
* Ratios
* ------------------------------------------------------------------------------
compose expected values 9 16 10 15 11 14 12 13 13 12 14 11 15 10 16 9
let bad = vector(8) * 0
let j = 0
while j < 16
  let r = expected[j]
  let ok = 0
  if (first >= 0) & (first + j + 1 < ndiv)
    let count = (tdiv[first+j+1] - tdiv[first+j]) / 1.6n
    if abs(count - r) < 0.25
      let ok = 1
    end
  end
  if ok = 0
    let bad[r-9] = 1
  end
  let j = j + 1
end
let wrong_ratios = mean(bad) * 8

* ------------------------------------------------------------------------------
* Divide by 4
* ------------------------------------------------------------------------------
* every pair of successive divq edges after the restart must hold exactly two
* rising edges of div, and divq must swing rail to rail on vdd
let aq = v(divq) gt vdth
let nq = mean(abs(aq[1,npts-1] - aq[0,npts-2]) gt 0.5) * (npts - 1)
let tq = vector(nq + 1) * 0
let k = 1
while k <= nq
  meas tran tk when v(divq)=$&vdth cross=$&k
  let tq[k-1] = tk
  let k = k + 1
end
let pairs = 0
let good = 0
let k = 0
while k < nq - 1
  if (first >= 0) & (tq[k] > tdiv[first])
    let between = 0
    let j = 0
    while j < ndiv
      if (tdiv[j] > tq[k]) & (tdiv[j] < tq[k+1])
        let between = between + 1
      end
      let j = j + 1
    end
    let pairs = pairs + 1
    if between = 2
      let good = good + 1
    end
  end
  let k = k + 1
end
let swing = 0
if (vecmax(v(divq)) > 1.8 * vdth) & (vecmin(v(divq)) < 0.2 * vdth)
  let swing = 1
end
let divq_ok = 0
if (pairs >= 6) & (good = pairs) & (swing = 1)
  let divq_ok = 1
end
let vreg_v = mean(v(vreg))
echo "wrong_ratios = $&wrong_ratios"
echo "divq_ok = $&divq_ok"
echo "restart_ok = $&restart_ok"
echo "tc_delay_ns = $&tc_delay_ns"
echo "vreg_v = $&vreg_v"

* ------------------------------------------------------------------------------
* Power at 450 MHz
* ------------------------------------------------------------------------------
* 40 clock periods from 20 ns, free-running, drawn from vdd through the ldo
alterparam per=2.2222n
alterparam ten=1u
alterparam tsel=1u
alterparam tsel2=1.1u
reset
tran 30p 110n 0 30p
meas tran ireg avg i(vmr) from=20n to=108.89n
meas tran idd avg i(vmd) from=20n to=108.89n
let divider_power_mw = (ireg + idd) * mean(v(vdd)) * 1e3
echo "divider_power_mw = $&divider_power_mw"
.endc

.end
