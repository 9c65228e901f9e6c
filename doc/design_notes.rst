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

Logic path lowercased by ngspice
   ngspice lowercases the deck, the d_cosim ``sim_args`` path included, and
   with capitals in the path d_cosim ran with no logic and only a warning.
   The deck writer refuses such a path. A sign-off run from a clone in a
   folder with capitals then stopped the loop bench at every corner, so the
   loop deck names the logic relative to the folder it runs in.

Gear restarted too hard after a change of point
   In the transistor loop the code carried into integer mode lay only 7 to 8
   LSB off its own lock code, and restarting the gear at 8 LSB a cycle
   overshot. After a change of operating point that carries the code over,
   the gear now starts at GEAR_RESTART LSB (2 by default).

Pinned rerun ran a full search
   The band search loaded its start values at the same update at which the
   sequencer set them, so the setting for one band over came one update late
   and a full search ran. The first update of a search run now only loads,
   and its trial codes reach the ring once loaded. The Python twin showed it
   before the RTL run did.

Short search windows biased the result
   The target count was rounded down to whole edges, up to 5 % low with
   32-cycle windows. The target keeps 4 fractional bits now.

Swap calibration walked to its rail
   In the loop model at FCW 11.1, with TDC offsets of 5 ps between rising
   and falling edges, the offset coefficient o walked towards its rail and
   the worst fractional spur read -18 dBc. The sign-sign LMS moved g against
   sign(u - 1/2) and o on every swapped cycle, as if the TDC saw the
   injection error itself. In a multiplying DLL the ring restarts from the
   last injected edge, so the TDC sees the change between successive
   injection errors. Cycles that keep s carry no information on o, but their
   signs carry the rise and fall offsets, which the LMS integrated. g now
   moves by the corrected sign times the sign of u[k] - u[k-1] (a wrap of the
   modulator), and o moves only when s changes. The model then gives -48.7
   dBc and 3.3 ps (typed parameter example, FCW 11.1 and 11.25).

Lock detector blind to a wrong swapped sign
   With the planted fault that takes the swap bit of the previous injection
   for the corrected sign, the lock flag still rose and held with the code
   about 100 LSB off its lock value, because alternating signs and right
   counts are seen either way. The logic bench's cases also check the settled
   code and coefficients against the plant's own values, and five of the
   eight cases fail under the fault.

Lock declared on a beating ring
   With the injection's measured pull in the logic bench's plant, the loop
   started 64 LSB off locked at code 338 against 262. The ring's edge stayed
   outside the select pulse, the sign toggled with the beat, the gear fell to
   1 LSB and the windows filled, because neither the signs nor a 32-cycle
   count can tell a beat from lock. The lock detector now also checks the
   divider's terminal count against the reference edge at every update:
   divq is sampled on the rising edge of ref_in as well, and it must change
   between that edge and the update in every second period and never between
   the update and the next rising edge. A terminal count out of that place
   loses lock and, in acquisition as well, restarts injection with the full
   gear from a code moved 16 LSB towards the side that the count gave (an
   early count means a fast ring). A ring that the late side's push holds at
   the right mean frequency is not seen, because its terminal count stays
   within half a ring period of its place. The twin and plant put that state
   at about 50 LSB above the lock code in 19 of 20 start phases from 64 LSB
   above, run offline with the typed tt example and the terminal count 2 to
   4 ns after the edge; start_off passes at the bench's seed.

Capture check fired across the update
   In the transistor loop at ss divq toggles 12.1 to 13.3 ns after the
   reference edge, across the update, so the check above fired while the
   ring was captured and every restart moved the code 16 LSB. divq is now
   read at the rising edge of ref_in alone. A toggle is a change between two
   rising edges, and two periods in a row with the same toggle are a
   misplaced count (two toggles mean fast, none slow). Those samples run half
   a period ahead of the edge count, so the first counted toggle was that of
   the resetting injection, and a reset that left divq at its level
   restarted the loop as slow (tb_core with the first toggle at the second
   terminal count). That toggle is now skipped, and a misplaced count loses
   lock three updates after its period instead of two. Taking the toggle one
   synchroniser stage earlier fixes the start as well, but start_off from
   64 LSB above then locked at code 312 against 262.4 in the logic bench,
   the state described above.

Failure count kept over settled locks
   A supply step that lost lock three times, each regained within 38 cycles,
   started a band search, because nothing cleared the failure count. The
   count is now cleared once lock has held for the longer lock window.

Supply step outran tracking
   A 5 % supply step moves the ring up to 6 % within the 1.6 us of the
   reference filter, far faster than 2^-5 LSB a cycle, and the ring left
   capture. While locked, a run of 12 equal signs since lock now raises the
   step to 4 LSB a cycle, halved at every change of the sign, with injection
   kept on. In the logic bench the error stayed within 217 ps for a 6 %
   move and 120 ps for a 3 % move, and lock was never lost.

New word restarted from the preset
   A word written while locked restarted from the PRESET register, 140 LSB
   from the new lock code. The tracked code is now carried, moved by the
   change of word times the SLOPE register (DAC codes per unit of FCW in
   the lock band, 6 fractional bits), with injection off for RESTART updates
   and the gear at 8 LSB. A carried code within 32 LSB of a DAC end, or a
   write with CONTROL[1] clear, runs the band search. SLOPE is write-only at
   the address of the read-only CODE, because all 16 addresses are taken.
   From 11.25 in band 7 of the typed tt example, 10.1 lies at code 4.5, so
   the logic bench's fcw_carry searches and relocks after 131 us.

Logic stalled in ngspice with a wider output vector
   With trim and skip_n added, dout of squedge_cosim grew to 39 bits and the
   transient of every deck that runs the logic stopped advancing at the first
   update, while Icarus alone ran the same model. A plain counter showed the
   cause in ivlng: an output port of 33 to 39 bits stalled the transient
   when 8 or 16 of its bits changed at one time (one or two did not), while
   32 bits in one port and 39 bits in two ports ran. dout keeps bits 31 to 0, and bits 38 to 32 leave through a
   second port, dout_high, which the d_cosim instance lists after dout[0].

Decision after a skip
   The time-offset compensation skips one injection every SKIP_PERIOD
   updates. The decision at the update after the skip compares the ring's own
   edge with ref_clk one period after an injection, as every other one does,
   so it is used as usual. The decision after it spans two free periods and
   reads the grid jump, so it moves only the trim: the integrator takes just
   the trim's feed there, and the gear, the boost run, the sign window, the
   run of equal signs and the LMS (one update later) leave it out. The edge
   count and the capture check still run at that update, because a skip
   moves the terminal count by the ring's drift of two periods, which is
   well inside the half period they allow, and a capture check held for one
   update would see the same toggle twice and lose lock.

Lock declared off the balance
   Design review R38 and R41 found locked high with the code 10 to 36 LSB
   from its balance in about a quarter of the start phases from a preset 32
   LSB fast (the RTL in Icarus and the twin, each against the plant), where
   the injection holds the mean frequency with the ring up to 2 % fast and
   both first-stage criteria pass. Lock now has a second stage. Once the
   sign and count windows hold, a skip comes every STEP[13:10] updates (4 by
   default) and each reading after a skip moves the trim a whole code, fed
   forward as before, until the readings have changed sign twice in a row.
   locked then rises when the windows still hold and the code has spanned at
   most 4 LSB over the updates before (four whole blocks of 16 and the
   current one). A trim held at a rail for 4 readings raises locked and
   cal_fail together, and the acquisition time-out waits during the
   whole-code walk. Twin against plant on 8cec3c0 (model): no update locked
   more than 8 LSB off in 1,600 runs (typed tt example at presets of 32 LSB
   either way, and the tt, ss and ff DAC gains at 1.3 %, each over 10 words
   and 20 start phases).

Steadiness from a restarted span
   The first cut (aca0629) restarted its count of steady updates from the
   code that broke the 4 LSB span, which could hold locked back by up to 64
   updates after the code had settled. In 400 twin runs at the ss DAC gain
   (7.5 ps a period) the worst lock came 971 updates after the release of
   reset, against 1,000 allowed. Blocks of 16 updates keep the window at 65
   to 80 updates, and the worst fell to 812 (63f7b49, model).

Walk ended by one noisy reading
   In the logic bench on 63f7b49 (RTL with the plant), compensation_from_rail
   walked the trim from 63 and locked at 27 against a null of 22.2, because
   one reading five codes off changed sign and the next code changed it back.
   The walk now ends at the second change in a row (c203f52), which put the
   trim at 19 to 23 at lock over twelve seeds of the twin.

Trim dither kept the code unsteady
   On c203f52 the trim went on walking whole codes around its null until
   lock. At the ss DAC gain one trim code feeds about one LSB into the
   integrator, so the code spread over 5 to 7 LSB and compensation_noisy_ss
   locked only after 3,259 updates in the logic bench (RTL with the plant).
   A variant of the twin that held the trim once the walk had ended locked
   within 380 updates at the ss gain but left the trim 3 to 4 codes off, with
   a static error of 18.4 ps after lock and boost excursions of 9.7 LSB
   (model, not committed). Since 8cec3c0 the trim
   moves a quarter code a reading once the walk has ended, still at the walk
   period. The worst lock at the ss gain came 347 updates after the release
   of reset and the worst static error after lock was 12.6 ps (twin, 400 and
   40 runs).

Start error applied at every injection start
   The plant set its start error at every start of injection, so each
   restart after a terminal count out of place met the same error again and
   stalls were counted too often (design review R44). It now applies the
   error at the first injection only (b4e3543, model).

Acquisition caught at an alias at the ff DAC gain
   Open. In 400 twin runs at the ff gain (23.2 ps a period, presets 1.3 %
   either way, 10 words, 20 start phases) on 8cec3c0, 3 never locked within
   30 us (model). From a start phase about 770 ps late the first signs drive
   the code up, the ring leaves capture and settles about 96 LSB above its
   lock code, where it gains one ring period a reference period and the TDC
   reads small errors. The capture check restarts it, but the 16 LSB
   recapture step and the 8 LSB gear bring it back each time, until the
   time-out's band search. The logic bench's ff cases did not meet it at
   their seeds. The second stage plays no part, since the first stage never
   holds there.

DTC registers that no chip knows
   Every model, swap and loop run wrote R (fine steps in a coarse tap), g and
   o from the DTC bench of its own corner. With every register but CONTROL,
   FCW and PRESET at reset, the logic of d2b970c missed lock over the words
   10.7, 11.1, 11.25 and 12.37 (never at tt, 49.2 us at ss, 28.0 us at ff)
   and swap alignment (20 to 25 ps), model runs on the schematic parameters
   of d2b970c (fdb1f73). The tap holds 73, 81 and 96 fine steps at ss, tt
   and ff, and g runs from 289 to 885 over the words and corners. R is now
   calibrated through a dithered redundant split and the LMS runs geared
   from acquisition, from a reset gain of 496.

R moved by the coarse tap
   A sign-sign LMS of R on the change of coarse tap ran away (to 64 to 73 at
   ff, 98 to 126 at ss) in the twin against the plant with scaled DTC
   tables, because the tap rises with u, so g and R fitted the same slope.
   On the change of fine code R converged, except at words with two to five
   residues, where nothing separates it from g. The dither gives R a
   regressor of its own, which u does not move.

Gain far from its reset
   Started with wide steps in acquisition, the LMS took g to a rail at ss,
   because the first captures' signs belong to the acquisition. Steps
   halved at every reversal of g collapsed in tens of updates for the same
   reason. The LMS now starts at the end of the acquisition gear once divq
   counts right, and a gear halves only after a block of 64 updates in
   which its coefficient's moves up and down differ by less than a quarter
   of them. The reset gain of 496 puts the injection error of ss and ff
   about 500 ps either way at FCW 11.25, inside the pull.

R's gear tied to g's
   R moves only when the split changes, about 10 times in 64 updates, so g's
   rule of 16 net moves geared R down within 500 updates and R took 8000 to
   cross 14 codes at ss. R's gear now follows R's own moves.

R's integer across a boundary
   With the split on R's integer part, R's own dither between 94 and 95
   moved every tap boundary by a fine step, about 11 ps of half-period delay
   a code at ff, and the logic bench's fractional_calibration saw 24 ps of
   spread. The split now carries R's 6 fractional bits and rounds the fine
   code.

g held at a rail in wide steps
   A move clamped at 1023 still counted as a steady move, so in
   calibration_fail g kept its 8-code steps and left the rail at every move
   down, and cal_fail never rose. Only moves that change a level count now.

Gain at a word near an integer
   At FCW 11 + 2^-8 the residue crawls 1/128 a period and the tracking loop
   leaves those signs balanced, so from reset g barely moved (570 against
   852 at ff after 8192 updates) and the fractional spur was -15 dBc. g now
   moves only for a change of u of at least 1/16 of a half period. The
   model's worst fractional spur is then -43.5, -47.0 and -30.7 dBc at tt,
   ss and ff (548f9c5, schematic parameters of d2b970c): at ff g needs more
   wraps than the 2048 settling updates hold (signoff/pending).

Lock held for the calibration
   Holding the rise of locked, or the start of the second stage, until g's
   gear had ended took the worst lock to 17 to 25 us, and several runs never
   locked, because the trim walk then met a ring already drifting. Neither
   was kept.

Calibration judged at four words
   lock_words_us and misalignment_words_ps ran FCW 10.7, 11.1, 11.25 and
   12.37, none near an integer or with four residues. Over 19 words from
   10.025 to 12.475 the logic of ed0916c met both at tt (15.88 us, 4.70 ps)
   and missed both at ss (a start that never held lock, 38.11 ps) and ff
   (never, 26.44 ps), model bench on ed0916c. The rows now take the 19
   words.

Trim walked with g far off
   The second stage's readings after a skip carry the DTC's error eg
   (u[k] - u[k-2]), so with g 20 % off the walk ended 24 codes from the
   trim's null (FCW 10.375, tt example) or ran to a rail and raised cal_fail
   (12.375, ss steps). The second stage now waits until g's step is down to
   2^5, for at most 16 lock windows, which a word near an integer needs
   (11 + 2^-8 moves g once in 128 updates).

g's gear at small changes of u
   With g moving at every change of u of 1/16 or more, the crawl's small
   steps, whose signs the tracking loop balances, geared g down while it
   was 8 % off (10.05, tt example: step 2^0 at update 600 with g at 601
   against 654). g now moves only at a change of half a half period, its
   step starts at 2^9 and halves at each reversal down to 2^5, then after
   blocks of 16 of its own moves, and it doubles after a block that kept
   one way, so a gear dropped by acquisition's signs recovers (11.1, ff: g
   stuck 400 codes low at step 2^4 before).

R leaking g's error
   The dither can borrow only at some words, so a change of the split comes
   with a change of u and R's sign carried g's error. At 10.25 (two
   residues, ff steps) g and R ran together to 1023 and 119.5. The dither
   and R now act only where u changes by less than a quarter, and before
   g's step is down to 2^5 R moves only where u changes by less than 1/16.
   Holding R until g was ready everywhere left the ss fractional spur at
   11 + 2^-8 at -34.4 dBc, because g's early balance there depends on R.
   At words where u always changes by a quarter or more R keeps its reset
   and g absorbs R's error (signoff/pending r_two_words).

Tried and dropped in the same work
   Each was judged over the 19 words at the model bench's parameters. The
   LMS started at the first lock stage, with the tracking gear at its fine
   step or not, left 4 to 14 words a corner with starts over 25 us. Waiting
   for g's step at 2^4 or 2^3 sent the near-integer words into the
   time-out. Ending the walk at three or four changes of the readings'
   sign, whole trim steps after four readings of one sign, a first g step
   of 2^7 or 2^8, gear blocks of 8 or 32 moves, and R's zone including a
   change of exactly a quarter each left as many misses or more.

Lock at ss, FCW 11.375
   One start of 40 (1.3 % fast, phase 17) raised locked at update 279. At
   about update 1430, after a trim step, a run of 12 equal signs raised the
   tracking filter's boost, whose first step of 4 LSB moved the code 8 LSB,
   so the held lock counted from 36.0 us (attempt 1: python3 -m model, twin
   of 5c315ef, schematic parameters of ed0916c). The injection error
   repeats -75, -74, -22 and -74 ps over the four residues, because u
   changes by a quarter or more there, so R keeps 88 against 72.9 and three
   residues sit at the decision together. Attempt 2: the boost's first step
   is 2 LSB, and the same start holds lock from 7.0 us; the worst over the
   19 words is 21.4 us at ss (twin on the schematic parameters of the model
   bench on ecd6740). A boost run of 16 met the rows too, with less margin
   on misalignment at ff. Tried and dropped: R's zone including a quarter
   (10.875 then walked the trim while R moved g's balance, 35.9 us); the
   dither at every word with R moving only where both updates could borrow
   (27.4 ps at ss); moves before the first lock returned to their start
   when the capture ended (25.3 us at ff, 10.05).

Starts on the example ring
   With the tests/cases example ring and its DTC tables scaled to the ss and
   ff steps, 1 to 3 of 40 starts at 14 and 6 of the 19 words do not hold
   lock within 25 us. From a start about 0.4 period off, g runs the wrong
   way in its widest steps during acquisition (12.37, ss steps: 496 to 680
   against 309) and capture is lost. Not fixed (signoff/pending
   calibration_start_alias).

   Traced further in the twin, the alias is a two-update cycle with the
   error near -900 and +1000 ps, where the pull table pushes a late edge
   further and keeps most of an early one, which cancels a ring 1.6 to 1.8 %
   fast. Pushed edges are delayed, not lost, so the count passes, and the
   alternating signs pass the sign window. At r_ff 10.05 even locked rose
   there. Three more attempts, each a model-only change of
   model/controller.py swept over the 19 words and 40 starts of the seven
   parameter files (example ring as typed and scaled, schematic of ecd6740):

   * The first LMS start also waits for the lock detector's steady code.
     With g far off the code never holds still at r_ss 11.05, 12.05 and
     12.37, so lock never comes.
   * The same, and after a misplaced recapture the code may not pass the
     carried code in the direction of the fast flag, released after 8
     pushes in a row. 2 of the 36 failing starts still fail, r_ss keeps its
     misses and r_ff 10.25 fails anew.
   * Steady gate with a fall-back after 64 captured updates, the bound, and
     g, o and R rolled back on a misplaced recapture before the first lock.
     p_tts and p_ss lock at every start, but a steady alias that ends
     without a recapture still lets the LMS run there: r_ff fails at 10.025
     and 10.05, which the current logic passes, p_ff keeps 3 failing starts,
     and misalignment at 10.7 with the ss steps stays at 9.21 ps. Jitter at
     tt rises from 3.20 to 3.42 ps.

   A start that climbs away from lock (p_tt 10.325, +1.3 %, phase 6: 274 to
   415 against 242) fails with the calibration off too, so part of the
   misses is acquisition, not calibration. None of the three is kept.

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

Reference pole and decap short at ss
   The first regulator's reference filter came out at 101 to 113 kHz and its
   decap at 291 pF at ss. Both capacitors were enlarged, to a 70 to 77 kHz
   pole and at least 326 pF.

Load-step dip at ss
   With the fast regulator a 0.3 mA step still dipped 11 to 12 mV at ss.
   The dip goes as the step over the loop's transconductance, so more
   capacitance alone would not help. About a third more decap with a third
   more amplifier gain keeps the phase margin and brings it under 9 mV. A
   source resistor on the driver narrowed the bandwidth spread but cost 3 to
   5 dB of rejection, so it was left out.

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

Regulators started off their running state
   The running ring's load rectifies in the pass gate's drive, so at the
   operating point the regulators' integrators sit 1.4 mV (ring) and 0.4 mV
   (DTC) from their running levels and settle over about 140 ns. The supply
   bench measured from 150 ns read 23.4 ps instead of about 11 ps. It now
   starts both integrator nodes at their settled levels at ss (``.ic``) with
   a preload on each regulator. The levels must be taken again from a 900 ns
   run when a cell on either rail changes.

Ring frequency crept for microseconds
   With vreg, vbn and the integrators within 15 uV, the free ring's
   frequency still rose 0.025 % over 1 us in the supply bench at ss, and
   against the mean period of that microsecond the accumulated error read
   16.1 ps instead of 10.4 to 10.9 ps. The cause was not traced. The bench
   fits a parabola to the edge times, which removes a linear drift of the
   period, and prints the figure against the plain mean period beside it.

Supply bench cost
   With the DTC in the deck a simulated nanosecond costs about 1.1 CPU s at
   50 steps a ring period, and one microsecond of ripple at 100 steps took
   36.7 CPU minutes. The bench measures two ripple periods from 60 ns. A
   1.5 us run at 100 steps read 10.4 to 10.9 ps over every 200 ns span,
   against 10.1 to 11.0 ps from the bench.

Loop runs started from a static ring
   In the loop bench's waveforms of the sign-off run of 0da61ef
   (transistors), vreg settled for hundreds of nanoseconds after the ring
   started. The table gives vreg's means over 25 ns windows from the first
   reference edge, at tt up to the change of word at 602 ns and at ss and ff
   to the end of the transistor run. The loop was acquiring, so its DAC code
   moved as well.

   .. list-table::
      :header-rows: 1

      * - Corner
        - First period (mV)
        - Dip (mV)
        - End (mV)
        - Within 1 mV of the end from (ns)
        - Within 0.1 mV from (ns)
      * - tt
        - 855.9
        - 850.4
        - 862.4 at 650 ns
        - 325
        - 525
      * - ss
        - 822.5
        - 815.0
        - 826.0 at 425 ns
        - 325
        - 400
      * - ff
        - 892.8
        - 891.8
        - 898.6 at 500 ns
        - 200
        - 425

   The operating point holds the ring static at its metastable point, where
   the top draws 0.95 mA from vdd at tt against 1.45 mA with the ring
   running. When the ring starts, the decap supplies the difference and the
   regulator's integrator has to move to the running load. The development
   deck benches/dev/start_levels.sp (below) traced the regulators, the bias
   and the DAC at the loop's band and preset code with the codes held, from
   the operating point and the first injection (transistors, cells of
   0da61ef). The table gives the nodes at tt.

   .. list-table::
      :header-rows: 1

      * - Node
        - First period (mV)
        - After 450 ns (mV)
        - Within 1 mV from (ns)
        - Within 0.1 mV from (ns)
      * - vreg
        - 857.9
        - 862.2
        - 275
        - 400
      * - xldo_reg.zc
        - 836.9
        - 810.3
        - 325
        - 425
      * - xldo_reg.amp
        - 827.8
        - 809.7
        - 75
        - 275
      * - xldo_reg.gate
        - 833.9
        - 815.0
        - 50
        - 275
      * - xldo_reg.ref
        - 857.9
        - 857.7
        - 0
        - 25
      * - vdtc
        - 864.3
        - 866.3
        - 225
        - 350
      * - xldo_dtc.zc
        - 889.3
        - 875.9
        - 225
        - 300
      * - xbias.vbpf
        - 743.9
        - 743.9
        - 0
        - 0
      * - xdac.pg
        - 448.8
        - 452.8
        - 275
        - 400
      * - vbn
        - 483.7
        - 483.6
        - 0
        - 200

   The slow node is the compensation node zc. It moves 27 mV at tt and
   settles onto amp through the 10 kohm and 11 pF of the compensation, a
   time constant of about 110 ns, and vreg follows it, because the amplifier
   needs an input error to carry the current into that network. amp, the
   pass gate and the driver settle within 1 mV in 50 to 75 ns, the reference
   filter moves 0.3 mV and the bias outputs under 0.01 mV. The DAC's gate
   line pg follows vreg (4.1 mV for vreg's 4.2 mV) and vbn is within 0.1 mV
   from 200 ns, so neither is slow by itself. The DTC's regulator settles over
   the same time once the DTC runs.

Start levels
   Every loop deck is to start from benches/start_levels/CORNER.ic, which
   benches/dev/start_levels.py generates (``make start-levels``) from
   benches/dev/start_levels.sp. That deck runs the analog top at the loop's
   band and preset code of the sign-off run of 0da61ef (band 7 and code 244
   at tt, 2 and 179 at ss, 12 and 238 at ff) with the DTC and the pulser
   running every reference period, the select pulse kept off the
   multiplexer after the first injection, and both regulators loaded as in
   the loop, until vreg moves less than 0.1 mV a period (18 periods at tt,
   21 at ss, 13 at ff). The files hold vreg, vdtc and both integrator nodes
   at their means over the last period, and the hashes of the cells they
   came from. They must be generated again when a cell on either rail, the
   top or the loop's operating point changes.

   A deck started from those four levels alone still moved. The ring stays
   static at its operating point until the first injection, about 2.4 ns,
   and meanwhile draws less than the pass device already delivers, so vreg
   rose 2.4 mV at tt before the ring started and the first period's mean
   lay 1.1 mV above the second's (0.2 mV at ff). The level files therefore
   also start the ring in a valid logic state (stage 1's input high, each
   later node alternating, the n side opposite), and the ring runs from the
   first time point. The operating point converged with these lines at every
   corner. The ring bench had failed with an ``.ic`` on a single ring node,
   which fights the stage that drives it. An injection into the running ring
   at the first reference edge still dipped vreg 1.3 mV for about 10 ns at
   ff, so a deck started from the levels needs no starting injection.

   Started from the level files with no starting injection, the development
   deck (``make check-start-levels``, transistors, commit a81f6e3) held vreg
   as the table gives. The remaining rise is zc still settling onto amp,
   which lay 0.55 mV apart at tt when the levels were taken.

   .. list-table::
      :header-rows: 1

      * - Corner
        - First period (mV)
        - Period 500 ns later (mV)
        - Change (mV)
      * - tt
        - 862.51
        - 862.78
        - +0.27
      * - ss
        - 826.93
        - 827.20
        - +0.27
      * - ff
        - 898.59
        - 898.89
        - +0.31

Bias current spread over temperature
   The beta multiplier's rppd resistor gave 6.2 uA with ss devices at 1.14 V
   and -40 C and 16.8 uA with ff devices at 1.14 V and 125 C, because the
   devices' mobility sets the current and falls when hot. The resistor is now
   6.8 kohm of rppd in series with 2 kohm of rsil, whose +3100 ppm/K raises it
   when hot. From the operating point of the bias alone with its three
   consumer diodes (schematic, commit a0bff96) an output gives 10.3 uA at tt,
   11.9 at ss, 9.7 at ff, 7.04 at slow-cold, 16.5 at fast-hot, 16.8 with ss
   devices and bcs passives and 7.0 with ff devices and wcs passives. The
   bias reaches 95 % of its current 1.42 to 1.90 us after the start of a
   1 us supply ramp at every corner and crossing, slowest at slow-cold.

3 Ring and DAC
--------------

Band 0 too slow with long PMOS
   With 0.26 um inverter PMOS devices band 0 reached only about 420 MHz. The
   inverter PMOS is at 0.13 um, the latch PMOS at 0.15 of the inverter's, the
   fixed cmim is gone and the band switches are 0.4 um for each unit.

DAC switches lost headroom at ss
   The NMOS switches of the DAC dropped 0.2 V at ss from body effect, so code
   256 gave less current than code 255. PMOS switches driven by inverted bits
   replaced them.

DAC gate line kicked by switching
   Turning the DAC's sources on and off kicked their shared 9 pF gate line,
   which took over 40 ns to recover. Each bit now steers its current between
   vbn and a dump diode.

Band overlap 2.2 % at ss
   At ss the DAC moved the frequency only 12 %. The inverter NMOS went from 5
   to 8 um, the base current from 300 to 250 units, and the vbn diode and
   starve devices were widened for headroom; the ss overlap is now 10.2 %.

Initial condition on a ring node
   An ``.ic`` on any ring node made the operating point fail once the real
   multiplexer was in the loop. The benches start the ring with one injection
   (ring and loop benches) or an NMOS kick driven through a kit buffer.

vbn slower than a fixed wait
   vbn settles with a time constant near 3 ns, so a fixed 6 ns wait after a
   code change was not enough in the ring bench. The wait now continues until
   vbn moves less than 0.2 mV.

tap_n unloaded
   tap_p drives the divider and the output buffer while tap_n drove
   nothing, so the ring's rising and falling stage delays differed by 4.5 ps
   at tt. tap_n now carries copies of the divider's clock inverter and the
   buffer's first stage with their next gates, and the ring bench reads 1.1
   ps (tt), 0.2 ps (ss) and 2.0 ps (ff).

Band ends with the regulator alone
   The ring bench holds vreg with a balancing resistor that its control
   script resets after each code change. benches/dev/supply_band_ends.sp
   runs the band ends with the regulator alone setting vreg for 410 ns from
   the operating point, with the ring before the tap_n dummy. Against the
   ring bench, fmin moved -0.40 % (tt), +0.19 % (ss) and -0.80 % (ff), and
   fmax +0.25 %, +0.51 % and +0.26 %, with vreg within 2 mV of its value
   there. The regulator does not sag at the band ends, and the range rows
   keep their margins.

Top band short at slow-cold
   With ss devices at 1.14 V and -40 C the fastest band reached 483.9 MHz
   at DAC 511 (485.7 MHz before the tap_n dummy), under the 500 MHz of range_high. The ring there is set by its
   starve current (band 0 moves 51 % over the DAC), and the beta multiplier
   gives 6.2 uA when cold against 12.5 uA at ss. With ff devices at 1.14 V
   and 125 C it gives 16.8 uA and band 15 at DAC 0 runs at 384.0 MHz, close
   to the 400 MHz of range_low. The flatter bias (section 2) raised the
   slow-cold current 13 %, but band 0 at DAC 511 moved only from 475.7 to
   485.3 MHz in benches/dev/ring_vreg.sp with an ideal 0.821 V vreg
   (schematic, commit a0bff96, 568.2 MHz at ss against 572.5 MHz from the
   ring bench). At -40 C the fastest band follows vreg (2.7 % for 1 % of
   vreg) far more than its starve current, so no bias current that keeps
   band 15 under 388 MHz at fast-hot lifts it to 515 MHz. Not fixed: the
   ring's own span must widen at its top, or vreg rise when cold.

DAC step tail at ss
   benches/dev/dac_step.sp (``make dac-step``) starts the analog top from
   the corner's start levels at the loop's operating point, the ring free
   with the DTC and the pulser running, steps the DAC 8 LSB up through the 2
   kohm code sources at the logic's update time, 12.5 ns after a reference
   edge, and prints the ring's mean frequency over each reference period
   from one update time to the next for 2 us (transistors, commit c8ed1fa,
   32.0 to 34.3 CPU minutes a corner). Two things blur the reading. The
   free-running divider beats against the windows and scatters the
   frequency by up to 0.9 LSB at tt, 0.6 LSB at ss and 0.3 LSB at ff, which
   the injection removes in the loop. The start levels also still drift
   (see Start levels), by about 0.9 LSB at ss over the first 100 ns after the
   step. That drift is taken out with vreg of the check run, the same deck
   and levels without the step, and vreg's difference between the two runs
   gives the regulator's share through the ring's supply gain. The table
   gives the errors from the final frequency, the mean over the last 800 ns.

   .. list-table::
      :header-rows: 1

      * - Corner
        - LSB (kHz)
        - Error two periods after the step (LSB)
        - Less the start drift (LSB)
        - Regulator's share (LSB)
        - Fitted tail at the step (LSB), time constant (ns)
        - vreg dip (mV), time constant (ns)
      * - tt
        - 285.9
        - -0.21
        - +0.04
        - -0.17
        - -1.46, 74
        - 0.09, 96
      * - ss
        - 239.1
        - -2.07
        - -1.21
        - -0.26
        - -1.34, 233
        - 0.06, 130
      * - ff
        - 473.6
        - +0.07
        - +0.13
        - -0.13
        - -0.65, 25
        - 0.13, 80

   At tt and ff the frequency lies within 0.5 LSB of its final value two
   periods after the step, as the regulator's budget asks. At ss it lies 1.2
   LSB low, so the model must carry the measured response there, a tail of
   about 1.3 LSB decaying with about 230 ns, and it does not yet. The DAC's
   own path is fast: vbn reaches 87 to 90 % of its step in the first period
   and its final value in the second, and the gate line pg moves the
   sources' drive by under 0.02 mV. The regulator's dip settles through the
   compensation node zc and explains only 0.26 LSB of the ss error; the rest
   shows on none of vreg, vbn and pg beyond the scatter and is not traced. The
   regulator's share would shrink with a faster integrator, a smaller
   product of the 10 kohm and 11 pF with more amplifier gm to hold the phase
   margin, or with more decap for a smaller dip.

4 Divider and TDC
-----------------

Floating TSPC nodes at DC
   The TSPC stages' dynamic nodes float at DC, so the divider bench had no
   operating point at ss. Its decks set ``rshunt=1e9`` (1e10 was not enough
   at fast-hot).

Charge sharing at ff
   At ff ratios 11 and 12 divided by 9 and 10, because the clocked PMOS sat
   at the top of the input stacks. Every flop now has its clocked PMOS next
   to the input-stage node and its clocked NMOS next to the output.

First edge after sel lost
   Release from the falling edge of sel took 0.8 ns, so the first ring edge
   after the injection was not counted. Release follows the rising edge of
   sel, and the release net drives only the swallow gate.

Prescaler hung at slow-cold
   At slow-cold with vreg at 0.80 V the swallow landed a cycle late and the
   prescaler output hung at 0.22 V. Widening the input PMOS made it worse by
   loading that output. Stronger flop output stages and clock buffers fixed
   it; the divider works down to 0.80 V and fails at 0.78 V.

Counter clocked while parked
   One more prescaler cycle while the divider was parked clocked the counter
   into a load. The counter clock is gated off during reset.

TDC latch hung at mid-rail
   Clocking the vdd comparator from a vreg-level clock made its inverted
   clock fall in about 150 ps, and the latch hung at mid-rail when the inputs
   reversed. The clock inverter was resized, the NMOS cross pair made
   stronger and the input-pair drain resets removed.

Development rails stalled the transient
   Ideal supply rails in the divider's development decks stalled the
   transient at source breakpoints. Those decks feed the rails through
   1 ohm and 1 pF.

TDC read 250 to 515 ps late
   The comparator sampled ring_p at ref_clk plus its own resolution delay,
   while ref_clk crossed with the injected edge, one recirculation gate too
   late. benches/dev/tdc_timing.sp put the loop's balance point 375 ps (tt),
   515 ps (ss) and 252 ps (ff) after the aligned point. Sampling switches
   now hold ring_p and ring_n, and ref_clk copies x_p, so it leads the
   injected edge by about one gate delay. The same deck now reads -3.2 to
   +5.8 ps over the corners, both swap values and fine codes 0 and 127.

ref_clk copy unloaded
   The hold came 28 to 38 ps early, because the held value stops following
   the input while the switch is still closing, before clk_n has finished
   falling. A gate load of 7 um each way on ref_clk moved the hold onto the
   aligned point.

Held difference shrank
   With about 3 fF on each hold node, the tail's turn-on lifted both nodes
   by 0.2 V and cut their difference fourfold. Near balance tdc_q took up to
   1.7 ns and the balance point wandered by 16 ps between polarities at ss.
   9 fF of cmim on each hold node fixed it.

Slow resolution at a high crossing
   Where the ring outputs cross near 0.65 V the pmos input pair has little
   drive, and a held difference of a few mV took about 1 ns. 2.7 fF from
   clk_n to each hold node lowers both by about 0.2 V after the switches
   open, and the decision now takes 0.4 to 1.0 ns.

ring_p unloaded while sel is high
   Opening the recirculation gate moved ring_p's edge 17 to 26 ps early in
   the injected period. A copy of the gate connects ring_p to a copy of
   stage 1's input while sel is high, preset from x_p while sel is low so
   that no charge is shared. The residue is 5.5 ps, from the switches and
   the Miller charge that the copy lacks.

ring_p unloaded during the hold
   For the 4 ns that ref_clk is high the TDC's hold switches took about
   12 fF off ring_p, and in benches/dev/inject_grid.sp at tt the output grid
   jumped -45 ps at the aligned point. A switched copy of the hold, shorted
   to its twin while open and closed inside sel, keeps the load and brings
   the jump to +11 ps.

Buffered TDC inputs followed the starved edge
   Inverters in front of the sampling switches moved the balance 137 ps late
   at tt, because the slow starved fall sets where the buffered outputs
   cross. They were dropped in favour of the dummy hold.

Equalizer could bridge ring_p and ring_n
   Found by reading the circuit, not in simulation. Driven from ck_b
   directly, the dummy hold's equalizer could turn on while the copies'
   switches were still on at the end of the hold. It now waits two
   inverters.

Detection late in the injected ring
   In benches/dev/inject_grid.sp tdc_q changes with the ring's edge 82 ps
   (tt) and 116 ps (ff) late of the aligned point, so the injected ring
   settles with a static error of about -67 ps (tt) and -142 ps (ff),
   although benches/dev/tdc_timing.sp reads +0.8, +9.2 and -3.4 ps with the
   same cells. In the real ring ring_p crosses about 60 ps before the
   injected edge instead of 120 ps, and the recirculation gate takes 142 ps
   instead of 121 ps, because a kit inverter drives stage 5 in the timing
   deck. Not fixed: the timing deck must drive ring_p from a starved stage
   before ref_clk can be trimmed on it.

Injection lost when the ring's edge is early
   An edge that reaches inj_p before sel rises is kept, and the injection
   only retards the ring by about 45 ps a period. A ring more than about
   200 ps early at injection is not captured, which the presets and the gear
   must avoid.

TDC balance late at slow-cold
   With ss devices at 1.14 V and -40 C the TDC balanced with the ring's
   edge held about 50 ps late (-10.7 ps with ff devices at 1.14 V and
   125 C), in benches/dev/tdc_timing.sp with the cells before the dummy
   hold. ref_clk led the injected edge by 213.5 ps against a 241.0 ps
   recirculation gate. Not fixed.

Ring fast after the hold
   The speed-up after each injection (section 6, Ring fast after each
   injection) comes from the TDC's hold and its dummy. It was found in
   benches/dev/inject_periods.sp, which runs the loop blocks on ideal rails
   at fixed codes in integer mode and reads every period after an
   injection against the free-running period at the same code
   (benches/dev/inject_periods.py). One candidate was removed at a time, at
   tt and DAC code 186, where each injection advances the ring by about
   100 ps, as in the loop. The table gives the deviation of the
   differential ring_p periods 2 to 4 after the injection (period 1 holds
   the injection's own correction), in ps, with the cells of 0da61ef.

   .. list-table::
      :header-rows: 1

      * - Probe
        - 2
        - 3
        - 4
      * - none
        - -10.4
        - -22.9
        - -2.9
      * - TDC clock held low (hold closed, dummy open)
        - -2.0
        - -0.3
        - 0.0
      * - 200 pF on vbn
        - -11.4
        - -24.0
        - -3.4

   With the TDC clock held low every ring period after the first lies
   within 2 ps of the free-running one, so the kicks of sel and sel_n
   through the multiplexer's gates, the multiplexer's own dummy, the
   injected edge and the pulser together leave 2 ps, in period 2. vbn held by 200 pF changes nothing, and the
   rails are ideal, so neither the starve bias nor a vreg step is the
   cause.

   The hold's waveforms show two faults. While ref_clk is high the dummy
   copies the hold switch and both capacitors but not the gates of the
   comparator's input pair, so ring_p carries less load for the 4 ns of the
   hold (period 2). When ref_clk falls, clk_n rises through its weak
   pull-up (0.3 V at 0.7 ns, 0.6 V at 1.5 ns and 0.9 V at 2.6 ns after
   ref_clk falls, at tt). The dummy opens when clk_n reaches ck_b's
   threshold, and the hold nodes come back onto ring_p and ring_n from the
   level they held near the crossing, which puts C (V_ring - V_held) of
   charge, 4 to 8 fC, on the ring's outputs (period 3). At tt that falls on
   ring_p's next edge and advances it. At ss clk_n rises slower still, and
   the transient lasts one period longer.

   A quarter-size copy of the input device's gate on each dummy node fixed
   period 2 (-10.4 to -1.9 ps at tt) in that deck. It is not in the cells
   of this revision, because it moves ring_p's load and so the TDC balance,
   the swap offsets and the code under injection, and the loop, model and
   swap benches were not run with it; it waits for the hold's return to be
   fixed with it. It changes no timing of the TDC.
   With it, ``signoff sim`` of the dtc bench at ss read a fine step of
   2.52 ps and a range of 4.05 ns, and of the ring bench at tt 238.7 to
   777.4 MHz with 34.4 % band overlap, all as before (schematic). The
   hold's return was not fixed. The attempts are in the next table, at tt
   and code 186 unless stated, all but the first two with that gate copy.

   .. list-table::
      :header-rows: 1

      * - Attempt on the hold's return
        - tt, periods 2 to 4 (ps)
        - ff, code 170, periods 2 to 4 (ps)
      * - 1.5 um PMOS beside each hold and dummy switch (gates clk and
          ck_bn), so both nodes swing rail to rail
        - +4.3, +5.4, +0.6 at code 207, where the ring's own edge comes
          early; at 201 the injection lost and regained the ring. The ring
          ran 1 % slower.
        - at code 154 the injection did not hold the ring
      * - As above, the hold's PMOS gated by ck_b
        - -12.4, -14.5, +4.4 at code 201
        - not run
      * - 0.5 um PMOS from vdd to clk_n gated by ck_b, ck_b's threshold
          lowered, so clk_n snaps up
        - -1.6, -11.0, 0.0
        - -3.5, -1.4, +0.4
      * - Feedback stacked with a PMOS gated by clk; hold switches on their
          own line, a NOR of clk and ck_b, so they close as the dummy opens;
          ref_clk's gate load cut from 7 to 4 um for the new gates
        - -1.8, -17.3, -0.3
        - -3.8, -2.4, +0.2
      * - As above, with the hold nodes pulled to ground once the
          comparator has decided
        - -1.8, -24.2, +2.6 (rows 8 ps apart)
        - ring not captured within seven injections
      * - TDC clocked by sel instead of ref_clk (probe only)
        - -9.3, -0.3, 0.0
        - not run

   Making the hand-over abrupt moves the kick but does not remove it, and
   where it lands depends on the ring's period: at ff it falls between
   edges. The first pull-up also delayed clk_n's fall, and with it the
   hold instant, by 18 ps, which the stacked one did not. Clocked by sel,
   the hold ends inside the select pulse and period 3 clears, but clk_n's
   slow rise still brings the hold back 1.8 ns after sel falls, now in
   period 2. A fix needs the hold
   to come back before the select pulse ends, where a kick on ring_p does
   not reach the first stage. That takes a TDC clock on vdd levels that
   rises promptly (a level shifter, because ref_clk swings to vreg only), a
   hold shorter than ref_clk's 4 ns, and a new balance from
   benches/dev/tdc_timing.sp. It was not done.

   With the gate copy the deck reads the following residual, in ps, which
   the loop model must carry until the hold is fixed. ss is at code 470, where
   each injection advances the ring by about 190 ps.

   .. list-table::
      :header-rows: 1

      * - Node
        - Corner
        - 1
        - 2
        - 3
        - 4
        - 5
      * - ring_p
        - tt
        - (correction)
        - -1.9
        - -20.6
        - -2.8
        - -0.2
      * - ring_p
        - ss
        - (correction)
        - -0.6
        - -7.6
        - -16.4
        - -1.7
      * - ring_p
        - ff
        - (correction)
        - -4.0
        - -8.0
        - +0.3
        - +0.1
      * - out
        - tt
        - -30.0
        - -6.4
        - -19.6
        - -4.3
        - -0.6
      * - out
        - ss
        - -27.4
        - -3.4
        - -7.6
        - -17.0
        - -2.2
      * - out
        - ff
        - -37.0
        - -11.0
        - -9.8
        - -0.5
        - -0.2

   The output's first two periods carry a second part that ring_p does not
   show. With the TDC clock held low, out still read -30.0 and
   -6.4 ps in periods 1 and 2 at tt. The injected pair is driven hard
   on both sides (x_n crosses 57 ps before x_p at tt), while the ring's own
   outputs rise fast and fall starved, so their single-ended crossings sit
   about 75 ps apart (at ff). tap_p's single-ended crossing, which the output
   buffer follows, takes about three laps to return to the ring's own skew.
   60 fF more on x_n alone moved out's periods 1 and 2 from -30.0 and -6.2
   to +22.2 and +5.8 ps (tt, code 186, with the third attempt's cells), so
   the injected pair's falling half must be about as slow as a starved fall
   to remove it. Not fixed.

Dummy hold without the input pair's gates
   The gate copy of a quarter input device on each dummy node is now in
   cells/tdc.spice. benches/dev/inject_periods.py at tt and code 186 read
   ring_p periods 2 to 4 after the injection of -10.4, -22.9 and -2.9 ps
   with the cells of e451384 and -0.4, -24.1 and -2.1 ps with them, trim
   code 32 and the skip gate (schematic). Period 3, the hold's return on
   clk_n's slow pull-up, was not changed.

5 DTC and pulser
----------------

Select gates loaded alternate taps
   The select gates that were on loaded alternate taps, giving about 60 ps
   of coarse DNL at tt. Each tap drives the select tree through its own
   buffer.

Line reset rippled
   The falling edge of the 4 ns pulse rippled down the line, so tap 15 was
   still busy at 11.7 ns at ss. Every stage is gated by the pulse, so all
   taps return to rest together.

Off switches conducted
   The fine bank's off switches conducted when the fine node fell. The
   delayed edge is now the rising one, charged through the PMOS.

Fine span short at ss
   The fine step grew 2.84 times from ff to ss against 2.2 times for a
   coarse tap, so the span ratio fell below 1.15. A series rppd in the fine
   stage makes the two track.

Pulse width over corners
   An rhigh with a cmim gave a width ratio of 1.6 between ss and ff, and an
   rhigh with an NMOS gate capacitor gave 0.89 ns at ss cold and 0.42 ns at
   ff hot. rppd with the gate capacitor holds 0.53 to 0.75 ns everywhere.

Time step jumped whole edges
   With the default ``chgtol`` ngspice stepped over whole edges, and tap 15
   read 580 ps off. The dtc bench sets ``chgtol=1e-16``.

ref_clk drifted against the injection
   An inverter copy of the edge moved from -118 to -42 ps against the
   injected edge over the corners. A replica of the injection path holds
   -11 to -29 ps.

Splitter fought the output latch
   Skew in the single-ended to differential stage fought the output latch,
   with 53 ps of INL. The branches were rebalanced and the output latch was
   removed.

Code-dependent charge on vdtc
   The fine bank's charge drooped vdtc by 0.8 mV a period, up to 8 ps of
   error. A complementary dummy bank cuts it about 3.5 times.

Static bow
   Delay against code bowed by 13 ps at ss. A 150 fF base capacitor brings it
   to 4.7 ps.

Taps 14 and 15 lost with bcs passives
   The coarse line's gate en is timed by rhigh into cmim, so it follows the
   passives while the line follows the transistors. With ss devices and bcs
   passives en fell 30 ps before tap 15 rose, tap 15 made a 0.4 ns runt,
   and taps 14 and 15 gave no edge. Over the crossings the timer spans 2.7
   to 8.9 ns against 2.1 to 5.8 ns for the line to tap 15, so no fixed
   length fits. The timer is gone. A latch set three stages past tap15 and
   cleared while ref_in is low now ends the pulse and clears en, so en falls
   0.69 ns (ff) to 1.43 ns (ss devices) after tap15 rises, a fixed number of
   stage delays at every corner.

Fine span short with bcs passives
   The fine span over the coarse step fell to 0.97 with ss devices and bcs
   passives and rose to 1.88 with ff devices and wcs passives. The series
   rppd sets the fine slope and gate delays set the coarse step, and only
   the locked corners move the two together. The rppd is gone from the fine
   and dummy branches, and a 10.8 um pmos alone charges the node. The span
   still follows the cmim (+-10 %) while the coarse step does not, and the
   pmos gains on the gates when hot, so the window is narrow. With 12 um the
   span was 1.46 coarse steps at ss but 1.07 at fast-hot (short deck with
   ideal rails, schematic). 10.8 um trades the fast-hot span against the
   fine step at ss.

DTC bench stopped at ff with wcs passives
   benches/dtc.sp stopped at 284.9 ns with a time step too small while the
   pulse shaper's rc node crossed its detector's threshold. The bias and
   both regulators were steady there. The same deck with method=gear ran
   through at 1.6 times the CPU. With the timer gone the rc node is gone
   too, and the trap deck runs through at ff with wcs passives (9.2 CPU
   minutes, commit 52bd28a).

TDC clock trim
   The loop balances the TDC's decision rather than the output grid, so
   ref_clk carries a 6-bit binary trim (t0 to t5) of switched cmim units on
   its own driver. A larger code delays ref_clk. ref_clk is now taken from
   fine_s through four inverters, the trim driver and a restoring pair, as
   many inverters as the injected edge passes to x_p, and so leads x_p by
   the delay of dl0 and dl1 less the trim stage. The next table gives
   ref_clk's rise against the crossing of x_p and x_n, from
   benches/dev/trim_clock.sp on the schematic of 14eee0a. x_p moved by
   less than 0.5 ps over the codes at every corner.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Trim 0 (ps)
        - Trim 32 (ps)
        - Mean step, codes 0 to 32 (ps)
        - Step, code 0 to 1 (ps)
      * - tt
        - -212.5
        - -75.2
        - 4.29
        - 4.88
      * - ss
        - -307.5
        - -124.6
        - 5.72
        - 6.45
      * - ff
        - -139.4
        - -41.0
        - 3.07
        - 3.50

   Over codes 0 to 63 ref_clk moved 334.6 ps at ss and 181.4 ps at ff in
   the same deck, and 252 ps at tt in benches/dev/inject_trim.sp, so the
   span at ff is 1.56 times the 116 ps offset of the earlier cells.

   In the loop blocks, benches/dev/inject_trim.sp at tt on the schematic
   of cdc80f2 put the TDC's balance at trim 32 at a ring edge 10.6 ps late
   (dac codes 189 and 192, so within 25.5 ps), on a jump line of slope
   -1.04 that crosses zero at an error of +5.2 ps. ref_clk moved 4.00 ps a
   code over codes 0 to 63 (252 ps in all). With the balance taken to move
   with ref_clk, the detection offset at trim 0 is -128 ps and the static
   jump at out follows the next table. Bisection of the trim at dac code
   191 (error -0.6 ps) still read tdc_q late at trim 34, so the zero-jump
   code at tt is 35 or above, against 31 from the balance at trim 32.

   .. list-table::
      :header-rows: 1

      * - Trim
        - ref_clk against trim 32 (ps)
        - Static jump at out (ps)
      * - 0
        - -138.7
        - +138.7
      * - 16
        - -66.1
        - +63.2
      * - 32
        - 0
        - -5.6
      * - 48
        - +58.7
        - -66.7
      * - 63
        - +113.0
        - -123.3

   At ss the same deck did not bracket the balance. At trim 32 the ring's
   edge error read 101, 178 and 141 ps at dac codes 470, 478 and 486, not
   falling with the code, so the ring was probably not captured within the
   three periods of a segment, and the run was stopped. ff was not run.

   ``signoff sim`` of the dtc bench with the trim at 32 read a fine step of
   1.98 ps at tt and 2.62 ps at ss, a range of 2.95 and 4.05 ns, a fine
   span of 1.40 and 1.34 coarse steps and a pulse of 0.64 and 0.73 ns. Its
   d0 read 3.02 ns (tt) and 4.20 ns (ss), and its ref_clk skew -180 and
   -273 ps. The ring
   bench at tt read 238.7 to 777.4 MHz with 34.4 % band overlap, as before
   (schematic of cdc80f2).

Trim step spread 2.7 times from ff to ss
   With an 8 um PMOS alone driving the trim loads, the step was 1.65 ps
   at ff and 4.5 ps at ss, so 63 codes spanned 104 ps at ff, short of 1.5
   times the 116 ps offset, while ss stood close to 6 ps. 4.4 um of rppd in
   series, as in the fine stage, brought the spread to about 1.9.

Skip gate delayed sel by 185 ps
   The kit AND gate on vreg in front of the pulser delayed sel by about
   185 ps at tt, so the injected edge came before sel rose and was lost at
   ss. dl0 and dl1 now drive 3.7 um of rppd each into the next gate, and two
   inverters restore the edge. The middle of sel then lies 102 ps (tt),
   117 ps (ss) and 107 ps (ff) after x_p's crossing, against injection
   gate delays of 105, 162 and 70 ps, and the pulse is 0.64, 0.74 and
   0.55 ns wide (benches/dev/trim_clock.sp).

Zero-jump trim spread over the corners
   ref_clk's lead at trim 0 comes from gate and rppd delays and grows from
   ff to ss about as fast as the step, while the detection offset is
   largest at ff (116 ps) and smallest at ss. With the offsets of the
   earlier cells (82 ps at tt, 116 ps at ff, about 15 ps at ss from the
   loop bench's static error) the leads in the table above put the
   zero-jump code near 30 at tt, 51 at ss and 8 at ff, which leaves little
   room at ff. Not fixed: a lead that followed the offset would need a
   delay that shrinks from ff to ss, and the offsets at ss and ff were not
   measured with these cells.

Trim step largest at the first code
   The step falls with the code, from 4.88 ps for the first code to
   4.05 ps between codes 16 and 32 at tt, and at ss the first code moves
   ref_clk 6.45 ps against the 6 ps allowed. Not fixed: a base cmim on ck_d,
   as the fine stage carries, would straighten it, and ref_clk's lead must
   then grow by its delay.

6 Closed loop
-------------

Operating point of the whole loop
   Gmin stepping fails on the loop deck, and source stepping takes about a
   minute. The first deck of the loop bench solves it once; the later decks
   start from its node voltages with ``.nodeset``, and the ring frequencies
   come from one transient whose codes change while it is stopped.

Loop operating point with the divider at 9
   The logic drives every code to 0 at the operating point, so the divider
   sees ratio 9. With an earlier divider the loop deck then had no operating
   point, while ratio 16 converged. The divider revision with the clocked
   devices moved next to the stage nodes converges at every ratio.

Time step tied to the print step
   ngspice limits the time step to the print step when no maximum is given. A
   5 ps print step made the loop deck take 6 s of CPU a nanosecond. The decks
   use a 40 ps step with ``trtol=20``, about 1.3 s a nanosecond.

Lock lost to the regulator's recovery
   The first transistor loop at tt ran away: the DAC rose from 314 to 346
   while the ring ran 3.7 % fast and the TDC read late. vreg recovered from
   0.850 to 0.863 V over the first ten reference cycles after the ring
   started, so the frequencies measured in the first 30 ns were 1.5 % low,
   the preset came out 28 codes above lock instead of 12 below, and within a
   few cycles the error passed half a period. The sub-sampling TDC then sees
   the edge of the other polarity and drives the loop the wrong way. The loop
   runs now hold injection off for eight cycles while vreg settles, and the
   measured frequencies are moved to the operating point's vreg with a ring
   supply gain of 1.2 %/% (1.15 measured at tt, 1.8 at ss).

Preset far from the lock code
   Two recorded attempts at lock_typical missed it. In the first (loop run
   of the development snapshot at tt) the preset came out 28 codes above lock
   because the frequencies were measured while vreg recovered, and the loop
   ran away into the other polarity. In the second (the sign-off run at tt
   and ss, injection held off for eight cycles and frequencies moved to the
   operating point's vreg) the loop acquired correctly, with the ring edge
   counts equal to M[k] except two intervals at tt near the end, but the preset was still 34 codes above the code the
   loop settles to, so the corrected sign only began to alternate at cycle
   44 of 48 and the 16-cycle lock window never closed. The free-running
   estimate misses the injection-locked code, because opening sel unloads
   ring_p and the ring runs faster under injection, and the remaining vreg
   error. The third attempt follows.

Geared acquisition
   The third attempt at lock_typical met it. The tracking filter now starts
   at 8 LSB a cycle and halves its step at every change of the corrected
   sign, down to 1 LSB. In ``signoff sim`` of the loop bench at tt, from 12
   LSB below the free-running estimate with no injected pre-run, the DAC
   went 335 to 303 in 4 cycles, dithered between 303 and 304 from cycle 19,
   and the lock flag rose at cycle 25 in the first 16-cycle window. Every
   interval from lock on held M[k] ring edges and the swap bit changed 11
   times. The code under injection still lies 44 LSB below the free-running
   estimate, against 46 before the sampling switches, so the gear, not the
   preset, makes the lock. In the sign-off run of the same bench the lock
   flag rose at cycle 25 at tt and at cycle 41 at ss.

Lock code under injection
   In the behavioural loop the code that the loop settles to lies 9 codes
   below the free-running code for the same frequency, because opening sel
   unloads ring_p and the ring's edge near the injection comes about 80 ps
   early. A preset taken from free-running frequencies therefore starts too
   fast, which the transistor loop showed as well.

Behavioural divider hid count errors
   The behavioural divider of the development deck was held on every sel
   pulse, which realigned it at each injection and hid wrong counts. It is
   now held only until the first sel pulse ends.

Bench stopped on a start-up kick
   The first sign-off run of the loop bench crashed after the fractional run:
   the start-up kick's injection at cycle 0 was counted with the logic's
   injections, the swap sequence did not align with the requantizer's, and
   the lock judgement refused the placeholder ratios. The analysis now keeps
   only injections that the logic enabled, and an integer run that yields no
   spur prints a note and no figure.

Integer run ran away
   In the first single-transient run at tt and ss the integer part started
   from the free-running estimate for 440 MHz, 46 LSB (tt) and 82 LSB (ss)
   above the code under injection. Together with the 350 ps detection error
   the time error passed half a period, the sub-sampling TDC read the edge
   of the other polarity and the DAC walked up to 327. The logic now carries
   its tracked code into the new operating point, moved by the difference of
   the two presets, which comes from the measured DAC gain.

Counts taken across an edge
   The loop bench counted ring_p's rising edges from a quarter period after
   the rising edge of sel, which is where ring_p's own edges sat at tt
   (about 520 to 600 ps after it). Two intervals after lock read 11 and 12
   against 12 and 11 although the divider counted right. The counting point
   is now the middle of the widest gap between ring_p's edges of both
   polarities after the injections. In the sign-off run at ss that gap was
   taken over every injection, acquisition included, whose edges wander
   over the whole period, and one interval after lock again read 11 against
   12. Only the last 8 injections set the point now, and the same waveforms
   judge the ss run locked.

Band guess a band off at ss
   The loop bench chose the band from bands 0 and 15 by interpolating 1/f,
   then measured DAC codes 128 to 384. At ss 450 MHz lay just below code
   128 of band 2, whose frequencies the supply correction raised above the
   target, and above code 384 of band 3, so the bench alternated between
   the two bands and stopped. Codes 64 to 448 are measured now, and a band
   that misses is left for its neighbour. A segment at band 15 also held
   only two ring edges at ss, so two edges now suffice for the band ends.

Integer part still acquiring
   In both sign-off runs the integer part started 7 to 8 LSB below its own
   lock code, because the gain of the ring under injection differs from
   the free-running gain that sets the preset difference. The gear restarts
   at 8 LSB, the loop's time error lags the code by several cycles, and the
   code overshot and was still moving in the last 8 of 20 cycles at tt and
   ss. No spur figure is given, and the fix is open.

Output grid still jumps at injection
   In the sign-off run of 5aa7bf7 the output's rising edges over the last 8
   integer cycles deviate 226 ps (tt) and 169 ps (ss) peak to peak from an
   ideal grid of 11 edges a reference period, and their 40 MHz component
   reads -22.8 dBc (tt) and -21.6 dBc (ss), taken from those cycles although
   the loop had not settled. The detection point is within 6 ps on the
   development deck, so the jump comes from elsewhere in the loop. The hold
   switches take about 12 fF off ring_p for the 4 ns that ref_clk is high,
   which speeds the ring's periods right after each injection, and the DAC
   code then settles where the interval as a whole is right. The fix, a
   load on ring_p that stays constant through the hold, is open.

Integer presets from the mean slope
   The tuning curve bends (at tt 378 kHz a code below code 256 and 190 kHz
   above), and the integer estimate used the mean slope, so the carried code
   lay 9 LSB low. The estimates now follow the measured segments of the
   curve.

Restart decisions
   The first two decisions after the injection gap of a change of point can
   take either sign (-231 ps against +121 to +267 ps after it at tt). The
   integer part is judged from the third.

Slow drift after a change
   With the code carried over correctly, the integer code at tt still walked
   1 LSB a period for over 8 periods, and at ss the fractional code drifted
   1 LSB a period for 20 periods after acquisition, so the spur cycles never
   settled. A slow element in the loop (the regulator or the DAC's output) is
   suspected and not traced.

Larger time step slower
   A 60 ps maximum step cost 2.4 CPU s a simulated ns at tt, against 1.7 to
   1.9 s with 40 ps, so the step stays at 40 ps.

Behavioural ring latched
   The fitted behavioural ring of the split's settling run rested at a
   latched point from its operating point. Its starve current is held off
   until 0.5 ns.

Settled test
   A 1 LSB gear with one cycle of loop delay circles with a period of 4 to 6
   cycles, so the integer part counts as settled with at least 2 sign
   changes within 4 LSB and right counts over its 8 spur cycles.

Lock window limit a period short
   The second lock window's verdict comes at update 39, but the cycle limit
   ended the ss trial run at 39 periods. The limit is one period longer.

Kit buffers on static codes
   The 28 kit buffers that carried the logic's code bits to the analog top
   took an eighth of the loop deck's device evaluations. The codes settle
   long before they are used, so each bit now reaches its port through 2
   kohm, the output resistance of such a buffer. inj_en keeps its gate.

Sign check at ff
   In the split's transistor run at ff (cells of this revision) the counts
   and swaps were right and the code moved from 272 to 270, but one TDC
   decision read 0 with the output grid's jump at -68 ps against a balance
   near -100 ps, more than the 30 ps the bench leaves unjudged, so the run
   printed locked = 0. The grid jump is read at out while the TDC samples
   ring_p, and the two differ by about a LSB of time error.

   The cause is the time error the check was read from. The grid jump is
   fitted to the output's edges over the periods on both sides of the
   injection, after the ring's later stages and the output buffer, and at ff
   it does not follow the error that the detector sampled: the advance of
   ring_p's own edge (rising for s = 0, falling for s = 1) on the select
   pulse. Read from the stored waveforms of that run, the injection whose
   ring_p edge came earliest (165 ps after the rise of sel) gave the
   smallest grid error (54 ps), and against the advance every decision of
   the 13 injections after the first is in order, with a balance 194 ps
   after the rise of sel and no decision inside the 30 ps guard. The ss run
   reads ordered with its balance at 326 ps. The bench now judges the sign
   from that advance (squedge.measure.edge_advances) and prints the grid's
   order beside it. On the same ff waveforms, decisions left uninverted on
   swapped cycles give 3 misordered and decisions all inverted 5 (4 and 5 at
   ss), so the check still fails a wrong sign.

Loop runs started from a static ring
   Every loop run started from ngspice's operating point, where the ring
   sits at its metastable point. vreg then dipped when the ring started and
   climbed for a few hundred nanoseconds with the regulator's compensation
   node (Start levels, section 2), while the loop bench's ring decks moved
   their frequencies to the operating point's vreg. So the presets, the
   model and the loop each saw another vreg, and most of the code under
   injection that the bench printed (-23.6 LSB at tt in the sign-off run of
   0da61ef) was vreg settling. Every transistor deck of the loop bench now
   includes the corner's start levels (benches/start_levels), the ring decks
   measure at the vreg that the regulator alone holds under the running
   ring and move no frequency, and each closed-loop run prints vreg over its
   first and its last reference period. In the signoff sim runs of the loop
   bench at 9ce912c (transistors) vreg moved -0.53 and -0.84 mV over the
   fractional and integer runs at tt, -0.11 and -0.31 mV at ss and -0.19 and
   -0.38 mV at ff. The code under injection at tt fell to -12.9 LSB, most of
   it the ring's speed-up after each injection (Ring fast after each
   injection).

Correction runs started from the settling run's code
   The split's transistor periods at ss and ff started in lock from the
   settling run's codes and passed a sign check with a free threshold,
   which fully reversed decisions could pass. They now start in acquisition
   below the settling run's code with the gear held at 1 LSB a cycle
   (CONTROL[3]), and the mean of the code's last 6 updates must lie at least
   3 LSB above its start. The first trial started 4 LSB below. At ss the
   fractional code went 152, 149, then up to 153 and 154, and at ff from 236
   to 238 and 239, so the rise (1.2 and 1.8 LSB) could not be told from the
   dither. The behavioural settling run's codes differ from the
   transistors' own by a few LSB either way, and by more in integer mode at
   ss: in the runs of 9ce912c the transistors settled +3.8 (fractional) and
   +11.8 LSB (integer) from the settling run's codes at ss, -1.5 and -3.5 at
   ff, and +0.5 in integer mode at tt. The runs now start 7 LSB below the
   settling run's code, and rose 5.5 to 18.8 LSB at every corner. The
   integer run at ss then needs 33 periods to settle.

Correction run ended by the start phase
   The first decisions of a correction run read the phase that the first
   injections leave, and at ss the integer run's sign changed at its third
   decision, before the code had moved. The run counted its last periods
   from that change and ended at 108 while still rising from 100. The count
   now starts at the second change of the corrected sign.

Settling run's integer part at tt
   At tt the behavioural settling run carried its code into integer mode
   about 8 LSB above the integer lock code and walked down 1 LSB a period,
   so 20 periods ended before two sign changes and the integer run had no
   code to start from. With the capture check a restart can also follow
   the first changes of sign. The settling run is cheap (1.8 to 2.0 CPU
   minutes), so its integer part now runs a fixed 40 periods and is judged
   on its last 8.

Ring fast after each injection
   In the sign-off run of 0da61ef (loop bench, transistors) the output's
   periods shortened for three to five periods after every injection, and
   the loop held the ring about 0.45 % slow to pay for it. The periods were
   read from the stored waveforms by scripts/injection_trace.py (rising
   crossings of out and ring_p at half of vreg, from the first edge after
   the rise of sel), and each period was taken about the mean of periods 7
   to 9 after the same injection. That reference follows vreg, which still
   climbed over the first 400 to 600 ns of each run, so the drift from one
   reference period to the next drops out. Within one reference period the
   drift is under 1 ps a period. The table gives the output's mean
   deviation, in ps, for the injections named. For s = 1 the first output
   edge after sel is one the ring launched before the injection, so its
   period 1 holds the injection's own correction.

   .. list-table::
      :header-rows: 1

      * - Corner, mode, s
        - Injections
        - Tail (ps)
        - 1
        - 2
        - 3
        - 4
        - 5
      * - tt, fractional, 0
        - 4, 503 to 628 ns
        - 2231
        - -33.7
        - -12.5
        - -9.3
        - -7.6
        - +0.6
      * - tt, fractional, 1
        - 2, 553 to 578 ns
        - 2231
        - -97.2
        - +7.2
        - -4.0
        - -11.7
        - -0.3
      * - tt, integer, 0
        - 7, 853 to 1003 ns
        - 2284 to 2295
        - -31.7
        - -10.3
        - -3.9
        - -3.7
        - +2.0
      * - ss, fractional, 0
        - 2, 304 to 329 ns
        - 2223
        - -38.6
        - -13.6
        - -9.5
        - -20.5
        - -17.5
      * - ss, fractional, 1
        - 2, 354 to 379 ns
        - 2223
        - +21.7
        - +3.2
        - -6.8
        - -10.8
        - -27.8
      * - ff, fractional, 0
        - 4, 302 to 427 ns
        - 2230 to 2234
        - -38.8
        - -18.4
        - -6.8
        - +1.1
        - +0.8

   The lock flag rose at 603 ns at tt. ring_p shows the same transient (at
   tt with s = 0, periods 2 to 4 of ring_p read -16.9, -8.3 and -10.8 ps).
   Summed over periods 2 to 5 the speed-up is 29 ps at tt, 23 ps at ff and
   61 ps at ss, where it also lasts one period longer. The same transient appears in
   benches/dev/inject_periods.sp on ideal rails, so the climb of vreg and
   the regulator's response to the injection are not its cause. The cause,
   the TDC's hold, and the residual are in section 4 (Ring fast after the
   hold).

Trim driven twice
   With the trim and skip_n added to the top, the loop bench wrote static
   sources for t0 to t5 and skip_n into every deck, while the logic's
   drivers in the same decks drove those nets from its own outputs. The
   decks that run the logic now leave out the static sources, and the
   decks without the logic keep them.

Detection deck beyond the trim's reach
   The first detection deck at tt (stale start levels, commit 3dec87a) held
   the DAC at the free-running code of FCW 11 (197). Injected every period
   there, the ring's own edge came 118 to 139 ps late, while trim code 63
   moves ref_clk only about 120 ps from code 32, so tdc_q read late at
   every code of the search. Injection slows the ring by about 10 LSB. The
   deck now reads the ring's lateness at its third injection, as
   benches/dev/inject_grid.sp does, and moves once to the code that removes
   it (206 at tt) before the search, which then found the change between
   trim codes 23 and 24.

Twin's trim held by the code's dither
   The noiseless twin, run with the detection deck's figures at tt (stale
   start levels), settled its trim at code 29 with the ring 9 ps early,
   while the line through the detection offset and the trim step puts the
   null at 31.5. Locked, the code dithers with a period of four updates,
   and a skip every 16 updates reads the same phase of that dither every
   time, so the skip's decisions alternated and held the trim where it
   was. With a seeded decision noise of 1 ps rms the twin settles at 31,
   and over detection offsets 6 to 22 ps apart within a code of the null.

Model gain from the free-running ring
   With the DAC gain of the free-running ring decks (12.4 ps a code a
   period at tt, two codes 16 apart), the model's detector error after a
   trim step of 100.7 ps fell 12.4 ps a period while the transistors' fell
   about 20, and loop.model_error_pct read 37.0 % (development run at tt
   with stale start levels, commit e729373). The detection deck moved 9
   codes and the ring's advance by 161 ps, 17.9 ps a code. The deck now
   steps its code by 6 at its end and gives the model that gain.

Injected edge missing at capture
   The first run of the detection deck with fresh start levels stopped at
   its second injection, where the ring's own edge had passed inj_p before
   sel rose, so inj_p showed no edge inside the pulse. Injected edges are
   now read only from the injection that moves the code on.

Integer runs started below the transistors' code
   In the loop bench at tt (signoff sim, commit c0b18e3, schematic) the
   behavioural settling run's integer code was 252, while the detection
   deck put the zero-jump code at 263 and the twin settled there. The
   correction run, started at 245, climbed 1 LSB a period for 20 periods
   and settled at 261 to 263 (static error -5.9 ps, spur -41.0 dBc). The
   agreement run, started at 252, was still climbing at the trim step, and
   loop.model_error_pct read 31.7 %. The behavioural blocks carry neither
   the trim nor the injected ring's offset, so both integer runs now start
   from the twin's code. The model's first period after the step also sat
   about 13 ps behind the transistors' (-42.1 against -23.3 ps of advance),
   because the detection deck put the ring 22 ps late at code 262 and the
   loop ran it 4 ps late there. The deck injects from a kit buffer in place
   of dtc_coarse. Not yet rerun.

Correction check passed a ramp
   In the review of the sign-off run of 514de72 (loop bench, schematic) the
   split's correction check at ss and ff asked only that the mean of the
   last 6 codes lie 3 LSB above the start. A code that flips once and then
   climbs 1 LSB a period to the end of the run passed with a rise of 6.5
   LSB, and a 28-period ramp with 25.5, so a loop whose balance lies out of
   the DAC's reach could print locked = 1. The last 6 updates must now also
   be settled, as the integer run's spur cycles are: at least 2 changes of
   the corrected sign and a code span of at most 4 LSB. The rise keeps no
   upper bound, because at ss the transistors settle 5.5 LSB above the
   behavioural code. The climb, the ramp and a walk in 2 LSB steps are
   test cases of squedge.measure.code_correction, and each fails.

Integer figures from unsettled runs
   The integer run of the same commit printed static_error_ps before its
   settled test, and its correction_ok gated nothing. A run that reached
   its cycle limit still climbing therefore gave a static error, and one
   that settled 7 LSB low (a wrong twin code or trim) still had its spur
   judged. Both figures now come only from a run that settled and
   corrected, and otherwise the bench prints a note in their place
   (squedge.measure.withheld).

Figures from runs that did not start settled
   A vreg drift of 1 mV or more over a loop run printed only a note, and
   every figure of that run still stood. Stale start levels would pass
   unseen, because the 1 LSB gear follows a slow drift inside the 4 LSB
   span of the settled test. Such a run now gives no locked,
   ref_spur_dbc, static_error_ps or model_error_pct
   (squedge.measure.start_drift).

Model agreement from a settled loop
   This is the third recorded attempt at model_agreement. In the first
   (signoff sim at c0b18e3, tt, schematic) the trim-step run started 11 LSB
   below the transistors' code and loop.model_error_pct read 31.7 %. In the
   second (sign-off run of 44dd924, schematic) it started at the twin's
   code, 6 LSB below the transistors' balance, so the step landed on a loop
   whose code still climbed 1 LSB a period, and the figure read 28.8 % at
   tt and 27.7 % at ss. The separate trim-step run is gone now. The
   integer correction run drives the trim from bench sources and, once it
   ends on its signs, moves the trim by about 100 ps of ref_clk right after
   its last spur cycle and runs 11 injections on. Its figures count only
   where the run settled and corrected, and the model starts at the step's
   injection from the logic's code and trim there and the transistors'
   error. The run stays in acquisition at 1 LSB a cycle (its lock window
   asks for 255 sign changes), as the model does.

   With the loop bench's earlier detection deck (signoff sim at 607f180,
   tt, read from the run's waveforms with the bench's own functions after
   the run was stopped) the step came after a settled dither over codes
   261 to 263 and the figure read 33.8 %. The transistors' error moved
   +19.3 ps in the first period after the step and the model's -14.3 ps,
   and both then climbed about 12 to 13 ps a period. The deck put the ring
   22.0 ps late at code 262, while the settled loop ran it 3.9 ps early at
   the same mean code, so the model's lateness sat about 18 ps off the
   loop's. With the model's lateness line moved to the loop's settled state
   (an analysis only, since the model takes its parameters from block
   decks) the same waveforms give 15.7 %. With the shared detection deck
   (benches/detect.sp, the whole top) the ring reads 10.0 ps early at code
   264, and the figure is 17.6 % at tt (signoff sim at e8cb027, schematic)
   and 8.4 % at ss (the same commit), both under the specification's 20 %.
   At ff the shared deck read the ring early at every trim code it tried
   (signoff sim at 0f22060, schematic), so no trim settled, the integer run
   started from the reset trim 32 and no trim step ran. With nine
   acquisition decisions in the deck, the sign-off run of 93afc4c
   (schematic) settled the trim at 20 at ff and gave 17.8 % at tt, 10.8 %
   at ss and 52.5 % at ff. At ff the transistors' error moved -2.6 ps in
   the first period after the step where the model's moved -54.9 ps, and
   then followed the model's slope about a period later, which at 22.8 ps
   a code is most of the difference. Whether the step reaches the TDC's
   decision an injection later on transistors than in the model was not
   traced. This third attempt leaves model_agreement missed at ff, and
   the row stays on signoff/pending.

Integer figures withheld at ff
   In the same ff run the integer code rose 9.5 LSB from its start and its
   8 spur cycles held 2 changes of sign within 3 LSB, but over the last 6
   updates the sign changed once. The 3-up-3-down limit cycle that the
   coarse DAC step at ff gives (23 ps a period a code, design review R44)
   fits 6 updates with a single change, so the correction check refused
   the run and neither the spur nor the static error was given at ff. A
   limit cycle of period 6 changes sign twice in every span of 8 updates,
   so the integer run's correction is now judged over its 8 spur cycles,
   the span over which the run is judged settled, and the fractional
   correction of the split runs keeps its 6 (689b4ad). The limit cycle
   itself comes from the DAC step at ff, which waits for its own fix.

Lock flag with the two-stage lock at tt
   With the two-stage lock the flag needs the skip readings to change sign
   twice and the code to hold still over 64 updates, so the tt fractional
   run from the presets now has the skip on and a limit of 100 periods. In
   signoff sim at e8cb027 (tt, schematic) the first stage held from about
   update 43, a skip came every 4th period from period 44 to 84, and
   locked rose at update 85, 80 updates after injection started. Every
   interval over the 11 periods after the rise held its ratio and the swap
   bit kept changing, and vreg moved 0.70 mV over the run. The bench
   printed locked = 0 there because of the ratio fault below (Ratios lost
   at the end of a correction run), and the same waveforms read with
   0f22060 give locked = 1. The run took 65.2 CPU minutes for 94 periods
   beside the ss and ff loop runs and other benches of the machine (load
   4 to 7 on 8 cores), against 30 a run. In the sign-off run of 93afc4c,
   on a machine that ran nothing else, it locked at update 85 again, held
   11 periods and took 59.0 CPU minutes, since the whole loop deck runs at
   about 1.7 CPU seconds a simulated ns at tt. A run that must show the
   64 steady updates of the second stage can't fit 30 minutes, so the row
   loop_cpu stays open.

Loop engine's DTC coefficients from the DTC deck
   The loop bench gave the loop engine g, R and o from its own DTC deck,
   which no chip knows. It now runs the twin's calibration from reset on the
   deck's steps and the ring's local tuning (20000 updates of FCW 11.25,
   seed 1, 1 ps of decision noise) and passes its g, o and R, rounded. Run
   with the compensation on, the twin walked its trim from a preset of 0
   (the detection offset is not known yet) into the rail and raised
   cal_fail, so the compensation stays off there. With the gears of 42a028b
   g and R traded against each other for some 10,000 updates before R's
   gear came down, which sets the 20000 updates.

R left at reset by two DTC words
   At FCW 11.25 the residue is 0 or 1/2, so only two DTC words are used, and
   where neither reaches the dither R never moves: at ff with the deck's d0
   of 16 the twin kept R at 89 against a deck ratio of 106.6 and took g to
   797 against 939 (loop bench at ff, 9a19ca0, twin only). Both words still
   land right, so the loop at that word is not hurt, but a later change of
   word starts from that R. Open (signoff/pending r_two_words).

Sign-off past CI's two hours on a slower host
   The sign-off run of 990eaec did not end within CI's 7200 s. On that host
   the detection deck took 18 to 20 CPU minutes a corner against 6.3 to 6.8
   in the run of 5fcf4d5, the model bench was stopped at its 30-minute
   time-out at every corner, and the tt loop bench's whole fractional run
   from the presets was still running after 90 minutes. tt now runs the
   split as ss and ff do, with the whole run kept as make loop-full. The
   model bench runs the detection deck beside the DTC, TDC and noise decks
   and the model's 19 words in 4 processes, and its time-out is 60
   minutes. On the same host, with a 2-process model study beside them,
   signoff sim model at tt took 16.2 minutes of wall time and signoff sim
   loop at tt 39 minutes (56.5 CPU minutes), with every row as before and
   power 1.895 mW from the correction run against 1.90 from the whole run.
   The first split run at tt printed no power figure, because only the
   whole run measured it, so the split run now takes the mean draw over its
   correction run from the first change of the corrected sign on.

7 Measurements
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

Bisection that never moved
   Vectors made after a run belong to that run's plot and are gone after
   the next ``tran``, so the first timing deck kept the same edge time in
   every step. Bounds now pass between runs in shell variables.

Nets that shadowed control vectors
   In benches/dev/inject_trim.sp the trim nets t0 to t5 shadowed the
   control script's vector t0 once the transient had run, and every
   ``let`` built from it failed with too many arguments. In the first
   trim_clock.sp the ring stub's tail node t5 was tied to the trim bit of
   the same name and moved x_p by 9 ps. The trim nets of both decks are
   now trim0 to trim5.

Comparison read as a redirect
   The DTC bench's count of stepping taps first compared with ``>`` inside a
   ``let``. ngspice's control language took it as an output redirect, so the
   line failed with "ambiguous output redirect" and voided the run at ss
   with bcs passives. The count now uses ``gt`` and ``and``.

Ratios lost at the end of a correction run
   With skipped periods counted into the expected ratios, the first form
   aligned the swap bits over every period from the first injection to the
   last. The last injection's period has no sampled update yet, so the
   alignment found too few periods and gave no ratios, and the split's
   transistor run at ss printed locked = 0 with every count right (signoff
   sim at e8cb027, schematic). The same form also counted a period with
   injection off as a step of the requantizer, which a restart clears, so
   the behavioural settling run at ss lost its lock verdict as well. The
   ratios now follow the injected periods as before, with a skipped period
   (inj_en high, skip_n low at the update before) added as a step between
   them. Read again from the same waveforms, both runs pass.

8 Model and its benches
-----------------------

Reference-path decks took 8 CPU minutes
   The fine DTC codes and the coarse taps in one deck took 8 CPU minutes
   for 137 ns with the default trtol and the coarse line switching in every
   period. The model bench now uses trtol=20 as the loop decks do, an 8 ns
   period for the fine codes, and the coarse line in a deck of its own with
   one edge (0.6 and 0.1 CPU minutes).

ISF came out one-signed
   The impulse sensitivity read -0.4 to -1.05 at every kick, because the
   free period was still settling by 1.6 ps a cycle where the reference line
   was fitted. The deck settles for 30 ns, and the reference period moves
   linearly from the free edges before the kicks to those after them. At ss
   the period drifted 0.77 ps over the kicks.

Failed reads taken for a sign
   One swap sample gave a TDC balance of -62 ps on falling edges and 48 ps
   of misalignment, because a tdc_q a few uV below zero was taken as a
   failed read, so every bisection step on that edge was judged wrong. A
   failed read is now a -10 V sentinel and stops the bench.

Code under injection from disturbed periods
   The grid jumps of the code-under-injection deck did not rise with the
   DAC code, because the first injection after free running moved no edge
   and the fitted lines took in the disturbed periods after each injection.
   Three injections are made at each code and judged at the last, the lines
   skip 5 ns after each injection, and the injection before must move inj_p.
   At ff the two codes still give jumps of 803 and 86 ps, so the figure
   there is not reliable.

Stop time written twice
   ngspice wrote the stop time twice in the ISF deck's output, which the
   wave reader rejects. The reader drops a last row that repeats the stop
   time, and any other repeated time still fails.

Swap misalignment from the TDC's edge mismatch
   With 8 mismatch samples at tt the swap bench gave 1.1 to 10.59 ps, and
   the sample over the 8 ps had its TDC balance 23.5 ps late on rising ring
   edges and 7.8 ps on falling ones. The TDC's sign is inverted on swapped
   cycles, so a difference of its balance between the two edges looks to
   the calibration exactly like a swap offset, and the offset coefficient
   takes it in. The misalignment follows that difference (7.1 to 7.2 ps for
   9 to 11 ps of it).

   The mismatch of each device group was then switched off in turn in sample
   3's TDC deck, with every random draw kept (scaled copies of the kit's
   models; with everything on the deck reproduced 23.5 and 7.8 ps). Of the
   14.5 ps difference the input pair set 5.8 ps, mostly through a 7.1 nm
   length mismatch, because the kit spreads the length by 2 nm whatever the
   area and that moves the current of a 0.13 um device by 0.70 %/nm. The
   cross pairs gave +1.7 and -1.4 ps, and the 8.1 ps outside the TDC came
   from the copy of ring stage 5 and its drivers (7.7 ps) and the
   multiplexer.

   The input pair is now 4 by 0.26 um (Vt spread 2.2 mV against 6.1 mV, 0.18
   %/nm). The larger pair decides sooner after the hold and moved the
   balance 11 ps early, so the hold switches and their dummy copies are 1.9
   um, which puts the balance without mismatch back at 27.9 ps at tt. The
   swap bench gives 1.1 to 5.79 ps over the 8 samples (rise-fall difference
   -6.7 to +7.5 ps). In benches/dev/tdc_timing.sp the balance moved from
   +8.0 to +13.8 ps at ss and from -3.5 to -7.1 ps at ff, and the comparator
   resolves within 1.18 ns at ss, 0.32 ns before tdc_q is read. The pair's
   gate loads the ring while tracking (ring bench fmax 783.8 to 777.4 MHz at
   tt), and the dummy hold does not copy that load, so the ring's load at
   the hold changes by roughly 3 fF a side more than before; inject_grid.sp
   was not run with it.

Model step response lagged the transistors
   At tt the loop bench gave model_error_pct 174.9 %. The tuning path is not
   slow: in the model bench's tt decks a 32 LSB DAC step under injection
   moves vbn with a time constant of about 1.7 ns, and vreg shows no step.
   The lag comes from the injection itself. Near the balance an injection
   removes all of the ring edge's error (a share of 0.9995 in the model
   bench's deck), but an edge more than about 400 ps early passes the
   multiplexer before sel rises and keeps 83 % of its error, and an edge 830
   ps late is pushed a further 0.9 of its error, because the injected edge
   then meets the ring's own opposite edge. In the stored tt loop run the
   first injection met the ring 884 ps late and left it 627 ps early, and
   the next four injections removed only 6 to 14 % of the error until the
   falling code brought the edge back. vreg was also 4.4 mV under its locked
   level there, which made the ring about 14 LSB slow.

   A model with a measured pull table (share removed against error, five
   shifted injections in the model bench's tuning deck) was tried in a
   development copy. On the stored tt run it gave 138.3 % with the table
   fitted from that run's own injections and 106.3 % with the model bench's
   table, and the model bench's figures at tt did not move (jitter 3.15 ps,
   bandwidth 0.44 MHz). The comparison starts the model from the first
   measured step (102 ps) while the transistors start 884 ps late, so the
   model was also started from 884 ps with the model bench's table, which
   gave 448.6 %, and with a recovery of vreg added (0.91 MHz a mV, fitted on
   that run) 166.6 %, because the bang-bang acquisition then takes other
   decisions and the code paths part. These are the second and third
   attempts on model_agreement. The pull is not adopted, because with it the
   logic bench's plant fails two cases: from 64 LSB off the loop locks at
   code 338 against 262 (the ring's edge stays outside the select pulse, the
   sign toggles, the gear falls to 1 LSB and the lock window fills), and in
   the relock case the code does not follow the step. Both are faults of the
   logic against a realistic injection, listed as injection_capture in
   signoff/pending.

Sign-off CPU grew with the TDC
   The sign-off run of 0a32af6 took 248.2 CPU minutes against 203.8 for
   9b7f3ea. Every deck of the model and swap benches took 15 to 50 % more
   after the TDC's input pair grew (model bench 8.9 to 12.4 minutes at tt,
   swap 4.7 to 5.5 a sample), and the fault on the jitter row reruns the
   model bench at tt, so the faults check took 612 s against 213.

TDC bisection ran once more at its balance
   The TDC deck ran an eighth transient after its seven bisection steps, only
   to read the ring's crossing at the balance, and every run went on 0.5 ns
   after tdc_q was read. Each bisection run now keeps its own crossing, the
   balance is the mean of the last crossings on either side, and a run stops
   0.1 ns after the read. Run side by side on the rails of a model bench run,
   the deck took 1.30 against 1.51 CPU minutes at tt and 1.39 against 1.52 at
   ss, and the balances moved by -0.83 and -0.17 ps (tt) and -0.15 and +0.45
   ps (ss), within one bisection window of 1.56 ps. The first two swap
   samples gave misalignments of 1.83 and 2.67 ps against 2.14 and 2.73 ps.
   The ring curve with injection (4.5 to 5.9 minutes) is not shortened,
   because its injected part is to give way to the detection offset at fixed
   codes, which is not built yet.

   The sign-off run of 1f9f7a5 then took 228.7 CPU minutes against 248.2 for
   0a32af6, the model bench 10.9 to 11.8 minutes a corner against its 12 and
   a swap sample 4.4 to 5.1 against its 6. The TDC deck's change gives about
   2 of the 19.5 minutes (12 runs of the deck). The rest is the spread
   between runs on a loaded machine, because the loop at ss took 14.5 against
   16.9 minutes with its decks unchanged.

Bisection results lost between transients
   The first version of the shorter TDC deck kept the last crossings on
   either side in ``let`` vectors, and ngspice stopped with an invalid
   expression at the balance, because each transient makes a new current
   plot and a vector made in the plot before is no longer found. The
   crossings are kept in ``set`` variables, as the bisection bounds already
   were.

ISF kicks two periods apart
   Spacing the ISF deck's kicks two ring periods apart instead of three would
   have cut its transient by a quarter, but on the rails of the tt model run
   the DC part of the ISF fell from -0.072 to -0.057 and the ring's noise at
   1 MHz moved by 1.3 dB, because the shift is then read before the kick's
   disturbance has died away. The spacing stays at three periods.

Circuit fault that moves a model row
   Two slips were tried as the circuit fault that must move a row of the
   model, each in a copy with the model bench at tt. The most significant
   fine load of the DTC with the unit count of the bit below (32 units for
   64) moved the stretch row fractional_spur from -48.9 to -35.6 dBc but
   left jitter at 2.98 ps. The DAC's binary sources at 0.5 um length instead
   of 2 um moved the lock band from 8 to 10 and the code under injection to
   -144 LSB, but the DAC gain at lock only from 268 to 244 kHz a code and the
   bandwidth from 0.44 to 0.41 MHz. Neither is kept as a fault.

   Two more DAC slips followed. The binary sources at 2 um width (four times
   the unit current) stopped the model bench when an injection moved no edge
   onto inj_p, and a crash is no catch. With width and length swapped (2/0.5
   um) the bench chose band 13 and the DAC gain fell to 146 kHz a code, so
   the jitter fell to 2.40 ps. The band is chosen for a lock code near 256,
   so more current a code only moves the lock to a slower band, and the
   relative gain at lock can at most double. Run on the model alone with the
   tt parameters, a DAC gain four times larger gave 10.2 ps and a bandwidth
   that levels off near 0.6 MHz, because the TDC's sigma grows with the
   step.

   The fault kept is in the TDC (tdc_kick_to_vss): the clock coupling
   capacitor of hold_n returned to vss like the hold capacitor beside it.
   Only hold_p then takes the clock's kick, so the comparator resolves a
   held offset, and its balance on rising and falling ring edges splits to
   -9.3 and 38.3 ps at tt with the TDC of this revision. The swapped and
   unswapped cycles settle 48 ps apart, and the model bench at tt gives
   12.13 ps rms against the 10 ps of the jitter row (12.86 ps with the
   earlier 1 um input pair).

Plant realigned the ring at any error
   The logic bench's plant put the ring's edge on the injected one whatever
   its error, so a ring outside capture looked locked. It now moves the edge
   by the share of the pull table (0.9995 near the balance, 0.17 beyond
   400 ps early, -0.9 at 830 ps late, linear between), so a ring outside
   capture runs nearly free and the TDC samples a beat. The divider's
   toggles carry their times, 3 ns after the edge that ends a count, and the
   logic bench drives divq at those times.

Edges doubled at the period boundary
   With noise on the edges, at a word just above an integer, the plant gave
   pairs of edges 1 to 3 ps apart and dropped others, because the ring's
   phase step at the start of a period could move the phase back over an
   edge already given or on over one not given yet. Edges are now numbered
   on from the last one given, and none comes before it.

Ring decks started from a static ring
   The model bench's ring decks (benches/blocks.py) started from the static
   ring's operating point and moved each segment's frequency to the
   operating point's vreg (864.3 mV at tt) with the supply gain of 1.2 %/%,
   while vreg dipped to 850 mV and recovered under the segments. The first
   segments were moved by up to 2 %. The decks now start from the corner's
   start levels, the ring rail's lines only because their coarse DTC does
   not run, and move each segment to the settled vreg of the level file
   (862.2 mV at tt), where the regulator alone holds the running ring at the
   loop's operating point. The table gives ``signoff sim`` of the model
   bench at tt before the change (commit 0da61ef) and after it (commit
   136f40c), both on the schematic. The band ends rose 0.4 to 0.7 %, so the
   code-256 estimate of band 8 came nearer 440 MHz than band 7's and the
   lock band moved from 7 to 8. The model's figures stayed within their
   limits.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - After
        - Limit
      * - Band 0 and band 15 at code 256 (MHz)
        - 696.34, 321.27
        - 699.29, 323.42
        -
      * - Band 7 at codes 64 and 448 (MHz)
        - 382.02, 487.29
        - 383.00, 491.27
        -
      * - Band 8 at codes 64 and 448 (MHz)
        - 361.32, 462.54
        - 359.56, 464.95
        -
      * - Lock band, DAC gain there (kHz)
        - 7, 268.3
        - 8, 279.3
        -
      * - Free-running and injected code at 440 MHz
        - 257.2, 205.3
        - 337.0, 296.9
        -
      * - vreg at the lock point (mV)
        - 853.0
        - 863.8
        -
      * - jitter_ps
        - 2.205
        - 2.277
        - at most 10
      * - lock_us
        - 1.15
        - 1.15
        - at most 25
      * - bandwidth_mhz
        - 0.5055
        - 0.6632
        - at most 1
      * - frac_spur_dbc
        - -50.05
        - -45.83
        - at most -40

Injected jump read after an unseen injection
   With the start levels in the model bench's ring decks, the bench stopped
   at ff (signoff sim at 9ce912c): the second injection at the lower code
   came just after a ring edge of its own and moved no edge onto inj_p, and
   the jump was only ever read at the last injection of each code, after
   the one before it. The ring's phase at the injections had moved because
   vreg now starts at its running level. Each code's jump is now read at its
   last injection whose previous one, at the same code, moved inj_p. At tt
   and ss the first choice still applies, so their figures are unchanged;
   at ff the bench ran (signoff sim at 26f55b9, jitter 4.60 ps rms, an
   estimate, bandwidth 0.58 MHz, fractional spur -48.1 dBc).

Detection offset read at one code
   The model bench finds the detection offset in its curve deck. After
   four injections at the low code the deck picks a middle code from the
   low code's error and the free ring's drift a DAC step, and bisects the
   trim there, one injection a read, because the trim moves ref_clk alone
   and leaves the ring's error and the output grid in place. The grid jump
   at that code, with the trim code at which tdc_q changes and the trim step
   read on ref_clk in the DTC deck, gives the offset at trim code 0. In the
   first version the first read came at the first injection after the code
   change, whose error was -14.3 ps against +2.9 to +7.1 ps at the later
   reads (signoff sim at cdb104e, tt), so the first step of the bisection
   could go the wrong way. Two injections now settle the middle code before
   the first read. Three runs at tt put the trim code of zero jump at 35.95,
   36.65 and 38.30 (cdb104e, d4cf354, 1966c60), from middle codes 294, 291
   and 290 whose tdc_q changed at trim codes 37, 49 and 53. Between the
   first and the last the grid jump moved 54.4 ps over 16 codes, so the
   decision moves about 3.4 ps a code against the 3.99 ps read on ref_clk,
   and the zero code depends by about a code on how far the middle code
   lies from balance.

Middle code picked before capture
   At ss (signoff sim at d4cf354) the ring at the low code was captured only
   by the third injection, whose error of -42 ps was still the capture's,
   not the steady drift of about +200 ps a period. The deck took the middle
   code 14 LSB below the low code instead of about 30 above, the ring ran
   290 ps late there, and tdc_q read late at every trim code up to 62. The
   low code now has four injections and the middle code is picked at the
   fourth.

TDC balance outside the path deck's bisection at ss
   With the trim at 32 the model bench's tdc deck stopped at ss (signoff
   sim at 1966c60): its bisection of 200 ps around the aligned point saw
   tdc_q on one side only, for both edges. It bisects 400 ps in 8 steps now,
   which keeps the 1.6 ps window.

Middle code out of the trim's reach at ff
   At ff (signoff sim at 46d8883) the ring at the low code 246 was captured
   at the fourth injection with an error of +111 ps, and the drift a DAC
   step taken from the free ring at codes 64 and 448 put the middle code
   only 3 LSB higher. The ring there ran 142 ps late a period, and tdc_q
   read late at every trim code up to 62, so the bench stopped without a
   detection offset. The injected ring's drift changed far less from code
   246 to 249 than the free ring's mean slope over the DAC range. The
   errors at the four low-code injections were -1278, -571, -303 and +88 ps,
   read from the stored waves, so the fourth was still the capture's, and
   at the middle code the error settled at about +120 ps. The low code now has six injections and the middle code is
   picked at the sixth. At ff the middle code then came out at 253, the
   trim bisection found its change and the bench gave a detection offset of
   +9.8 ps at trim 0, a trim step of 2.89 ps and a code of zero jump of 15.7
   (signoff sim of the model bench at 8723dea with the six low-code
   injections of fbaf68c, schematic, 13.4 CPU minutes). At tt the same run gave -83.6 ps, 3.99 ps and 39.3.

Skipped period runs fast
   One skipped period at the middle code moves the ring's edge at the next
   injection -22.4, -31.4 and -29.0 ps (middle codes 294, 291 and 290, at
   cdb104e, d4cf354 and 1966c60) from twice the drift of an injected period
   at tt, and -18.8 ps at ss (791ef5e), against 5 ps in the static-error
   budget. It grows with the drift at the middle code (4, 49 and 59 ps a
   period at tt). The output periods after the skipped reference edge run 3
   to 12 ps short of the steady period for five periods, much as after an
   injection, because ref_clk still closes the TDC's hold on ring_p. With
   the measured figure the model settles the trim 5 to 8 codes above the
   code of zero jump and leaves -18.8 to -29.6 ps at out at FCW 11 at tt and
   -18.9 ps at ss, against 15 ps. At ss the code of zero jump is 58.4 and
   the trim settles at 62.2, one code from its rail. Not fixed. The tracking
   loop uses the decision at the skipped edge, so the hold there can't
   simply be left out.

Middle code read over three free periods
   The sign-off run of fbaf68c stopped the model bench at tt, ss and ff in
   its curve deck, because the middle code's read of the free ring took
   three periods inside a 9 ns window, and with the regenerated start
   levels the slow code's first edge came late enough (62.57 against
   61.15 ns at tt) that the fourth edge fell outside it. The read takes
   one period now, which fits up to 4.5 ns. The branch that wrote it had
   run with the earlier start levels only.

Fine ramp's noise deck after the crossing fix
   The sign-off run of 44dd924 stopped the model bench at every corner and
   every swap sample with "dtc_fine_mux lacks its fine ramp devices". The
   noise deck copied the fine pmos, its series rppd and their wire loads
   out of the cell, and the crossing fix had removed the rppd, so the
   branches that changed the cell and the bench were each run against the
   other's older files. The deck now takes the resistor only where the
   cell has one. The model bench at tt then ran through (signoff sim at
   0b37b67).

Detection deck at ff
   In the same run the loop bench stopped at ff, because the detection
   deck's lateness read found no injected edge at inj_p inside sel at the
   fourth injection, and both the read's failed measures and the missing
   edge ended the bench. The deck already checks each measure before use,
   so the read's measures may now fail, and a detection deck or trim-step
   run that can't be read leaves the lock and correction runs standing:
   the integer run then starts from the logic's reset trim and the
   settling run's code, and the bench says so in a note.

Lock time judged at the first rise of locked
   lock_us was the first rise of locked at the exact preset code over 8
   noise seeds, so a flag raised while the code was still far from its
   balance counted as lock, and no preset error was tried (design review
   R38 and R44). It is now the worst of 40 runs from the release of reset.
   The preset code is moved by 1.3 % of the lock frequency over the DAC
   gain of the lock band (22, 43 and 14 LSB at tt, ss and ff), fast and
   slow, and each preset runs at 20 start errors spread over one ring
   period, with fixed seeds and 2,400 updates a run. A run is locked from
   the update on which locked stays high to the end of the run with the DAC
   code within 8 LSB of its settled code, the mean over the last 400
   updates. A lock inside those updates, or none, gives an infinite time.
   cold_start_us takes the same criterion.

   Run this way on the parameters that the model bench measured at
   ce6725f (schematic), the single-stage lock detector of 514de72 gave a
   held lock after 8.7 us at tt and 34.8 us at ss, and at ff one run never
   locked, against 1.15 us from the first rise at every corner (model). The
   flag rose 45 to 109 updates after reset with the code up to 40 LSB from
   where it settled, in 3, 40 and 2 of the 40 runs at tt, ss and ff. At ss
   every run rose early because the compensation then walked the trim from
   its tt preset of 31 to about 58, a quarter code every 16 periods, and
   each whole code fed about one LSB into the integrator, so the code
   drifted 20 LSB over 35 us after lock. With the two-stage lock (merged
   at ce6725f) no flag rose with the code more than 8 LSB off, and lock_us
   came to 6.5, 8.7 and 3.9 us at tt, ss and ff, the worst from the fast
   preset at phase 7, the slow preset at phase 10 and the fast preset at
   phase 9, 259, 347 and 155 updates after reset, with the code 1.5, -3.0
   and 1.0 LSB from its settled value (signoff sim of the model bench at
   ce6725f, schematic parameters, model). The ff alias entered under the
   logic did not come up at these 40 seeds.
Two decks for one detection offset
   The model bench bisected the trim in its curve deck, the ring deck with
   a kit buffer in place of dtc_coarse, at a middle code picked from the
   capture of a lower code. The loop bench ran a deck of its own, the top
   less dtc_coarse and its gate, injected by a 4 ns pulse from a kit buffer
   on the regulated level. At tt they put the code of zero jump at 41.7
   (model bench at 0b37b67) and 38.8 (loop bench, sign-off run of 44dd924),
   and the loop bench's deck held the ring 22 ps late where the loop ran it
   4 ps late. Both benches now run benches/detect.sp, filled in and read by
   benches/detect.py. It holds the whole top with the loop's start levels,
   its reference buffer and its codes path (2 kohm from each code source,
   inj_en through the gate that carries the start-up kick), in integer mode
   at fine code D0. From the free-running code of the integer word the DAC
   code moves against tdc_q at trim 32 with the logic's gear (8 LSB, halved
   at every change of tdc_q), nine decisions one every second period.
   The trim is then bisected for the change of tdc_q and held there for
   three injections, whose middle one gives the grid jump at out. One
   period is skipped for the model bench's skipped-period figure, and last
   the code steps by 6 for the injected ring's gain. The model bench takes
   its detection offset, code of zero jump and code under injection from
   it, and its curve deck runs the ring free only. The table gives the
   model bench's runs of the deck with seven decisions (signoff sim at
   cc2ba5f, schematic, CPU on a machine loaded with about six other ngspice
   runs); the model bench was not run again with nine. The detection
   offset is at trim code 0 and less the TDC's own balance on a rising
   edge, which the plant adds.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - Lock band, start code, code found
        - 8, 276, 265
        - 3, 349, 341
        - 15, 263, 255
      * - Trim code where tdc_q changes
        - 29.5
        - 28.5
        - 54.5
      * - Grid jump there (ps)
        - +25.1
        - +114.5
        - -86.1
      * - Injected ring's step a code (ps)
        - 11.6
        - 5.4
        - 23.1
      * - Detection offset (ps)
        - -68.8
        - -125.4
        - -21.3
      * - Trim step on ref_clk (ps)
        - 3.98
        - 5.22
        - 2.89
      * - Trim code of zero jump
        - 35.8
        - 50.4
        - 24.7
      * - Skipped period's own disturbance (ps)
        - -2.4
        - +24.9
        - -8.5
      * - Code under injection less free code (LSB)
        - -10.8
        - -25.0
        - -3.2
      * - CPU of the deck, of the bench (min)
        - 12.8, 20.6
        - 9.9, 16.7
        - 10.8, 17.2

Skipped period at ss
   With the shared deck the model bench gives a skipped period's own
   disturbance of +24.9 ps at ss and leaves +23.8 ps of static error at
   out there (trim settled at 45.7 against a code of zero jump of 50.4),
   against the 15 ps budget; tt and ff give -2.4 and -8.5 ps of
   disturbance and -3.5 and -7.4 ps of static error (signoff sim at
   cc2ba5f, schematic). At ss the deck's code lies where the grid jumps
   114.5 ps, 21 LSB from the code of zero jump, and the figure takes the
   drift over the skipped period as twice that of an injected period
   there. Whether the injection's own transient at that distance from
   zero jump enters the figure was not run. Not fixed.

Seven decisions short at ff
   The loop bench at ff (signoff sim at cc2ba5f, band 14, from code 224)
   read early at 224 and 216, the second while the ring still ran ahead of
   sel, then late at 208, 212, 216, 220 and 224, and ended its seven
   decisions at 228 with the step still 4 LSB. The development run of the
   bisecting deck had put the change of tdc_q at trim 32 just above 223,
   and at 228 tdc_q read early at every trim code down to 0, so the bench
   gave no settled trim (detection deck 14.9 CPU minutes, run stopped after
   it). The deck now takes nine decisions at a cost of four periods; with
   the ring early at 228 and 226 they end at 224.

   Run again with nine (signoff sim of the loop bench at cb1c3ef, ff,
   schematic, 78.1 CPU minutes on a loaded machine) the deck read early at
   228 and 226, ended at 224, and found the change of tdc_q between trim
   codes 30 and 31 with a grid jump of -35.5 ps, an injected step of 25.1
   ps a code and 15.0 CPU minutes. The detection offset at trim 0 is
   -51.3 ps, the twin settled the trim at 21, and the integer run from it
   settled with a static error of -7.1 ps and a reference spur of -39.84
   dBc (-31.8 ps and -35.54 dBc from the reset trim at b5d1773). The
   trim-step run gave no model_error_pct: its ring ran ahead of sel from
   its fifth injection, so inj_p had no injected edge there.

Injected edge lost at ff
   The loop bench's detection deck of 514de72, rerun at ff for seven
   periods from code 224 (development run, schematic), showed no injection
   at all. The ring starts from the running ring of the start levels with a
   phase of its own, and its edge came 1.06 ns ahead of sel in the first
   period. At the free-running code it drifted only 40 to 410 ps a period
   later (0.65, 0.54, 0.47, 0.42 and 0.37 ns ahead in the next periods), so
   inj_p was already high whenever sel rose and every injection passed
   unseen. The deck read the ring's lateness from the injected edge at the
   fourth injection, found none, and kept its code. The shared deck moves
   the code against tdc_q, as the logic does, and tdc_q reads a ring that
   runs ahead as early. At ff it passed the first four injections unseen
   in the same way, its first decision moved the code 16 LSB down, and the
   ring was captured from the fifth injection on.

Code moved at every read
   The first version of the shared deck moved the code at every read with
   the logic's gear (8 LSB, halved at each change of tdc_q). A code changed
   at a read sets only about half of the next period's drift, so at ff
   tdc_q read early at 224, 216 and 208 and late at 200 to 212, and after
   eight reads the step was still 4 LSB, twice the trim's reach at ff
   (development run, killed). Each decision is now followed by a period
   that is not read.

Bisected code stranded by unseen injections
   The next version bisected the code, halving the step at every decision
   from 16 LSB. In the model bench at ff (signoff sim at 657eecb, band 15,
   from code 263) the ring ran ahead of sel for the first five periods, so
   tdc_q read early at 263 and also at 247, where the ring was slow. The
   bisection could then rise only to 254, ended at 246, where the captured
   ring ran 280 ps late, and tdc_q read late at every trim code, so the
   bench stopped. The code now moves with the logic's gear, whose step
   halves only at a change of tdc_q, so reads taken before capture cost
   one decision each and are walked back.

Free-running code from a straight line
   The model bench's first run of the shared deck at tt started from code
   310, the free-running code at 440 MHz on a straight line through the
   lock band's three codes, while the segments put it at 276. tdc_q read
   early down to code 279, where the bisection ends, and at every trim
   code, so the bench stopped. The free-running code now follows the
   band's segments, as the plant's tuning does, and the code under
   injection with it.

9 Corner crossings
------------------

The block benches were run once outside CI at slow-cold (ss devices, 1.14
V, -40 C), fast-hot at low supply (ff devices, 1.14 V, 125 C) and with the
passives against the transistors (ss devices with bcs resistors and
capacitors at 1.14 V and 125 C, ff devices with wcs passives at 1.26 V and
-40 C), from the development configuration benches/dev/crossings.toml and
plain ngspice for the regulator, bias and TDC decks. The figures are from
the schematic with the cells of commit 364a58b and, in the ring runs, the
TDC with its dummy hold (the slow-cold ring also with the tap_n dummy). The table gives the figures that the locked rows
name.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow-cold
     - fast-hot
     - ss, bcs
     - ff, wcs
   * - Ring lowest frequency (MHz)
     - at most 400
     - 131.3
     - 384.0
     - 251.8
     - 208.4
   * - Ring highest frequency (MHz)
     - at least 500
     - 483.9, missed
     - 944.7
     - 603.5
     - 931.4
   * - Band overlap (%)
     - at least 5
     - 39.9
     - 13.1
     - 7.70
     - 52.4
   * - Fine DTC step (ps)
     - at most 4 at ss
     - 3.34
     - 1.30
     - 1.89
     - 1.89
   * - DTC range (ns)
     - at least 1.4
     - 5.70
     - 2.18
     - taps 14 and 15 lost
     - 2.15
   * - Divider ratios wrong at 625 MHz
     - 0
     - 0
     - 0
     - 0
     - 0

The failures are entered above under their blocks (top band short at
slow-cold, taps 14 and 15 lost with bcs passives, fine span short with bcs
passives, TDC balance late at slow-cold) and stand on signoff/pending. The
ring bench itself stalled at slow-cold. Its operating point left the bias
core unstarted with vreg at 0.17 V, and the bench's balancing resistor then
held the regulator there. The bias alone starts in 1.9 us from a supply
ramp, so the crossing ran from a copy of the deck with ``.ic`` on the bias
core and both regulator outputs (benches/dev/crossings_ring.sp). The
regulator at slow-cold and fast-hot kept a phase margin of 46 to 61 degrees
over 0.1 to 4 mA, rejected 29 to 32 dB at 10 MHz and started in 12.3 to
13.8 us. Not run: the regulator and bias decks with mixed passives, the TDC
timing deck with mixed passives, and the loop at any crossing.

The crossings were run again with the flatter bias, the DTC's end latch and
the fine pmos without its rppd, and the locked corners with them. Every
figure is from the schematic under ``signoff sim``, the crossings from
benches/dev/crossings.toml, whose rows now hold the locked limits that the
block benches print and the range ends with 3 % margin, and the locked
corners from signoff/squedge.toml. The cells are those of commit a0bff96.
The DTC runs use the bench of commit 52bd28a, which adds the tap count and
the last tap's rest. The ss ring run used the cells of a0bff96 with the
earlier fine branch, which the ring bench holds static. The table gives the
figures that the rows judge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - slow-cold
     - fast-hot
     - ss, bcs
     - ff, wcs
   * - Ring lowest frequency (MHz)
     - at most 400 (388 at fast-hot)
     - 246.6
     - 200.6
     - 300.8
     - stalled
     - 380.0
     - 248.8
     - not run
   * - Ring highest frequency (MHz)
     - at least 500 (515 at slow-cold)
     - 787.1
     - 572.5
     - 1056.2
     - stalled
     - 923.6
     - 594.4
     - not run
   * - Band overlap (%)
     - at least 5
     - 31.9
     - 12.5
     - 56.5
     - stalled
     - 13.7
     - 8.13
     - not run
   * - Fine DTC step (ps)
     - at most 4
     - 2.05
     - 3.16
     - 1.23
     - 4.58, missed
     - 1.24
     - 2.56
     - 1.50
   * - Fine span over coarse step
     - at least 1.15
     - 1.45
     - 1.61
     - 1.24
     - 1.65
     - 1.17
     - 1.32
     - 1.50
   * - Coarse step (ps)
     - -
     - 179.9
     - 248.8
     - 125.9
     - 351.4
     - 134.2
     - 246.2
     - 127.1
   * - Taps 1 to 15 stepping
     - 15
     - 15
     - 15
     - 15
     - 15
     - 15
     - 15
     - 15
   * - Last tap at rest (ns)
     - at most 8
     - 4.43
     - 6.15
     - 3.10
     - 8.61, missed
     - 3.33
     - 6.07
     - 3.13
   * - Last tap and fine node at rest (ns)
     - -
     - 6.02
     - 8.44
     - 4.18
     - 11.90
     - 4.47
     - 8.27
     - 4.25
   * - DTC range (ns)
     - at least 1.4
     - 2.96
     - 4.14
     - 2.05
     - 5.86
     - 2.17
     - 4.02
     - 2.10

Against the sign-off run of 1f9f7a5 the ring moved by +3.3 % at its bottom
(238.7 to 246.6 MHz) and +1.2 % at its top (777.4 to 787.1 MHz) at tt, by
-1.7 % (204.1 to 200.6 MHz) and -0.6 % (575.7 to 572.5 MHz) at ss, and by
+8.9 % (276.1 to 300.8 MHz) and +3.8 % (1017.4 to 1056.2 MHz) at ff, with
the band overlap at 31.9, 12.5 and 56.5 % (34.4, 11.5 and 63.5 % before).
The DTC's fine step went from 1.91 to 2.05 ps at tt, from 2.52 to 3.16 ps at
ss and from 1.39 to 1.23 ps at ff, and its range from 2.95 to 2.96 ns, 4.05
to 4.14 ns and 2.07 to 2.05 ns. The fine step at ss is 3.16 ps, inside the
locked 4 ps but over the 3 ps of the block's budget, and the fine span at
fast-hot is 1.17 coarse steps, 2 % over its limit. The peak INL is 8.8 ps at
ss and 8.1 ps with ss devices and bcs passives, against the 4.7 ps of static
bow held with the rppd (section 5). The fine node comes to rest 2.3 ns after
the last tap at ss, through the select tree, and so after 8 ns, but before
the codes change at 12.5 ns.

Two rows miss at slow-cold. There the coarse step is 351 ps, so the fine
step grows with it to 4.58 ps against the 4 ps that the locked row sets at
ss, and the last tap comes to rest at 8.61 ns, because the three stages
past tap15 and the latch hold the line for about 5.4 coarse steps after
tap15 rises (1.43 ns with ss devices and bcs passives in a short deck with
ideal rails). The
fine node rests at 11.9 ns, 0.6 ns before the codes change. Not fixed:
fewer stages past tap15 would bring the taps' rest under 8 ns but shorten
the fine edge's margin at every corner, and the fine step at slow-cold
needs a span that tracks the coarse step less than the transistors do.

Ring bench still stalled at slow-cold
   With the flatter bias the ring bench's operating point again ended with
   the bias core off (su 0.49 V, vreg 0.17 V), and every segment then failed
   to find an edge. Gmin and source stepping with 100 steps each failed as
   before (4.6 CPU minutes). A pseudo-transient of 4 us, and others of 0.1
   to 20 us with the ring held still by its kick nmos and with a supply
   ramp, stopped with a time step too small. The seeded copy
   benches/dev/crossings_ring.sp also stalled, with vreg at 0.21 V, because
   its ``.ic`` values did not hold the bias core through the transient
   operating point. Not fixed, so the top band at slow-cold has no ring
   bench figure. benches/dev/ring_vreg.sp (section 3) gives 485.3 MHz there.

10 Kit path
-----------

Kit path fixed in the decks
   The sign-off decks, the development decks and their corner libraries read
   the kit from /opt/pdk, and the command benches, the behavioural driver and
   tables/gmid.py fell back to /opt/pdk when PDK_ROOT was unset, so a machine
   whose kit lies elsewhere ran on another kit or stopped on a missing file.
   The sign-off decks and the two crossing decks of benches/dev/crossings.toml
   now include no kit file, because signoff drops a deck's own include of the
   standard cells and copies each kit cell that the deck instantiates into the
   run's cells.spice. The other development decks and the corner libraries
   name the kit as ``"$PDK_ROOT/ihp-sg13g2/..."``, which ngspice 45 expands
   from the environment. The quotes are needed inside a ``.lib`` section,
   where an unquoted path of this form was not loaded and the deck stopped on
   an unknown sg13_lv_nmos. The Python benches and scripts take the kit from
   squedge/kit.py, which raises when PDK_ROOT is unset or holds no ihp-sg13g2.

Standard cells defined twice
   With the kit's standard-cell netlist in the ``[spice]`` include of
   signoff/squedge.toml, signoff wrote it into the header of every run. In the
   divider run at tt it came ahead of cells.spice, which still held
   sg13g2_inv_1 and sg13g2_buf_1, and ngspice warned that both were redefined
   and ignored. A command bench that only copied ``$SIGNOFF_HEADER`` found the
   same line there, where blocks.py and loop.py include the netlist
   themselves. The netlist is therefore left out of ``[spice]`` include. A
   loop deck head built under signoff by benches/loop.py then defines
   sg13g2_buf_2 once, from the kit under PDK_ROOT. This is the command's
   intended use and not a fault of it: its include key is for model files,
   and it copies each kit cell that a deck uses into cells.spice itself, so
   nothing is left unmet and the pending row that listed it was removed.

An unset PDK_ROOT does not stop a run under signoff, which then reads its
own kit at /opt/pdk and passes PDK_ROOT=/opt/pdk to the command benches, so
one run sees one kit. The runs below were made with the sources of commit
24e7caa (schematic, tt). A link is PDK_ROOT=/tmp/kitlink/pdk, a symbolic
link to the kit placed in another folder, and a folder without a kit is
PDK_ROOT=/tmp/kt.

.. list-table::
   :header-rows: 1

   * - Run
     - PDK_ROOT
     - Result
   * - signoff sim divider
     - link
     - wrong_ratios 0, divq_ok 1, restart_ok 1, 0.0381 mW, equal to the run
       on /opt/pdk, no warning, 3.3 CPU minutes
   * - signoff sim ring
     - link
     - fmin 238.74 MHz, fmax 777.43 MHz, overlap 34.4 %, 5.3 CPU minutes
   * - benches/dev/tdc_offset.sp in plain ngspice
     - link
     - kit loaded, 3.1 CPU minutes
   * - python3 -m pytest -q tests
     - link, and unset
     - 406 passed in both, since no test needs the kit
   * - signoff sim divider
     - unset
     - runs on /opt/pdk with the same figures
   * - benches/dev/tdc_offset.sp in plain ngspice
     - unset
     - ``Cannot read environmental variable PDK_ROOT``, exit 1
   * - benches/dev/tdc_offset.sp in plain ngspice
     - folder without a kit
     - ``Could not find include file $PDK_ROOT/ihp-sg13g2/...``, exit 1
   * - benches/loop.py, model.py, swap.py, dev/run_behavioural.py and
       tables/gmid.py
     - unset
     - ``PDK_ROOT is not set; it must name the folder that holds
       ihp-sg13g2``, exit 1
   * - the same five
     - folder without a kit
     - ``PDK_ROOT=/tmp/kt holds no ihp-sg13g2 kit``, exit 1

benches/dev/tdc_offset.sp gives both offsets as -126.8 ps with a failed
clock-to-q measure, through the link and also as the previous deck on
/opt/pdk. The deck dates from the first TDC and was not brought up to the
current cell.
