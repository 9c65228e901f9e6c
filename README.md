# Squedge

Squedge is a fractional-N multiplying DLL (MDLL) with DTC range reduction for
IHP SG13G2 1.2 V CMOS. It multiplies a 40 MHz crystal reference to 400 to
500 MHz for the clock system of a low-cost wireless transceiver. A five-stage
pseudo-differential ring oscillator has its recirculating edge replaced once a
reference period by the reference edge, delayed by a digital-to-time converter
(DTC). A first-order modulator requantizes twice the frequency word into half
oscillator periods, and a modulo-2 accumulator gives the swap bit s[k]. When
s[k] is set, the swapping multiplexer injects the inverted reference and the
logic inverts the sign of the 1-bit sub-sampling TDC, so the DTC only spans half
an oscillator period. The TDC sign is integrated into a current DAC on the
ring's starve bias, which tracks the ring's frequency.

```
 ref_in ─► dtc_coarse ─► dtc_fine_mux ──────────────► tdc ─► tdc_q ────┐
 40 MHz    pulse, 4b taps  7b cmim, swap TG ▲ sel      ▲                │
               ▲             ▲  │           └ pulser ◄─┘ ref_clk        │
   ldo #2 (vdtc)             │  ▼ inj                                   │
 logic ◄─ divq ◄─ divider ◄─┬── ring (5 stages, 4b cmim bands) ◄─ dac ◄┤
 (40 MHz)   9..16 TSPC      └─► outbuf ─► out (100 fF)          9b     │
   │                     ldo #1 (vreg) ── bias (beta multiplier)        │
   └── band, dac, dtc code, swap, mc, inj_en ◄──────────────────────────┘
```

## 1 Results

Every figure below is from the schematic (transistor cells with estimated
wire loads, no extraction), from the sign-off run `signoff run
signoff/squedge.toml` that `.ci/run` made on a clean clone of commit 531086d.
Each row names its bench, and each column its corner. Rows of the
specification that have no bench yet are listed in signoff/pending.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, band 15, DAC 0 (MHz) | at most 400 | 240.6 | 205.9 | 279.3 | ring |
| Highest frequency, band 0, DAC 511 (MHz) | at least 500 | 791.7 | 585.8 | 1036.5 | ring |
| Least overlap of adjacent bands (%) | at least 5 | 33.4 | 11.2 | 47.2 | ring |
| vreg (V) / LDO headroom (V) | | 0.861 / 0.339 | 0.825 / 0.315 | 0.898 / 0.362 | ring |
| Fine DTC step (ps) | at most 4 at ss | 1.91 | 2.52 | 1.39 | dtc |
| Fine span over coarse step | at least 1.15 | 1.35 | 1.29 | 1.40 | dtc |
| DTC range, coarse and fine (ns) | at least 1.4 | 2.95 | 4.05 | 2.07 | dtc |
| Select pulse (ns) | 0.5 to 0.8 | 0.64 | 0.74 | 0.56 | dtc |
| Divider ratios 9 to 16 wrong at 625 MHz | 0 | 0 | 0 | 0 | divider |
| Transistor loop locked, FCW 11.25 | 1 | 1 | 1 | not finished | loop |
| Cycle at which the lock flag rose | | 25 | 41 | | loop |
| Power from vdd, fractional lock (mW) | at most 25 | 1.80 | 1.50 | | loop |
| Output grid jump at injection, fractional / integer (ps) | | −143 / −154 | −56 / −19 | | loop |
| Reference spur, integer mode (dBc) | at most −30 | not settled | not settled | | loop |
| Output edges against the ideal grid, last 8 integer cycles (ps pp / 40 MHz component, dBc) | | 226 / −22.8 | 169 / −21.6 | | loop |
| CPU of the loop bench (min) | 30 a corner | 39.0 | 42.3 | over 60 | loop |

The loop bench first measures the ring's band and DAC gain on a copy of the
top without the reference path, and the DTC's steps on a copy without the
ring. It then runs the whole transistor loop with the logic in d_cosim in
one transient: fractional mode (FCW 11.25) from preset codes 12 LSB below
the free-running estimate until the logic's lock flag has risen and held,
then integer mode (FCW 11) for 20 cycles with the code carried over. At tt
the lock flag rose in the first 16-cycle lock window and at ss in the
second. From lock on every interval held the requantizer's ring edge count
M[k] and the swap bit changed, so the loop is locked at both corners. The
ss verdict printed in that run was 0, from one interval counted across a
ring edge. The bench's counting point now comes from the settled
injections only, and the same waveforms give 1 with it. In integer mode the
loop was still acquiring in its last 8 cycles at both corners, so no spur
is given. The last row reads the output's edges of those cycles against an
ideal grid of 11 edges a reference period, from the waveforms of the
sign-off run of 5aa7bf7 analysed again by hand: the grid still jumps at each
injection, and the 40 MHz component, −22.8 dBc at tt, misses the −30 dBc
row whatever the lock flag says. At ff the bench reached its 60-minute limit
in the integer part.
The grid jump is the mean jump of the output's edge grid at injection, a
noiseless figure and not random jitter. The lock transient at tt is in
doc/lock_transient.png, drawn by scripts/plot_lock.py from the bench's
lock_trace.csv of a `signoff sim` run at tt with the same cells and a
16-cycle integer part. These rows and every other open item are listed in
signoff/pending.


## 2 Getting started

The machine needs ngspice 45 with the kit's OSDI models, Icarus Verilog, Yosys,
the IHP SG13G2 kit under `PDK_ROOT` and the `signoff` command, which judges the
project's figures against the specification's locked limits. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failing item stands on signoff/pending.

Both commands below install the Python packages (requirements.txt) first.

| Command | What it does |
|---|---|
| `make loop` | runs the transistor loop at the typical corner and prints its results |
| `make check` | runs the unit tests, prints signoff/pending, runs `signoff run` on each configuration in signoff/, and ends with the CPU minutes of the sign-off runs (signoff_cpu_min) |

`make loop CORNER=ss` runs another corner, and `make plot` draws the lock
transient of the last loop run into doc/lock_transient.png.

## 3 Contents

The project is organised by kind of source.

| Folder | Contents |
|---|---|
| cells/ | the ten leaf cells, hand-written SPICE on sg13_lv devices |
| top/ | the analog top `squedge`, included by the decks |
| rtl/ | loop logic in SystemVerilog and its d_cosim wrapper |
| benches/ | sign-off decks (ring, dtc, divider), the loop bench, and development decks under dev/ |
| squedge/ | edge, lock, spur and power measurements used by the benches |
| tables/ | gm/ID and inverter delay tables of the kit, with their generator |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | review table, design notes and plots |
| tests/ | unit tests of the measurements and the logic; inputs in tests/cases/ |
