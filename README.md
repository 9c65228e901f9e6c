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
wire loads, no extraction) or from the model fed by schematic block
measurements, as its source column says. The ring, dtc, divider, supply and
logic figures and the loop figures at tt and ss come from the sign-off run
of commit 44dd924 (.ci/run on a clean clone). That run ended in FAIL: the
model and swap benches stopped at every corner in the fine ramp's noise
deck, and the loop bench stopped at ff in its detection deck. Both were
mended afterwards. The model figures at tt come from a `signoff sim` run of
commit 0b37b67 and the loop figures at ff from a `signoff sim` run of
commit b5d1773. The model at ss and ff and the swap bench were not run on
these cells and have no figure here. Each row names its bench, and each
column its corner. Open rows are listed in signoff/pending.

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
| Swap misalignment after calibration (ps) | at most 8, 8 samples at tt | no figure | | | swap, model fed by schematic |
| Integrated jitter, 10 kHz to 20 MHz (ps rms), estimate | at most 10 at tt | 3.47 | not run | not run | model |
| Lock from preset codes (us) | at most 25 | 1.15 | not run | not run | model |
| Tracking bandwidth (MHz) | at most 1 | 0.48 | not run | not run | model |
| Worst fractional spur (dBc), stretch | at most −40 | −49.9 | not run | not run | model |
| Figure of merit (dB), stretch | at most −210 | −226.5 | not run | not run | model |
| Detection offset at trim 0 (ps) |  | −92.3 | not run | not run | model, schematic |
| Trim step (ps a code) | at most 6 | 3.98 | not run | not run | model, schematic |
| Trim code of zero grid jump | 0 to 63 | 41.7 | not run | not run | model, schematic |
| Skipped period's own disturbance (ps) |  | −9.0 | not run | not run | model, schematic |
| Static error at out after compensation (ps) |  | −8.2 | not run | not run | model |
| Transistor loop locked, FCW 11.25 | 1 | 1 | 1 | 1 | loop, schematic |
| Power from vdd, fractional lock (mW) | at most 25 at tt | 1.90 |  |  | loop, schematic |
| Trim that the twin settles to |  | 39 | 51 | 32 | loop, schematic |
| Integer code rise from 7 LSB below (LSB) | at least 3 | 5.8 | 10.2 | 9.5 | loop, schematic |
| Static error at out, integer mode (ps) |  | −2.2 | 21.3 | −31.8 | loop, schematic |
| Reference spur, integer mode (dBc) | at most −30 | −40.74 | −38.30 | −35.54 | loop, schematic |
| Model against transistors after a trim step (%) | at most 20 | 28.8 | 27.7 | not run | loop, model and schematic |
| vreg drift over the integer run (mV) | under 1 | −0.21 | −0.04 | −0.41 | loop, schematic |
| CPU of the loop bench (min) |  | 77.2 | 57.1 | 65.2 | loop |
| CPU of the fractional / lock run (min) | 30 a run | 32.0 | 16.7 | 24.8 | loop |
| CPU of the integer run (min) | 30 a run | 17.6 | 15.7 | 27.2 | loop |
| CPU of the trim-step run (min) | 30 a run | 15.9 | 12.9 | no figure | loop |
| CPU of the model bench (min) |  | 13.3 | not run | not run | model |
| Logic bench failures / cases / listed misses / unknowns after reset | 0 / at least 4 / / 0 | 0 / 14 / 1 / 0 | | | logic, register level |

The random part of the jitter is an estimate from the ring's impulse
sensitivity function (24 charge kicks in one transient) and .noise at the
cycle's bias points, and the DTC quantization and DAC dither come from the
model's own sampled simulation. The grid jump and the static error are
noiseless figures, not random jitter.

The loop balances its detector, not the output's edges, so the TDC's clock
carries a 6-bit trim (t0 to t5, a larger code delays ref_clk) and the logic
runs a time-offset compensation once locked. Every 16th reference period
one injection is skipped (skip_n), the decision at the next injection reads
the output grid's jump itself, and its sign moves the trim by a quarter
code, each whole code fed forward into the integrator (registers STEP,
LOCK_COUNT and TRIM). The model bench measures at fixed codes the detection
offset, the trim step and the disturbance that a skipped period adds, and
the model runs the compensation with them. A skipped period runs fast,
because ref_clk still closes the TDC's hold on ring_p, so the compensation
settles a few codes from the point of zero jump. With the cells of this
revision the model puts the remaining static error at out at -8.2 ps at
tt, inside the 15 ps budget; earlier cells gave -19 to -30 ps at tt, ss
and ff, and ss and ff were not run on these (signoff/pending static_error).

Every transistor run of the loop bench starts from the settled levels of
both regulators and a running ring (benches/start_levels, generated by
benches/dev/start_levels.py), and prints vreg over its first and last
reference period. A behavioural settling run, with a ring, DAC and divider
fitted to the transistor measurements of that corner, first locks
fractional mode (FCW 11.25) from the presets and then settles integer mode
(FCW 11). Beside it a detection deck injects the ring at a fixed code,
searches the trim for the change of tdc_q and reads the output's grid jump
there, and the logic's twin (model/controller.py) with that offset gives
the trim that the compensation settles to. This bench does not measure a
skipped period's disturbance, so its twin leaves it out. At tt the whole
transistor loop then runs fractional mode from preset codes 12 LSB below
the free-running estimate with the product's lock windows (32 cycles, 8
sign changes) until the lock flag rises, and 8 periods more, with every
interval holding the requantizer's ring edge count M[k] and the swap bit
changing. At ss and ff that run would take 50 to 60 CPU minutes, so the
specification's split serves there: the behavioural run's lock, and a
transistor run of fractional mode started 7 LSB below the settling run's
code with the gear held at 1 LSB a cycle, whose counts and swaps must be
right and whose code must rise back. At every corner two more transistor
runs go beside it. The integer run starts 7 LSB below the twin's code with
the gear held at 1 LSB and the settled trim; its code must rise back, and
its last 8 cycles give the reference spur and the static error at out once
they have settled. The trim-step run starts at the twin's code and trim,
and after 8 injections bench sources step the trim by about 100 ps of
ref_clk; its detector error (ring_p's own edge against the injected one)
over the next 10 periods is compared with the model's from the same code,
trim and error, which gives model_error_pct. These runs end before the
lock flag rises, so the compensation itself runs only in the logic bench
and the model, and the transistor runs carry its settled trim. Where the
detection deck gives no settled trim, the integer run starts from the
logic's reset trim and the settling run's code, the trim-step run is left
out, and the bench says so in a note.

The lock transient at tt is in
doc/lock_transient.png, drawn by scripts/plot_lock.py from an earlier
`signoff sim` run at tt. The phase noise by source in doc/phase_noise.png
is drawn by scripts/plot_phase_noise.py from the typed parameter example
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

Both commands below install the Python packages (requirements.txt) first.

| Command | What it does |
|---|---|
| `make loop` | runs the transistor loop at the typical corner and prints its results |
| `make check` | runs the unit tests, prints signoff/pending, runs `signoff run` on each configuration in signoff/, and ends with the CPU minutes of the sign-off runs (signoff_cpu_min) |

`make loop CORNER=ss` runs another corner, and `make plot` draws the lock
transient of the last loop run into doc/lock_transient.png.

## 3 Registers

The register port (reg_addr, reg_wdata, reg_we, reg_rdata) is sampled on the
falling edge of ref_in, and reg_rdata is registered at the same edge. The
system must release rst_n at least 25 us after vdd is in range, because the
regulators settle in 12.5 to 14.2 us from a supply ramp. The registers are
listed in the table.

| Address | Name | Fields | Reset |
|---|---|---|---|
| 0 | CONTROL | [0] enable, [1] start from presets and carry the code over an FCW write, [2] calibrate, [3] hold the acquisition step at 1 LSB (test) | 0x5 |
| 1 | FCW_LOW | fcw[15:0], staged | 0x4000 |
| 2 | FCW_HIGH | fcw[19:16]; a write commits the word and restarts | 0xB |
| 3 | PRESET | [8:0] dac, [12:9] band | 256, 8 |
| 4 | WAIT | updates from the release of reset | 16 |
| 5 | LOCK | [7:0] sign window, [15:8] sign changes | 32, 8 |
| 6 | SEARCH | [8:0] code under injection below free running (LSB), [15:12] log2 of the count window | 0, 11 |
| 7 | DTC | [7:0] d0, [14:8] R | 64, 110 |
| 8 | GAIN | [9:0] g | 450 |
| 9 | OFFSET | [7:0] o | 0 |
| 10 | STEP | [3:0] g step, [7:4] o step (2^-6 of a code), [9:8] trim step (a quarter code shifted right by it) | 4, 4, 0 |
| 11 | TIMEOUT | acquisition updates before a new band search | 1024 |
| 12 | RESTART | updates with injection off after a loss of lock | 2 |
| 13 | STATUS, TRIM | read: [2:0] state, [3] locked, [4] cal_fail, [6:5] failures, [10:7] band; write: [7:0] trim feed (2^-5 DAC LSB a trim code), [13:8] trim preset | 14, 32 |
| 14 | CODE, SLOPE | read: [8:0] dac; write: DAC codes per unit of FCW in the lock band, 6 fractional bits, for the carry | 14208 (222 codes) |
| 15 | LOCK_COUNT | [7:0] count window, [15:8] skip period of the time-offset compensation (0 turns it off) | 32, 16 |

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
