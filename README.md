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

Every figure below comes from one sign-off run, `.ci/run` on a clean clone
of commit 4b0e090 with an empty HOME and without ../shared beside it, on a
machine that ran nothing else. It ended SIGNOFF OPEN (exit 0). Faults passed
(3 of 3), the lock was not compared because ../shared was absent, and spec
passed 20 of 25 items, the other five being on signoff/pending. Each
figure is from the schematic (transistor cells with estimated wire loads,
no extraction), from the model fed by schematic block measurements of the
same run and corner, or from the logic at register level, as its source
column says.

| Figure | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest frequency, band 15, DAC 0 (MHz) | at most 400 | 246.6 | 200.6 | 300.8 | ring, schematic |
| Highest frequency, band 0, DAC 511 (MHz) | at least 500 | 787.1 | 572.5 | 1056.2 | ring, schematic |
| Least overlap of adjacent bands (%) | at least 5 | 31.9 | 12.5 | 56.5 | ring, schematic |
| Stage delay, rising minus falling (ps) |  | 1.1 | 0.0 | 1.7 | ring, schematic |
| Fine DTC step (ps) | at most 4 at ss | 2.10 | 3.25 | 1.25 | dtc, schematic |
| DTC range, coarse and fine (ns) | at least 1.4 | 2.96 | 4.14 | 2.05 | dtc, schematic |
| Divider ratios 9 to 16 wrong at 625 MHz | 0 | 0 | 0 | 0 | divider, schematic |
| Supply-induced jitter, 10 mVpp at 10 MHz (ps pp) | at most 20 at ss |  | 10.00 |  | supply, schematic |
| Swap misalignment after calibration, worst of 8 samples (ps) | at most 8 at tt | 5.48 |  |  | swap, model fed by schematic |
| Swap misalignment after calibration, worst of 19 words from 10.025 to 12.475 (ps) | at most 8 | 3.38 | 7.23 | 5.67 | model |
| Integrated jitter, 10 kHz to 20 MHz (ps rms), estimate | at most 10 at tt | 3.20 | 2.77 | 4.53 | model |
| Lock from presets 1.3 % off, worst of 40 starts at FCW 11.25 (us) | at most 25 | 5.8 | 8.6 | 8.5 | model |
| Lock from presets 1.3 % off, worst of 40 starts at each of 19 words from 10.025 to 12.475 (us) | at most 25 | 14.45 | 21.4 | 22.73 | model |
| Tracking bandwidth (MHz) | at most 1 | 0.50 | 0.28 | 0.54 | model |
| Worst fractional spur (dBc), stretch | at most −40 | −45.8 | −40.2 | −47.0 | model |
| Figure of merit (dB), stretch | at most −210 at tt | −227.2 | −229.4 | −223.1 | model |
| Detection offset at trim 0 (ps) |  | −68.9 | −126.1 | 0.2 | model bench, schematic |
| Trim step (ps a code) | at most 6 | 3.98 | 5.22 | 2.89 | model bench, schematic |
| Trim code of zero grid jump | 0 to 63 | 35.8 | 50.6 | 17.2 | model bench, schematic |
| Skipped period's own disturbance (ps) | at most 5 | −2.3 | 23.9 | −7.4 | model bench, schematic |
| Static error at out after compensation (ps) | at most 15 | −3.0 | 23.6 | −4.8 | model |
| Loop engine's g / R / o from the twin's calibration |  | 543 / 88 / 1 | 390 / 88 / 0 | 788 / 88 / 1 | loop, model on the deck's DTC steps |
| Transistor loop locked, FCW 11.25, split run | 1 | 1 | 1 | 1 | loop, schematic |
| Power from vdd, fractional correction run (mW) | at most 25 at tt | 1.90 | 1.48 | 2.36 | loop, schematic |
| Trim that the twin settles to |  | 37 | 51 | 20 | loop, schematic and model |
| Integer code rise from 7 LSB below (LSB) | at least 3 | 6.0 | 9.3 | 5.5 | loop, schematic |
| Static error at out, integer mode (ps) | at most 15 | −1.8 | 18.9 | −7.3 | loop, schematic |
| Reference spur, integer mode (dBc) | at most −30 | −40.66 | −38.85 | −39.90 | loop, schematic |
| Model against transistors after a trim step (%) | at most 20 | 17.8 | 10.8 | 52.6 | loop, model and schematic |
| vreg drift over the fractional / integer run (mV) | under 1 | 0.22 / −0.21 | 0.07 / −0.04 | −0.20 / −0.37 | loop, schematic |
| CPU of the detection deck (min) |  | 13.06 | 12.65 | 13.05 | loop |
| CPU of the fractional correction run (min) | 30 a run | 21.28 | 16.17 | 24.04 | loop |
| CPU of the integer run with its trim step (min) | 30 a run | 22.84 | 22.10 | 28.95 | loop |
| CPU of the loop bench (min) |  | 63.0 | 56.7 | 71.8 | loop |
| CPU of the model bench (min) |  | 30.7 | 30.6 | 31.8 | model |
| Logic bench failures / cases / listed misses / unknowns after reset | 0 / at least 4 / / 0 | 0 / 22 / 3 / 0 | | | logic, register level |
| Whole `.ci/run`, wall / sign-off CPU (min) | 240 CPU | 86.1 / 415.0 | | | .ci/run |

The static-error budget of 15 ps, the skipped period's 5 ps, the trim
step's 6 ps and the trim's range are the design's own budgets, not rows
of the specification. At every corner the transistor loop's lock comes
from the split: the behavioural settling run locks fractional mode, and the
transistor run of fractional mode from 7 LSB below must count, swap and
settle. The random part of the jitter is an estimate from the ring's
impulse sensitivity function (24 charge kicks in one transient) and .noise
at the cycle's bias points, and the DTC quantization and DAC dither come
from the model's own sampled simulation. The grid jump and the static
error are noiseless figures, not random jitter.

The loop balances its detector, not the output's edges, so the TDC's clock
carries a 6-bit trim (t0 to t5, a larger code delays ref_clk) and the logic
runs a time-offset compensation. In a skipped reference period (skip_n low)
the pulser sees no edge, the decision at the next injection reads the
output grid's jump itself, and its sign moves the trim, each whole code fed
forward into the integrator (registers STEP, LOCK_COUNT and TRIM). The
model bench measures at fixed codes the detection offset, the trim step and
the disturbance that a skipped period adds, and the model runs the
compensation with them. A skipped period runs fast, because ref_clk still
closes the TDC's hold on ring_p, so the compensation settles a few codes
from the point of zero jump (signoff/pending static_error).

The CPU figures come from a slower host than the run of 5fcf4d5, whose
detection deck took 6.3 to 6.8 CPU minutes a corner against 12.7 to 13.1
here. The model bench runs its detection deck beside the DTC, TDC and noise
decks, and the loop model runs its 19 words in four processes.

Lock is declared in two stages. The first holds when the corrected sign
changes at least LOCK[15:8] times in a sign window, divq gives one edge
every two periods over the count window and the terminal count keeps its
place after the reference edge. On a fractional word with the calibration
on, the second stage waits until g's step is down to 2^5 times its STEP
field, for at most 16 lock windows, so that its readings do not carry the
DTC's error. The second stage then skips an injection
every STEP[13:10] updates and moves the trim a whole code at each reading
until the readings have changed sign twice in a row, and a quarter code a
reading after that. locked rises when the first stage still holds and the
DAC code has spanned at most 4 LSB over the last 65 to 80 updates, so a
ring held at a false balance, where the code still walks, is not declared
locked. From then on a skip comes every LOCK_COUNT[15:8] periods and the
trim moves a quarter code a reading. A trim held at a rail for 4 readings
raises locked and cal_fail together, and the acquisition time-out waits
while the trim walks whole codes. While locked, 12 equal signs in a row raise the
tracking step from 2^-5 LSB to 2 LSB, and it halves at each change of sign. The model's lock time (lock_us) is the
worst of 40 runs at FCW 11.25, and lock_words_us the worst of 40 runs at
each of 19 words (10.025, 10.05, 10.25, 10.325, 10.375, 10.7, 10.875,
10.95, 11.05, 11.1, 11.25, 11.375, 11.875, 11.95, 12.05, 12.275, 12.37,
12.375 and 12.475), over which misalignment_words_ps is also the worst. Every run writes CONTROL (0x7:
enable, start from presets, calibrate), the word in FCW_LOW and FCW_HIGH
and PRESET, and leaves every other register at its reset value. The preset
code lies 1.3 % in frequency fast or slow of the lock code, each at 20
start phases over one ring period. Lock counts from the release of reset to
the update from which locked stays high with the DAC code within 8 LSB of
its settled value to the end of the run.

Every transistor run of the loop bench starts from the settled levels of
both regulators and a running ring (benches/start_levels, generated by
benches/dev/start_levels.py), and prints vreg over its first and last
reference period. A run whose vreg moves 1 mV or more did not start
settled and gives no lock, spur, static error or model figure. A
behavioural settling run, with a ring, DAC and divider fitted to the
transistor measurements of that corner, first locks fractional mode (FCW
11.25) from the presets and then settles integer mode (FCW 11). The loop
engine in these runs has no LMS, so its g, o and R (rounded to a whole
code) are those that the twin's calibration reaches from their reset values over
4000 updates of fractional mode, on the bench's own DTC and ring
measurements. At FCW 11.25 the dither is off, so R keeps its reset of 88, as a chip keeps them when it relocks from its presets. Beside it
the detection deck (benches/detect.sp, the whole top, shared with the
model bench) acquires a code in integer mode against tdc_q with the
logic's gear, searches the trim for the change of tdc_q, reads the output's
grid jump there, skips one period and steps the code for the injected
ring's gain. The logic's twin (model/controller.py) with that offset gives
the trim that the compensation settles to. The whole transistor loop run
of fractional mode from the presets, through both lock stages, needs up to
100 periods, which took 29.4 CPU minutes at tt in the sign-off run of
5fcf4d5 and had not ended after 64 in a run of 990eaec on a host whose
detection deck ran three times slower. The specification's split therefore serves at every corner:
the behavioural run's lock, and a transistor run of fractional mode started
7 LSB below the settling run's code with the gear held at 1 LSB a cycle,
whose counts and swaps must be right and whose code must rise back and
settle (at least 2 sign changes within 4 LSB over its last 6 updates). The
power row is the mean draw over that run from the first change of the
corrected sign on. `make loop-full CORNER=tt` runs the whole lock from
preset codes 12 LSB below the free-running estimate instead, with the
product's lock windows (32 cycles, 8 sign changes) and the skip on, until
the lock flag rises and 8 periods more, and every interval must hold the
requantizer's ring edge count M[k] (summed over a skipped period) with the
swap bit changing. Beside it at every corner the
integer run starts 7 LSB below the twin's code with the gear held at 1 LSB
and the settled trim. Its code must rise back and settle over its last 8
cycles, which then give the reference spur and the static error at out.
Its trim comes from bench sources, and right after those 8 cycles it steps
by about 100 ps of ref_clk. The detector error (ring_p's own edge against
the injected one) over the next 10 periods is compared with the model's,
started from the logic's code and trim and the transistors' error at the
step, which gives model_error_pct. Where the detection deck gives no
settled trim, the integer run starts from the logic's reset trim and the
settling run's code, no step is compared, and the bench says so in a note.

The lock transient at tt in doc/lock_transient.png is drawn by
scripts/plot_lock.py from the whole tt fractional run of the sign-off run of
93afc4c (schematic), before the split served at tt. The phase noise by source in doc/phase_noise.png is
drawn by scripts/plot_phase_noise.py from the typed parameter example
tests/cases/model_params_tt.json, not from a measured run.

Three planted faults are run by the sign-off's faults check, each a patch
under tests/faults/ applied to a copy: a divider whose modulus bits are
taken in the wrong order (divider bench), the TDC's clock coupling
capacitor on one hold node returned to ground (jitter row of the model
bench at tt) and a swap bit taken from the previous injection (logic
bench).

## 2 Getting started

The machine needs ngspice 45 with the kit's OSDI models, Icarus Verilog, Yosys,
the IHP SG13G2 kit under `PDK_ROOT` and the `signoff` command, which judges the
project's figures against the specification's locked limits. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failing item stands on signoff/pending.

The commands below install the Python packages (requirements.txt) first.

| Command | What it does |
|---|---|
| `make loop` | runs the transistor loop bench (split) at the typical corner and prints its results |
| `make loop-full` | runs the same bench with the whole fractional lock from the presets on transistors, up to 100 periods, in place of the split |
| `make check` | runs the unit tests, prints signoff/pending, runs `signoff run` on each configuration in signoff/, and ends with the CPU minutes of the sign-off runs (signoff_cpu_min) |

`make loop CORNER=ss` runs another corner, and `make plot` draws the lock
transient of the last `make loop-full` run into doc/lock_transient.png.

## 3 Registers

The register port (reg_addr, reg_wdata, reg_we, reg_rdata) is sampled on the
falling edge of ref_in, and reg_rdata is registered at the same edge. Writes
are taken from the third falling edge of ref_in after rst_n rises, and
earlier writes are lost. The system must release rst_n at least 25 us after
vdd is in range, because the regulators settle in 12.5 to 14.2 us from a
supply ramp. The registers are listed in the table.

| Address | Name | Fields | Reset |
|---|---|---|---|
| 0 | CONTROL | [0] enable, [1] start from presets and carry the code over an FCW write, [2] run the DTC calibration in fractional mode, [3] hold the acquisition step at 1 LSB (test) | 0x5 |
| 1 | FCW_LOW | fcw[15:0], staged | 0x4000 |
| 2 | FCW_HIGH | fcw[19:16]; a write commits the word and restarts | 0xB |
| 3 | PRESET | [8:0] dac, [12:9] band | 256, 8 |
| 4 | WAIT | updates from the release of reset | 16 |
| 5 | LOCK | [7:0] sign window, [15:8] sign changes | 32, 8 |
| 6 | SEARCH | [8:0] code under injection below free running (LSB), [15:12] log2 of the count window | 0, 11 |
| 7 | DTC | [7:0] d0, [14:8] R, set by the calibration where it runs (below); a write presets R | 64, 88 |
| 8 | GAIN | [9:0] g, set by the calibration; a write presets it | 496 |
| 9 | OFFSET | [7:0] o, set by the calibration; a write presets it | 0 |
| 10 | STEP | [3:0] g step, [7:4] o step (2^-6 of a code), [9:8] trim step (a quarter code shifted right by it), [13:10] skip period of the second lock stage (0 turns that stage off) | 4, 4, 0, 4 |
| 11 | TIMEOUT | acquisition updates before a new band search, held while the second lock stage walks whole trim codes | 1024 |
| 12 | RESTART | updates with injection off after a loss of lock | 2 |
| 13 | STATUS, TRIM | read: [2:0] state, [3] locked, [4] cal_fail, [6:5] failures, [10:7] band; write: [7:0] trim feed (2^-5 DAC LSB a trim code), [13:8] trim preset | 14, 32 |
| 14 | CODE, SLOPE | read: [8:0] dac; write: DAC codes per unit of FCW in the lock band, 6 fractional bits, for the carry | 14208 (222 codes) |
| 15 | LOCK_COUNT | [7:0] count window, [15:8] skip period of the time-offset compensation once locked (0 turns it and the second lock stage off) | 32, 16 |

The DTC word is d = g·u + o·s + d0 in fine steps, where u is the
modulator's residue in half periods and s the swap bit. The requantizer
splits it into a coarse tap d div R and a fine code, the rounded rest, with
R kept to 8 fractional bits. The calibration sets g (fine steps in half a
ring period) and o (the offset of the inverted edge) from their reset
values at every corner, so a user writes neither and reads both back at the
same addresses. A write presets one, for example to restart with the values
that an earlier lock reached.

R (fine steps in one coarse tap) is calibrated only at words where u changes
by less than a quarter of a half period from one update to the next, that
is where twice the word lies within a quarter of an integer. There, wherever
the fine line reaches, a pseudo-random bit makes the requantizer take one
coarse tap less and R fine steps more, and the sign of the TDC at each change
of that choice tells whether R fine steps are longer than a tap. At other
words the dither is off, R keeps its value (88 from reset), and g puts the
words in use on the half period through R's split.

The sign-sign LMS moves g at every change of u of at least half a half
period, o at every change of s and R at every change of the split. It runs
in fractional mode with CONTROL[2] set, from the end of the acquisition gear
once divq counts right, through lock and after it. g's step starts at 2^9
times its STEP field and halves at each reversal of g's moves down to 2^5.
From there it halves after a block of 16 of g's moves whose ups and downs
differed by less than a quarter of them, and doubles after a block that kept
one way. o's step starts at 2^4 times its field and follows g's. R's step
starts at a quarter code and halves after a block of 16 of its own moves in
the same way, and until g's step is down to 2^5 R moves only where u changes
by less than 1/16. A g, o or R held at a rail for 4096 updates raises
cal_fail, and R is held within 64 to 127.

The trim preset is taken whenever the loop starts from its preset codes, so a
retry after a loss of lock keeps the trim that lock had reached. The trim
holds 6 fractional bits, and its preset starts it half a code up.

## 4 Contents

The project is organised by kind of source.

| Folder | Contents |
|---|---|
| cells/ | the ten leaf cells, hand-written SPICE on sg13_lv devices |
| top/ | the analog top `squedge`, included by the decks |
| rtl/ | the controller in SystemVerilog (`squedge_logic` around the loop engine `squedge_core`) and its d_cosim wrapper |
| model/ | the sampled loop model: parameters, plant, the controller's bit-exact Python twin, figures; `python3 -m model PARAMS.json` |
| benches/ | sign-off decks (ring, dtc, divider, supply), the command benches (loop, model, swap, logic), and development decks under dev/ |
| squedge/ | edge, lock, spur and power measurements used by the benches |
| tables/ | gm/ID and inverter delay tables of the kit, with their generator |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | review table, design notes and plots |
| tests/ | unit tests; inputs in tests/cases/, planted faults in tests/faults/, cocotb cases in tests/cocotb/ |

The stimulus files tests/cases/controller_*.txt are generated by
`python3 tests/test_controller.py`, which writes them from its own
behavioural plant. cocotb (from PyPI, 2.1) runs the logic bench on Icarus.
