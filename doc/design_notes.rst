.. ==============================================================================
.. design_notes.rst   design failures, causes and fixes
.. ==============================================================================

Design notes
============

Each failure met while building Squedge is kept here with its cause and its
fix, grouped by block.

1 Logic
-------

Second Icarus model in one deck
   A second d_cosim instance on Icarus in the same deck fails, because the
   VVP runtime can't be reused. The behavioural divider of the development
   deck is built from XSPICE flip-flops and tables instead.

Lock window one edge short
   With a hold-off of two updates after injection started, the first lock
   window read WINDOW/2 - 1 divq edges whenever the first toggle of divq after
   the divider's reset fell in the third period. The hold-off is now three
   updates, so the window covers periods 2 to WINDOW + 1 after the resetting
   injection.

Combinational loop accepted as a latch check
   read_slang turns an incomplete always_comb into a combinational loop, not a
   latch cell, so a test that looked only for latch cells passed. The synthesis
   test now also runs ``check -assert``.

Stray file from a control script
   In an ngspice ``.control`` block, ``>`` inside ``let`` is output
   redirection, and it wrote a stray file. Decks compare with ``gt`` and ``lt``.

2 Bias and regulators
---------------------

Pass gate too slow for supply rejection
   Driving the pass gate straight from the amplifier gave 11 to 49 degrees
   of phase margin and 15 to 19 dB of rejection at 10 MHz, because the gate
   followed vdd only to within 8 to 13 %. The gate is now held to vdd by a
   low-impedance driver (see the next note).

Load steps recovered in 11 us
   A first regulator made the pass gate's 120 pF the dominant pole, with a
   7 uS amplifier. Its unity-gain frequency was about 100 kHz, so a 0.1 to
   2 mA step drooped 690 mV and took 11 us to recover. On the 1 us scale of
   the loop runs vreg was set only by the pass current against the ring's
   load, which starts static at the operating point and then draws up to
   1 mA more. The amplifier now drives a PMOS driver and a 1:12 NMOS mirror
   into a PMOS diode one fifth the size of the pass device, a 10 kohm and
   11 pF network turns the amplifier into an integrator below 1.4 MHz, and
   the output capacitor sets the crossover at 3 to 28 MHz. The same step now
   droops 51 to 91 mV and recovers within 5 mV in 0.2 to 0.4 us.

Driver out of range
   An NMOS driver into the PMOS gate diode could not turn off at light load
   or on at 4 mA, because the amplifier's output can't fall below its tail
   node. A PMOS driver referenced to vdd feeds the NMOS mirror instead.

Mirror passed supply ripple
   Rejection at 4 mA was only 19 dB, because the output conductance of the
   NMOS mirror, whose drain is the gate node, let supply ripple into the
   pass current. The mirror is cascoded with its gate on the reference.

Input pair out of saturation at ss
   With the loop closed, rejection at ss was 9 dB worse than open loop. The
   amplifier output fell so low that one input device left saturation and
   coupled ripple into the loop. A narrower, shorter pair, wider mirror loads
   and compensation returned to vdd fixed it.

Wide PMOS fingers
   In the PSP model, PMOS fingers wider than about 20 um cut the current
   sharply. Fingers are 10 um or less.

Start-up follower reversed
   An NMOS start-up follower conducted in reverse at heavy load and added
   8 mV of error. A PMOS clamp from gate to output replaced it.

Bias moved 35 to 40 %/V
   The first beta multiplier moved 35 to 40 %/V with the supply. A cascode
   on the mirror fixed that, but its first gate generator created a second
   operating point at 1.3 uA. A two-diode stack with a start-up follower
   replaced it, and a 25 kohm, 6 pF filter with smaller cascodes brought the
   start-up back from 5.5 us to under 2 us.

3 Measurements
--------------

Spur fit low on short records
   Fitting the period first and the reference tone second read a sawtooth 0.4
   to 2.7 dB low over 2 to 4 reference periods, because the line absorbed part
   of the sawtooth. The line and the tone are now fitted together, which is
   within 0.2 dB from 4 periods and up to 1.4 dB low at exactly 2.

Equal time points in wrdata
   ngspice's default 8 digits rounded close time points near breakpoints to
   equal times, which the reader rejects. Every deck that writes waveforms
   sets ``numdgt=12``.
