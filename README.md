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

RESULTS_TABLE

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
| `make check` | runs the unit tests, prints signoff/pending, and runs `signoff run` on each configuration in signoff/ |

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
