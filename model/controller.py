# ==============================================================================
# controller.py   bit-exact twin of the Squedge controller
# ==============================================================================
from dataclasses import dataclass

# ------------------------------------------------------------------------------
# Register addresses
# ------------------------------------------------------------------------------
CONTROL    = 0     # [0] enable, [1] start from presets, [2] calibrate, [3] hold the gear at 1 LSB
FCW_LOW    = 1     # fcw[15:0], staged until FCW_HIGH is written
FCW_HIGH   = 2     # fcw[19:16]; a write commits the word and restarts
PRESET     = 3     # [8:0] dac, [12:9] band
WAIT       = 4     # updates from reset release to the first search
LOCK       = 5     # [7:0] sign window, [15:8] sign changes
SEARCH     = 6     # [8:0] code under injection below free running, [15:12] log2 window
DTC        = 7     # [7:0] d0, [14:8] R, live
GAIN       = 8     # [9:0] g, live
OFFSET     = 9     # [7:0] o, two's complement, live
STEP       = 10    # [3:0] g step, [7:4] o step, in 2^-6 of a code; [9:8] trim step, 1/4 >> n code;
                   # [13:10] skip period of the second lock stage (0 off)
TIMEOUT    = 11    # updates of acquisition before a new search
RESTART    = 12    # [9:0] updates with injection off after a loss of lock
STATUS     = 13    # read: [2:0] state, [3] locked, [4] cal_fail, [6:5] failures, [10:7] band
TRIM       = 13    # write only: [7:0] feed, 2^-5 DAC LSB a trim code; [13:8] trim preset
CODE       = 14    # read: [8:0] dac; write: SLOPE
SLOPE      = 14    # write only: DAC codes per unit of FCW in the lock band, in 2^-6 of a code
LOCK_COUNT = 15    # [7:0] count window of the lock, [15:8] skip period (0 off)

STATES = ("wait", "search", "acquire", "track", "calibrate")
S_WAIT, S_SEARCH, S_ACQUIRE, S_TRACK, S_CALIBRATE = range(5)

# Register values after reset
RESET_VALUES = {
    CONTROL:    0b101,
    FCW_LOW:    0x4000,
    FCW_HIGH:   0xb,
    PRESET:     (8 << 9) | 256,
    WAIT:       16,
    LOCK:       (8 << 8) | 32,
    SEARCH:     (11 << 12) | 0,
    DTC:        (88 << 8) | 64,
    GAIN:       496,
    OFFSET:     0,
    STEP:       4 << 10 | 0x44,
    TIMEOUT:    1024,
    RESTART:    2,
    LOCK_COUNT: 16 << 8 | 32,
}
SLOPE_RESET = 222 << 6
TRIM_RESET  = 32 << 8 | 14

# ------------------------------------------------------------------------------
# Constants of the RTL
# ------------------------------------------------------------------------------
START        = 4        # squedge_logic: updates after hold before injection
GEAR_RESTART = 2        # LSB a cycle after a carried code
SETTLE       = 8        # band_search
LSB_GAIN     = 13
LOW_END      = 32
HIGH_END     = 479
DWELL        = 63       # sequencer
PIN_LENGTH   = 63
PIN_LOW      = 4
PIN_HIGH     = 507
LAST_FAILURE = 2
CARRY_LOW    = 32
CARRY_HIGH   = 479
STUCK_LENGTH = 64       # lock_detector
LOSS_EDGES   = 32
STEADY_BLOCK = 16       # four blocks of 16 updates
STEADY_SPAN  = 4
WAIT_WINDOWS = 16       # lock windows the second stage waits for the calibration at most
RAIL_LENGTH  = 4095     # lms_calibration
G_DEAD_ZONE  = 0x8000   # change of u that moves g, half a half period
R_ZONE       = 0x4000   # change of u below which the dither borrows and R moves, 1/4
R_CRAWL      = 0x1000   # change of u below which R moves before g's gear is ready
R_LOW        = 64
R_BITS       = 8        # fractional bits of R
R_HIGH       = 127
GEARS        = (9, 4, 6) # g, o and R: first shift of the step
REVERSE_FLOOR = 5       # g's shift halves at each reversal down to this one
READY_SHIFT  = 5        # g's gear shift at which the second lock stage may start
GEAR_BLOCK   = 16       # moves of a coefficient a gear block
LFSR_TAPS    = (14, 13) # requantizer dither, x^15 + x^14 + 1
FULL_SCALE   = 0x3fff   # tracking_filter
BOOST_RUN    = 12
RECAPTURE_STEP = 16
BOOST_FIRST  = 6        # 2^6 level steps, 2 LSB
T_TOP        = 0xfff    # offset_compensation, 6 fractional bits
QUARTER      = 16
WHOLE        = 64
RAIL_READS   = 4


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def restart_gear(lsb):
    return 0 if lsb >= 8 else 1 if lsb >= 4 else 2 if lsb >= 2 else 3


@dataclass
class Outputs:
    band: int
    dac: int
    dtc_coarse: int
    dtc_fine: int
    swap: int
    mc: int
    inj_en: int
    en: int
    locked: int
    cal_fail: int
    state: str
    u: float
    g: int
    o: int
    rdata: int
    skip_n: int = 1
    trim: int = 0


class Controller:
    """squedge_logic, one falling edge of ref_in per step() from the release of rst_n.

    The first two steps pass the reset synchroniser, as in the RTL. Register
    writes (write) and the read address (select) are taken at the next step.
    registers sets values as if written before the first step, in address
    order. squedge_logic ties the core's alt low, so the twin has no alt.
    """

    def __init__(self, registers=None, gear_restart=GEAR_RESTART):
        self.first_gear = restart_gear(gear_restart)
        self.reset_sync = 0
        self.address, self.wdata, self.we = 0, 0, 0
        self._reset()
        for address, value in sorted((registers or {}).items()):
            self._write_register(address, value)
            if address == GAIN:
                self.g_level = (value & 0x3ff) << 6
            elif address == DTC:
                self.r_level = (value >> 8 & 0x7f) << R_BITS
            elif address == OFFSET:
                self.o_level = signed(value, 8) << 6

    # --------------------------------------------------------------------------
    # Reset values
    # --------------------------------------------------------------------------
    def _reset(self):
        # registers
        self.enable, self.use_presets, self.calibrate, self.gear_hold = 1, 0, 1, 0
        self.fcw_staged, self.fcw = 0x4000, 0xb4000
        self.preset_dac, self.preset_band = 256, 8
        self.wait_length, self.sign_window, self.changes, self.count_window = 16, 32, 8, 32
        self.search_offset, self.search_shift = 0, 11
        self.d0 = 64
        self.g_step, self.o_step = 4, 4
        self.timeout, self.restart = 1024, 2
        self.slope = SLOPE_RESET
        self.skip_period, self.trim_shift, self.walk_period = 16, 0, 4
        self.trim_preset, self.trim_feed = TRIM_RESET >> 8, TRIM_RESET & 0xff
        self.rdata = 0

        # sequencer
        self.state, self.en = S_WAIT, 0
        self.wait_count = self.timeout_count = self.dwell_count = self.pin_count = 0
        self.failures, self.held = 0, 0
        self.search_fixed, self.search_band_first = 0, 0
        self.band, self.code = 8, 256

        # band search
        self.search_sync, self.armed = 0, 0
        self.dac_phase, self.moved, self.position = 0, 0, 3
        self.search_band, self.search_code = 0b1000, 256
        self.cycle = self.count = 0
        self.done = 0

        # core sequence, carry and sign
        self.core_wait, self.restarting, self.inj_en = 0, 0, 0
        self.carried, self.carrying, self.recapture = 0, 0, 0
        self.corr_sign, self.s_applied, self.u_applied, self.borrowed_applied = 0, 0, 0, 0
        self.sign_skipped = 0

        # offset compensation
        self.t_level, self.phase, self.after_skip, self.skip_n, self.trim_rail = 32 << 6 | 32, 0, 0, 1, 0
        self.rail_reads = 0

        # requantizer
        self.u_ahead, self.s_ahead = 0, 0
        self.dtc_coarse, self.dtc_fine, self.swap, self.residue, self.mc = 0, 0, 0, 0, 7
        self.borrowed, self.lfsr = 0, 1

        # tracking filter
        self.level, self.gear, self.filter_last_sign, self.filter_last_valid = 0, 0, 0, 0
        self.filter_run, self.boost = 0, 0

        # lock detector
        self.lock_sync, self.holdoff = 0, 3
        self.rise_sync, self.last_toggle, self.toggle_valid, self.placed, self.displaced = 0, 0, 0, 1, 0
        self.toggle_armed = 0
        self.fast = 0
        self.lock_last_sign, self.lock_last_valid, self.run_length = 0, 0, 0
        self.sign_cycle = self.change_count = self.sign_good = 0
        self.count_cycle = self.edge_count = self.count_good = 0
        self.loss_cycle = self.loss_edges = 0
        self.locked = 0
        self.checking, self.read_last, self.read_valid, self.read_changes = 0, 0, 0, 0
        self.walked, self.waits = 0, 0
        self.block_position, self.blocks, self.block_low, self.block_high = 0, 0, 0, 0
        self.past_low, self.past_high = [0] * 4, [0] * 4

        # calibration
        self.g_level, self.o_level, self.rail_count, self.cal_fail = 496 << 6, 0, 0, 0
        self.r_level = 88 << R_BITS
        self.s_last, self.u_last, self.borrowed_last = 0, 0, 0
        self.g_shift, self.o_shift, self.r_shift = GEARS
        self.gear_count, self.g_net, self.g_moves, self.r_net, self.r_moves = 0, 0, 0, 0, 0
        self.g_last_down, self.g_last_valid = 0, 0

    # --------------------------------------------------------------------------
    # Register port
    # --------------------------------------------------------------------------
    def write(self, address, value):
        self.address, self.wdata, self.we = address & 0xf, value & 0xffff, 1

    def select(self, address):
        self.address = address & 0xf

    def _write_register(self, address, value):
        if address == CONTROL:
            self.enable, self.use_presets, self.calibrate = value & 1, value >> 1 & 1, value >> 2 & 1
            self.gear_hold = value >> 3 & 1
        elif address == FCW_LOW:
            self.fcw_staged = value & 0xffff
        elif address == FCW_HIGH:
            self.fcw = (value & 0xf) << 16 | self.fcw_staged
        elif address == PRESET:
            self.preset_dac, self.preset_band = value & 0x1ff, value >> 9 & 0xf
        elif address == WAIT:
            self.wait_length = value & 0xffff
        elif address == LOCK:
            self.sign_window, self.changes = value & 0xff, value >> 8 & 0xff
        elif address == SEARCH:
            self.search_offset, self.search_shift = value & 0x1ff, value >> 12 & 0xf
        elif address == DTC:
            self.d0 = value & 0xff
        elif address == STEP:
            self.g_step, self.o_step, self.trim_shift = value & 0xf, value >> 4 & 0xf, value >> 8 & 3
            self.walk_period = value >> 10 & 0xf
        elif address == TRIM:
            self.trim_feed, self.trim_preset = value & 0xff, value >> 8 & 0x3f
        elif address == TIMEOUT:
            self.timeout = value & 0xffff
        elif address == RESTART:
            self.restart = value & 0x3ff
        elif address == LOCK_COUNT:
            self.count_window, self.skip_period = value & 0xff, value >> 8 & 0xff
        elif address == SLOPE:
            self.slope = value & 0xffff

    def _read_register(self, address, band, dac):
        g, o = self.g_level >> 6, signed(self.o_level >> 6, 8)
        return {
            CONTROL:    (self.gear_hold << 3 | self.calibrate << 2 | self.use_presets << 1
                         | self.enable),
            FCW_LOW:    self.fcw_staged,
            FCW_HIGH:   self.fcw >> 16,
            PRESET:     self.preset_band << 9 | self.preset_dac,
            WAIT:       self.wait_length,
            LOCK:       self.changes << 8 | self.sign_window,
            SEARCH:     self.search_shift << 12 | self.search_offset,
            DTC:        (self.r_level >> R_BITS) << 8 | self.d0,
            GAIN:       g,
            OFFSET:     o & 0xffff,
            STEP:       (self.walk_period << 10 | self.trim_shift << 8 | self.o_step << 4
                         | self.g_step),
            TIMEOUT:    self.timeout,
            RESTART:    self.restart,
            STATUS:     (band << 7 | self.failures << 5 | self.cal_fail << 4
                         | self.locked << 3 | self.state),
            CODE:       dac,
            LOCK_COUNT: self.skip_period << 8 | self.count_window,
        }.get(address, 0)

    # --------------------------------------------------------------------------
    # Codes on the analog blocks
    # --------------------------------------------------------------------------
    def _search_run(self):
        return int(self.state == S_SEARCH)

    def _search_active(self):
        return self._search_run() and self.armed

    def _start_code(self):
        preset = self.search_code if self._search_active() else self.code
        return self.carried if self.carrying else preset

    def _band(self):
        return self.search_band if self._search_active() else self.band

    def _dac(self):
        return self.level >> 5 if self.inj_en else self._start_code()

    def _trim_load(self):
        return not self.inj_en and not self.carrying

    def _trim(self):
        return self.trim_preset if self._trim_load() else self.t_level >> 6

    def outputs(self):
        return Outputs(band=self._band(), dac=self._dac(), dtc_coarse=self.dtc_coarse,
                       dtc_fine=self.dtc_fine, swap=self.swap, mc=self.mc, inj_en=self.inj_en,
                       skip_n=self.skip_n, trim=self._trim(), en=self.en, locked=self.locked, cal_fail=self.cal_fail,
                       state=STATES[self.state], u=self.residue / 65536,
                       g=self.g_level >> 6, o=signed(self.o_level >> 6, 8), rdata=self.rdata)

    # --------------------------------------------------------------------------
    # One falling edge of ref_in
    # --------------------------------------------------------------------------
    def step(self, tdc_q, divq, divq_rise=None):
        """divq_rise is divq at the rising edge of ref_in before this update. By
        default divq changed after that edge, so the edge saw the last value."""
        tdc_q, divq = int(bool(tdc_q)), int(bool(divq))
        divq_rise = self.lock_sync & 1 if divq_rise is None else int(bool(divq_rise))
        address, wdata, we = self.address, self.wdata, self.we
        self.we = 0

        # Reset synchroniser: the logic stays in reset through its first edge
        released = self.reset_sync >> 1 & 1
        self.reset_sync = (self.reset_sync << 1 | 1) & 3
        if not released:
            return self.outputs()

        new = {}
        self._registers(new, address, wdata, we)
        fcw_write = we and address == FCW_HIGH
        write_gain = we and address == GAIN
        write_offset = we and address == OFFSET
        write_dtc = we and address == DTC

        fcw_next = (wdata & 0xf) << 16 | self.fcw_staged
        hold, retry, renew = self._sequencer(new, fcw_write, fcw_next)
        self._band_search(new, divq)
        trim_fail = self._core(new, tdc_q, divq, divq_rise, hold, retry, renew)
        self._calibration(new, write_gain, write_offset, write_dtc, wdata, fcw_write, trim_fail)

        self.__dict__.update(new)
        return self.outputs()

    # --------------------------------------------------------------------------
    # Register block
    # --------------------------------------------------------------------------
    def _registers(self, new, address, wdata, we):
        new["rdata"] = self._read_register(address, self._band(), self._dac())
        if we:
            shadow = Controller.__new__(Controller)
            shadow.__dict__.update(self.__dict__)
            shadow._write_register(address, wdata)
            for name in ("enable", "use_presets", "calibrate", "gear_hold", "fcw_staged", "fcw",
                         "preset_dac", "preset_band", "wait_length", "sign_window", "changes",
                         "count_window", "search_offset", "search_shift", "d0", "g_step",
                         "o_step", "timeout", "restart", "slope", "skip_period", "trim_shift",
                         "walk_period", "trim_preset", "trim_feed"):
                if getattr(shadow, name) != getattr(self, name):
                    new[name] = getattr(shadow, name)

    # --------------------------------------------------------------------------
    # Sequencer
    # --------------------------------------------------------------------------
    def carried_code(self, dac, fcw_next):
        """Tracked code moved by the change of word over the DAC gain, rounded."""
        return dac + ((fcw_next - self.fcw) * self.slope + (1 << 21) >> 22)

    def _sequencer(self, new, fcw_write, fcw_next):
        state = self.state
        running = state in (S_ACQUIRE, S_TRACK, S_CALIBRATE)
        tracking = state in (S_TRACK, S_CALIBRATE)
        hold = int(state in (S_WAIT, S_SEARCH))
        retry = int(tracking and not self.locked)

        dac = self._dac()
        near_end = running and self.inj_en and (dac <= PIN_LOW or dac >= PIN_HIGH)
        pinned = near_end and self.pin_count == PIN_LENGTH
        pinned_high = dac >= PIN_HIGH
        band_over = self.band != 0 if pinned_high else self.band != 15

        carried = self.carried_code(dac, fcw_next)
        carry = fcw_write and tracking and self.locked and self.use_presets
        renew = int(bool(self.enable and carry and CARRY_LOW <= carried <= CARRY_HIGH))

        new["en"] = self.enable
        new["pin_count"] = (self.pin_count + 1) & 63 if near_end and not pinned else 0
        holding = tracking and self.locked
        held_full = self.held == max(self.sign_window, self.count_window)
        new["held"] = 0 if not holding else self.held if held_full else self.held + 1

        if not self.enable:
            new.update(state=S_WAIT, wait_count=0, failures=0)
        elif renew:
            new.update(state=S_ACQUIRE, code=carried, timeout_count=0, failures=0)
        elif carry:
            new.update(state=S_SEARCH, search_fixed=0, failures=0)
        elif fcw_write:
            new.update(state=S_WAIT, wait_count=self.wait_length, failures=0)
        elif pinned:
            new.update(state=S_SEARCH, search_fixed=int(band_over), failures=0,
                       search_band_first=(self.band - 1 if pinned_high else self.band + 1) & 0xf)
        elif state == S_WAIT:
            if self.wait_count < self.wait_length:
                new["wait_count"] = (self.wait_count + 1) & 0xffff
            elif self.use_presets:
                new.update(state=S_ACQUIRE, band=self.preset_band, code=self.preset_dac,
                           timeout_count=0)
            else:
                new.update(state=S_SEARCH, search_fixed=0)
        elif state == S_SEARCH:
            if self.done:
                new.update(state=S_ACQUIRE, band=self.search_band, code=self.search_code,
                           timeout_count=0)
        elif state == S_ACQUIRE:
            # the time-out waits while the second lock stage walks
            if self.locked:
                new.update(state=S_TRACK, dwell_count=0)
            elif self.checking and not self.walked:
                pass
            elif self.timeout_count + 1 >= self.timeout:
                new.update(state=S_SEARCH, search_fixed=0, failures=0)
            else:
                new["timeout_count"] = (self.timeout_count + 1) & 0xffff
        elif tracking:
            fractional = (self.fcw & 0xffff) != 0
            if not self.locked:
                if self.failures == LAST_FAILURE:
                    new.update(state=S_SEARCH, search_fixed=0, failures=0)
                else:
                    new.update(state=S_ACQUIRE, failures=self.failures + 1, timeout_count=0)
            else:
                if held_full:
                    new["failures"] = 0
                if state == S_TRACK:
                    if self.dwell_count != DWELL:
                        new["dwell_count"] = self.dwell_count + 1
                    elif self.calibrate and fractional and not self.cal_fail:
                        new["state"] = S_CALIBRATE
                elif not self.calibrate or self.cal_fail:
                    new["state"] = S_TRACK
        else:
            new["state"] = S_WAIT
        return hold, retry, renew

    # --------------------------------------------------------------------------
    # Band search
    # --------------------------------------------------------------------------
    def _band_search(self, new, divq):
        edge = (self.search_sync >> 1 ^ self.search_sync >> 2) & 1
        new["search_sync"] = (self.search_sync << 1 | divq) & 7
        run = self._search_run()

        window_log = min(max(self.search_shift, 5), 11)
        window_last = SETTLE + (1 << window_log) - 1
        base = (self.fcw >> (17 - window_log)) & 0x7fff
        lowering = (base * self.search_offset * LSB_GAIN >> 15) & 0x7fff
        target = 0 if lowering > base else base - lowering

        count_next = (self.count + int(edge and self.cycle >= SETTLE)) & 0xfff
        trial_end = run and self.armed and not self.done and self.cycle == window_last
        keep = count_next << 4 <= target if self.dac_phase else count_next << 4 >= target
        code_kept = self.search_code if keep else self.search_code & ~(1 << (3 + self.position))
        band = self.search_band

        if not run or not self.armed:
            fixed = self.search_fixed
            new.update(armed=run, dac_phase=fixed, moved=fixed, position=5 if fixed else 3,
                       search_band=self.search_band_first if fixed else 0b1000,
                       search_code=260 if fixed else 256, cycle=0, count=0, done=0)
        elif trial_end:
            new.update(cycle=0, count=0)
            if not self.dac_phase:
                bit = self.position & 3
                if not keep:
                    band &= ~(1 << bit)
                if self.position == 0:
                    new.update(dac_phase=1, position=5, search_code=260)
                else:
                    band |= 1 << (bit - 1)
                    new["position"] = self.position - 1
                new["search_band"] = band
            elif self.position != 0:
                new.update(position=self.position - 1,
                           search_code=code_kept | 1 << (2 + self.position))
            elif code_kept < LOW_END and not self.moved and band != 15:
                new.update(moved=1, search_band=band + 1, position=5, search_code=260)
            elif code_kept > HIGH_END and not self.moved and band != 0:
                new.update(moved=1, search_band=band - 1, position=5, search_code=260)
            else:
                new.update(search_code=code_kept, done=1)
        elif not self.done:
            new.update(cycle=(self.cycle + 1) & 0xfff, count=count_next)

    # --------------------------------------------------------------------------
    # Loop engine: squedge_core
    # --------------------------------------------------------------------------
    def _core(self, new, tdc_q, divq, divq_rise, hold, retry, renew):
        turn = retry or self.displaced or renew

        # start and restart sequence
        wait_length = self.restart if self.restarting else START
        wait_done = (self.core_wait + 1 >= wait_length
                     and (self.restarting or self.core_wait >= 2))
        if hold or turn:
            inj_next = 0
        elif not self.inj_en:
            inj_next = int(wait_done)
        else:
            inj_next = 1

        if hold:
            new.update(core_wait=0, restarting=0, inj_en=0)
        else:
            new["inj_en"] = inj_next
            if turn and (self.inj_en or self.restarting):
                new.update(core_wait=0, restarting=1)
            elif not self.inj_en:
                new["core_wait"] = (self.core_wait + 1) & 0x3ff

        # code carried over a retry
        filter_dac = self.level >> 5
        if hold or renew:
            new["carrying"] = 0
        elif turn and (self.inj_en or self.carrying):
            moved = filter_dac if self.inj_en else self.carried
            if self.displaced:
                moved += -RECAPTURE_STEP if self.fast else RECAPTURE_STEP
            new.update(carrying=1, carried=min(max(moved, 0), 511), recapture=self.displaced)

        # corrected sign
        corrected = tdc_q ^ self.swap
        run = (self.locked or self.checking) and self.inj_en and self.skip_period != 0
        reading = int(bool(run and self.after_skip))
        new.update(corr_sign=corrected, s_applied=self.swap, u_applied=self.residue,
                   borrowed_applied=self.borrowed, sign_skipped=reading)

        # the second lock stage needs both skip periods
        two_stage = self.skip_period != 0 and self.walk_period != 0
        railed = self.rail_reads == RAIL_READS
        feed, rail_fail = self._compensation(new, corrected, run, reading)
        self._requantizer(new, clear=not inj_next)
        self._tracking_filter(new, corrected, reading, feed)
        rail_lock = self._lock_detector(new, corrected, divq, divq_rise,
                                        run=self.inj_en and inj_next, pause=reading,
                                        check=two_stage, railed=railed, ready=self._cal_ready())
        return int(bool(rail_fail or rail_lock))

    def _compensation(self, new, sign, run, reading):
        """offset_compensation: (integrator feed in level steps, trim_fail)."""
        hold, walk, whole = self.cal_fail, self.checking, self.checking and not self.walked
        period = self.walk_period if walk else self.skip_period
        due = run and self.skip_n and not self.after_skip and self.phase + 1 >= period
        moving = reading and not hold
        step = WHOLE if whole else QUARTER >> self.trim_shift
        t_next = min(self.t_level + step, T_TOP) if sign else max(self.t_level - step, 0)
        feed = 0
        if moving and t_next >> 6 > self.t_level >> 6:
            feed = -self.trim_feed
        elif moving and t_next >> 6 < self.t_level >> 6:
            feed = self.trim_feed
        at_rail = self.t_level >> 6 in (0, 63)
        trim_fail = int(bool(run and not hold and at_rail and self.trim_rail == RAIL_LENGTH))

        if self._trim_load():
            new["t_level"] = self.trim_preset << 6 | 32
        elif moving:
            new["t_level"] = t_next
        if not run:
            new.update(phase=0, after_skip=0, skip_n=1)
        else:
            new.update(skip_n=int(not due), after_skip=int(not self.skip_n))
            if due:
                new["phase"] = 0
            elif self.phase + 1 < period:
                new["phase"] = self.phase + 1
        if not run or hold or not at_rail:
            new["trim_rail"] = 0
        elif self.trim_rail != RAIL_LENGTH:
            new["trim_rail"] = self.trim_rail + 1

        # readings that hold the trim at a rail during the walk
        if not run or not walk or hold:
            new["rail_reads"] = 0
        elif reading:
            held_at_rail = at_rail and t_next >> 6 == self.t_level >> 6
            new["rail_reads"] = (0 if not held_at_rail else self.rail_reads
                                 if self.rail_reads == RAIL_READS else self.rail_reads + 1)
        return feed, trim_fail

    def _requantizer(self, new, clear):
        feedback = (self.lfsr >> LFSR_TAPS[0] ^ self.lfsr >> LFSR_TAPS[1]) & 1
        new["lfsr"] = (self.lfsr << 1 | feedback) & 0x7fff
        if clear:
            new.update(u_ahead=0, s_ahead=0, dtc_coarse=0, dtc_fine=0, swap=0, residue=0, mc=7,
                       borrowed=0)
            return

        # modulator
        x = self.fcw << 1
        borrow = int(self.u_ahead < (x & 0xffff))
        u_step = (self.u_ahead - (x & 0xffff)) & 0xffff
        half_periods = (x >> 16) + borrow
        s_step = self.s_ahead ^ (half_periods & 1)
        ratio = ((half_periods + self.s_ahead - s_step) & 0x3f) >> 1
        mc = 7 if ratio > 16 else 0 if ratio < 9 else ratio - 9

        # DTC word and split
        g, o = self.g_level >> 6, signed(self.o_level >> 6, 8)
        word = (g * self.u_ahead >> 16) + (o if self.s_ahead else 0) + self.d0

        # R keeps its fractional bits in the split, so its own dither moves
        # no tap boundary by a whole fine step. The fine code is rounded.
        r, half = self.r_level, 1 << R_BITS - 1
        limit = (16 * r >> R_BITS) - 1
        clamped = 0 if r >> R_BITS == 0 or word < 0 else min(word, limit)
        coarse = 0
        if r >> R_BITS:
            coarse = max([j for j in range(1, 16) if clamped << R_BITS >= j * r], default=0)
        fine = ((clamped << R_BITS) - coarse * r + half) >> R_BITS

        # Where the fine line reaches and u changed little, the dither takes
        # one coarse step less and R fine steps more, whose difference the
        # LMS nulls through R.
        wide = ((clamped << R_BITS) - (coarse - 1) * r + half) >> R_BITS
        small = abs(self.u_ahead - self.residue) < R_ZONE
        borrowed = int(bool(self.lfsr & 1 and coarse >= 1 and wide <= 127 and small))
        if borrowed:
            coarse, fine = coarse - 1, wide
        fine = min(fine, 127)

        new.update(u_ahead=u_step, s_ahead=s_step, dtc_coarse=coarse, dtc_fine=fine,
                   swap=self.s_ahead, residue=self.u_ahead, mc=mc, borrowed=borrowed)

    def _tracking_filter(self, new, sign, pause=0, feed=0):
        load, enable, track = not self.inj_en, self.inj_en, self.locked
        if load:
            preset = self._start_code()
            first = self.first_gear if self.carrying and not self.recapture else 0
            new.update(level=preset << 5 | 16, gear=first,
                       filter_last_sign=0, filter_last_valid=0, filter_run=0, boost=0)
            return
        if not enable:
            return
        if pause:
            new["level"] = min(max(self.level + feed, 0), FULL_SCALE)
            return
        changed = self.filter_last_valid and sign != self.filter_last_sign
        gear_next = self.gear + 1 if changed and self.gear != 3 else self.gear
        if not track:
            run_next = 0
        elif changed or not self.filter_last_valid:
            run_next = 1
        else:
            run_next = min(self.filter_run + 1, BOOST_RUN)
        if not track:
            boost_next = 0
        elif run_next == BOOST_RUN:
            boost_next = BOOST_FIRST
        else:
            boost_next = self.boost - 1 if changed and self.boost else self.boost
        step = 1 << boost_next if track else 32 if self.gear_hold else 256 >> gear_next
        if sign:
            level = 0 if self.level < step else self.level - step
        else:
            level = FULL_SCALE if self.level > FULL_SCALE - step else self.level + step
        new.update(level=level, gear=gear_next, filter_last_sign=sign, filter_last_valid=1,
                   filter_run=run_next, boost=boost_next)

    def _cal_ready(self):
        """The second lock stage waits for g's first gears while the
        calibration runs on a fractional word."""
        fractional = (self.fcw & 0xffff) != 0
        return int(not (self.calibrate and fractional) or bool(self.cal_fail)
                   or self.g_shift <= READY_SHIFT)

    def _lock_detector(self, new, sign, divq, divq_rise, run, pause=0, check=0, railed=0, ready=1):
        """lock_detector; returns rail_lock, the rise of locked on a trim held at a rail."""
        edge = (self.lock_sync >> 1 ^ self.lock_sync >> 2) & 1
        new["lock_sync"] = (self.lock_sync << 1 | divq) & 7
        new["rise_sync"] = (self.rise_sync << 1 | divq_rise) & 7
        if not run:
            new.update(holdoff=3, lock_last_valid=0, run_length=0, sign_cycle=0, change_count=0,
                       sign_good=0, count_cycle=0, edge_count=0, count_good=0, loss_cycle=0,
                       loss_edges=0, locked=0, toggle_valid=0, toggle_armed=0, placed=1,
                       displaced=0, checking=0, walked=0, waits=0, read_valid=0, read_changes=0,
                       block_position=0, blocks=0)
            return 0

        counting = self.holdoff == 0
        signing = counting and not pause

        # Terminal count every second period, read at the rising edge
        toggle = (self.rise_sync >> 1 ^ self.rise_sync >> 2) & 1
        misplaced = counting and self.toggle_valid and toggle == self.last_toggle
        placed = self.placed and not misplaced
        if counting:
            new.update(last_toggle=toggle, toggle_valid=self.toggle_armed, toggle_armed=1)
        new["displaced"] = int(misplaced)
        new["fast"] = int(toggle)
        # The decision after a skip is left out of the sign history and window
        changed = int(self.lock_last_valid and not pause and sign != self.lock_last_sign)
        if pause:
            run_next = self.run_length
        elif not self.lock_last_valid or changed:
            run_next = 1
        elif self.run_length >= STUCK_LENGTH:
            run_next = STUCK_LENGTH
        else:
            run_next = self.run_length + 1

        # Each window keeps its last verdict until it ends again
        sign_next = self.sign_cycle + 1
        changes_next = self.change_count + changed
        sign_end = signing and sign_next == self.sign_window
        sign_verdict = changes_next >= self.changes if sign_end else self.sign_good

        count_next = self.count_cycle + 1
        edges_next = self.edge_count + edge
        count_end = counting and count_next == self.count_window
        count_verdict = placed and (edges_next == self.count_window >> 1 if count_end
                                    else self.count_good)

        lock_found = (sign_end or count_end) and sign_verdict and count_verdict
        stage_ok = sign_verdict and count_verdict

        # Code span over four whole blocks of 16 updates and this one so far
        dac = self.level >> 5
        first = self.block_position == 0
        low = dac if first else min(self.block_low, dac)
        high = dac if first else max(self.block_high, dac)
        steady = (self.blocks == 4
                  and max(self.past_high + [high]) - min(self.past_low + [low]) <= STEADY_SPAN)
        if self.block_position == STEADY_BLOCK - 1:
            new.update(block_position=0, blocks=min(self.blocks + 1, 4),
                       past_low=[low] + self.past_low[:3], past_high=[high] + self.past_high[:3])
        else:
            new["block_position"] = self.block_position + 1
        new.update(block_low=low, block_high=high)

        # Second stage: its walk ends at the second change in a row of the
        # readings' sign, and locked rises once the code is steady
        read_changed = pause and self.read_valid and sign != self.read_last
        if not pause:
            read_changes_next = self.read_changes
        elif not read_changed:
            read_changes_next = 0
        else:
            read_changes_next = min(self.read_changes + 1, 2)
        hold = self.cal_fail
        rail_lock = int(bool(self.checking and check and stage_ok and steady and railed))
        walked = self.walked or (read_changed and read_changes_next == 2)
        stage_done = (self.checking and check and stage_ok and steady
                      and (railed or hold or walked))

        loss_edges_next = self.loss_edges + edge
        stuck = run_next >= STUCK_LENGTH
        miscount = (self.loss_cycle == 63
                    and (loss_edges_next < LOSS_EDGES - 1 or loss_edges_next > LOSS_EDGES + 1))
        lost = self.locked and (stuck or miscount or misplaced)

        if not pause:
            new.update(lock_last_sign=sign, lock_last_valid=1)
        new["run_length"] = run_next
        if self.holdoff:
            new["holdoff"] = self.holdoff - 1

        if lost:
            new.update(locked=0, sign_cycle=0, change_count=0, sign_good=0, count_cycle=0,
                       edge_count=0, count_good=0, placed=1)
        else:
            if sign_end:
                new.update(sign_cycle=0, change_count=0, sign_good=int(sign_verdict))
            elif signing:
                new.update(sign_cycle=sign_next & 0xff, change_count=changes_next & 0xff)
            if count_end:
                new.update(count_cycle=0, edge_count=0, count_good=int(count_verdict), placed=1)
            elif counting:
                new.update(count_cycle=count_next & 0xff, edge_count=edges_next & 0xff,
                           placed=int(placed))
            if lock_found and not self.locked and not self.checking:
                if not check:
                    new.update(locked=1, loss_cycle=0, loss_edges=0)
                elif ready or self.waits == WAIT_WINDOWS:
                    new.update(checking=1, read_valid=0, read_changes=0, walked=0, waits=0)
                else:
                    new["waits"] = self.waits + 1
            elif self.checking:
                if not stage_ok or not check:
                    new["checking"] = 0
                elif stage_done:
                    new.update(checking=0, locked=1, loss_cycle=0, loss_edges=0)
                if pause:
                    new.update(read_last=sign, read_valid=1, read_changes=read_changes_next)
                new["walked"] = int(bool(walked))

        if self.locked and not lost:
            new.update(loss_cycle=(self.loss_cycle + 1) & 63,
                       loss_edges=0 if self.loss_cycle == 63 else loss_edges_next & 0x7f)
        return rail_lock

    # --------------------------------------------------------------------------
    # Sign-sign LMS calibration
    # --------------------------------------------------------------------------
    def _calibration(self, new, write_gain, write_offset, write_dtc, wdata, fcw_write, trim_fail=0):
        clear_fail = fcw_write or write_gain or write_offset or write_dtc
        fractional = (self.fcw & 0xffff) != 0
        # From the end of the acquisition gear with the ring's count right,
        # so that the signs the LMS reads come from a ring held by injection
        captured = (self.gear == 3 and self.count_good) or self.locked
        run = (self.calibrate and fractional and self.inj_en and captured
               and self.state in (S_ACQUIRE, S_TRACK, S_CALIBRATE))
        g, o, r = self.g_level >> 6, signed(self.o_level >> 6, 8), self.r_level >> R_BITS

        # The TDC sees late[k] = eg (u[k] - u[k-1]) + eo (s[k] - s[k-1])
        # + er (b[k] - b[k-1]) + c, where b marks the dither's borrowed tap and
        # er its delay error, the coarse step less R fine steps. A late edge
        # lowers g after u rose, o after s rose and R after b rose.
        sign, residue, swapped, borrowed = self.corr_sign, self.u_applied, self.s_applied, self.borrowed_applied
        new.update(s_last=swapped, u_last=residue, borrowed_last=borrowed)
        # g learns from the large changes of u, because the tracking loop
        # balances the signs of the small ones, and R from the small ones,
        # where g's error adds little to the dither's. Before g's gear is
        # ready R moves only where u crawls.
        change = abs(residue - self.u_last)
        g_move = change >= G_DEAD_ZONE
        o_move = swapped != self.s_last
        r_move = (borrowed != self.borrowed_last and change < R_ZONE
                  and (self.g_shift <= READY_SHIFT or change < R_CRAWL))
        g_down = sign == int(residue > self.u_last)
        g_step, o_step, r_step = self.g_step << self.g_shift, self.o_step << self.o_shift, 1 << self.r_shift
        if g_down:
            g_next = max(self.g_level - g_step, 0)
        else:
            g_next = min(self.g_level + g_step, 0xffff)
        o_move_by = -o_step if sign == swapped else o_step
        o_next = min(max(self.o_level + o_move_by, -0x2000), 0x1fff)
        r_move_by = -r_step if sign == borrowed else r_step
        r_next = min(max(self.r_level + r_move_by, R_LOW << R_BITS), (R_HIGH + 1 << R_BITS) - 1)
        at_rail = g in (0, 1023) or o in (-128, 127) or r in (R_LOW, R_HIGH)

        if clear_fail:
            new["cal_fail"] = 0
        elif trim_fail:
            new["cal_fail"] = 1
        if write_gain:
            new["g_level"] = (wdata & 0x3ff) << 6
        if write_offset:
            new["o_level"] = signed(wdata, 8) << 6
        if write_dtc:
            new["r_level"] = (wdata >> 8 & 0x7f) << R_BITS

        # Gear: the steps start wide. g's step halves at each reversal of
        # its moves down to REVERSE_FLOOR, and after that g and R each
        # halve after a block of GEAR_BLOCK of their own moves in which up
        # and down differed by less than a quarter. g's step doubles again
        # after a block that kept one way. o follows g. A move held at a
        # rail does not count.
        active = run and not self.cal_fail and not clear_fail and not self.sign_skipped
        if self.state == S_WAIT or fcw_write:
            new.update(g_shift=GEARS[0], o_shift=GEARS[1], r_shift=GEARS[2], gear_count=0,
                       g_net=0, g_moves=0, r_net=0, r_moves=0, g_last_down=0, g_last_valid=0)
        elif active:
            g_moved = g_move and g_next != self.g_level
            r_moved = r_move and r_next != self.r_level
            g_net = self.g_net + ((-1 if g_down else 1) if g_moved else 0)
            r_net = self.r_net + ((-1 if sign == borrowed else 1) if r_moved else 0)
            g_moves, r_moves = self.g_moves + g_moved, self.r_moves + r_moved
            new.update(g_net=g_net, g_moves=g_moves, r_net=r_net, r_moves=r_moves)
            reversed_ = g_moved and self.g_last_valid and g_down != self.g_last_down
            if g_moved:
                new.update(g_last_down=int(g_down), g_last_valid=1)
            if reversed_ and self.g_shift > REVERSE_FLOOR:
                new.update(g_shift=self.g_shift - 1, o_shift=max(self.o_shift - 1, 0),
                           g_net=0, g_moves=0)
            elif g_moves == GEAR_BLOCK:
                new.update(g_net=0, g_moves=0)
                if 4 * abs(g_net) < g_moves:
                    new.update(g_shift=max(self.g_shift - 1, 0), o_shift=max(self.o_shift - 1, 0))
                elif abs(g_net) == g_moves:
                    new.update(g_shift=min(self.g_shift + 1, GEARS[0]), o_shift=min(self.o_shift + 1, GEARS[1]))
            if r_moves == GEAR_BLOCK:
                new.update(r_net=0, r_moves=0)
                if 4 * abs(r_net) < r_moves:
                    new["r_shift"] = max(self.r_shift - 1, 0)

        if not run or self.cal_fail or clear_fail:
            new["rail_count"] = 0
            return
        if g_move and not write_gain and not self.sign_skipped:
            new["g_level"] = g_next
        if o_move and not write_offset and not self.sign_skipped:
            new["o_level"] = o_next
        if r_move and not write_dtc and not self.sign_skipped:
            new["r_level"] = r_next
        if not at_rail:
            new["rail_count"] = 0
        elif self.rail_count == RAIL_LENGTH:
            new["cal_fail"] = 1
        else:
            new["rail_count"] = self.rail_count + 1
