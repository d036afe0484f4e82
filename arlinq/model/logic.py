# ==============================================================================
# logic.py : cycle-exact copy of the loop logic
# ==============================================================================

import math
import operator
from dataclasses import dataclass
from typing import NamedTuple

FCW_FRACTION = 16
G_FRACTION   = 10
UI_FRACTION  = 16
DTC_STAGES   = 20
DTC_TOP      = DTC_STAGES - 1
G_FLOOR      = 1 << G_FRACTION
TDC_MID      = 8

PORT_WIDTHS = {
    "fcw":         21,
    "band_preset": 5,
    "fine_preset": 8,
    "g_preset":    16,
    "dco_norm":    16,
    "tdc_norm":    16,
    "lock_cycles": 8,
}

PARAMETERS = (
    "d_offset", "start_cycles", "alpha_track", "rho_track", "alpha_acquire", "rho_acquire",
    "integral_limit", "lock_window", "gear_reversals", "gear_run_clear",
    "g_step_coarse", "g_step_fine", "g_block", "near_integer",
)


# ------------------------------------------------------------------------------
# Words and scaling
# ------------------------------------------------------------------------------

def _integer(name, value):
    try:
        if isinstance(value, bool):
            raise TypeError
        return operator.index(value)
    except TypeError:
        raise ValueError(f"{name} = {value!r} is not an integer") from None


def _unsigned_word(name, value, width):
    value = _integer(name, value)
    if not 0 <= value < 1 << width:
        raise ValueError(f"{name} = {value} does not fit {width} unsigned bits (0 to {(1 << width) - 1})")
    return value


def fcw_word(value):
    return _unsigned_word("FCW word", math.floor(value * (1 << FCW_FRACTION) + 0.5), PORT_WIDTHS["fcw"])


def fcw_from_word(word):
    return word / (1 << FCW_FRACTION)


def g_word(value):
    return _unsigned_word("G word", math.floor(value * (1 << G_FRACTION) + 0.5), PORT_WIDTHS["g_preset"])


def g_from_word(word):
    return word / (1 << G_FRACTION)


def ui_word(value):
    return math.floor(value * (1 << UI_FRACTION) + 0.5)


def ui_from_word(word):
    return word / (1 << UI_FRACTION)


# ------------------------------------------------------------------------------
# Bit arithmetic
# ------------------------------------------------------------------------------

def wrap(value, width):
    return value & ((1 << width) - 1)


def signed(value, width):
    value = wrap(value, width)
    return value - (1 << width) if value >> (width - 1) else value


def bits(value, high, low):
    return wrap(value >> low, high - low + 1)


def ones(value):
    return bin(value).count("1")


def top_bit(value):
    return max(wrap(value, 6).bit_length() - 1, 0)


def sign_of(value):
    return (value > 0) - (value < 0)


def clamp(value, low, high):
    return low if value < low else high if value > high else value


def johnson_count(count):
    return wrap(16 - ones(count) if count >> 7 else ones(count), 4)


# ------------------------------------------------------------------------------
# Settings, registers and outputs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LogicSettings:
    fcw:            int
    band_preset:    int
    fine_preset:    int
    g_preset:       int
    gear_preset:    bool
    dco_norm:       int
    tdc_norm:       int
    d_offset:       int = 1
    start_cycles:   int = 3
    alpha_track:    int = 307
    rho_track:      int = 4
    alpha_acquire:  int = 614
    rho_acquire:    int = 16
    integral_limit: int = 1 << 26
    lock_window:    int = 3277
    lock_cycles:    int = 64
    gear_reversals: int = 32
    gear_run_clear: int = 16
    g_step_coarse:  int = 32
    g_step_fine:    int = 2
    g_block:        int = 4
    near_integer:   int = 2048
    lfsr_seed:      int = 0xACE1

    def __post_init__(self):
        # Plain ints are stored, so no product can overflow a fixed-width type.
        for name, width in PORT_WIDTHS.items():
            object.__setattr__(self, name, _unsigned_word(name, getattr(self, name), width))
        if self.gear_preset not in (0, 1):
            raise ValueError(f"gear_preset = {self.gear_preset!r} is not a single bit")
        object.__setattr__(self, "gear_preset", bool(self.gear_preset))
        for name in PARAMETERS:
            value = _integer(name, getattr(self, name))
            if not -(1 << 31) <= value < 1 << 31:
                raise ValueError(f"{name} = {value} does not fit a 32-bit int parameter")
            object.__setattr__(self, name, value)
        object.__setattr__(self, "lfsr_seed", _unsigned_word("lfsr_seed", self.lfsr_seed, 16))


@dataclass
class LoopRegisters:
    start_count:          int  = 0
    running:              bool = False
    tracking:             bool = False
    phr_now:              int  = 0
    phr_ahead:            int  = 0
    carry_previous:       int  = 0
    count_expected:       int  = 0
    code_ahead:           int  = 0
    residue_ahead:        int  = 0
    dtc_code:             int  = 0
    dtc_ek:               int  = 1
    dtc_eb:               int  = 1
    residue_ui:           int  = 0
    g_value:              int  = G_FLOOR
    g_recip:              int  = 0x8000
    integral:             int  = 0
    fine:                 int  = 128
    dsm_first:            int  = 0
    dsm_second:           int  = 0
    dsm_carry_previous:   int  = 0
    lfsr:                 int  = 0xACE1
    phase_error:          int  = 0
    error_previous:       int  = 0
    error_previous_valid: bool = False
    update_previous:      int  = 0
    reversals:            int  = 0
    run_length:           int  = 0
    lock_count:           int  = 0
    lock:                 bool = False
    tdc_saturated:        bool = False
    correlation:          int  = 0
    block_count:          int  = 0


class LogicOutputs(NamedTuple):
    dtc_code:      int
    dtc_ek:        int
    dtc_eb:        int
    band:          int
    fine:          int
    phase_error:   int
    g_value:       int
    tracking:      bool
    lock:          bool
    tdc_saturated: bool
    running:       bool


# ------------------------------------------------------------------------------
# Loop logic
# ------------------------------------------------------------------------------

class LoopLogic:
    """The loop logic at the reference rate, one call of clock() per rising edge of clk."""

    def __init__(self, settings: LogicSettings):
        self.settings = settings
        self.registers = LoopRegisters(lfsr=settings.lfsr_seed)

    def outputs(self):
        state = self.registers
        return LogicOutputs(state.dtc_code, state.dtc_ek, state.dtc_eb, self.settings.band_preset,
                            state.fine, state.phase_error, state.g_value, state.tracking, state.lock,
                            state.tdc_saturated, state.running)

    def phase_error_now(self, integer_term, tdc_term, residue_ui):
        return signed(integer_term + tdc_term + residue_ui, 24)

    def clock(self, tdc_q: int, count: int, early: bool, ref_ok: bool = True) -> LogicOutputs:
        tdc_q = _unsigned_word("tdc_q", tdc_q, 16)
        count = _unsigned_word("count", count, 8)
        early = bool(early)
        ref_ok = bool(ref_ok)
        setting = self.settings
        old = self.registers
        fraction = wrap(setting.fcw, 16)
        whole = setting.fcw >> 16

        # start-up
        start_target = wrap(setting.start_cycles, 3)
        loading = old.start_count == 0
        aligning = old.start_count == start_target and not old.running and ref_ok
        active = (old.running or aligning) and ref_ok

        # phase detector
        tdc_ones = ones(tdc_q)
        saturated = tdc_ones in (0, 16)
        tdc_signed = 0 if tdc_ones == 16 and not early else tdc_ones
        tdc_term = signed((tdc_signed - TDC_MID) * setting.tdc_norm, 23)

        count_measured = johnson_count(count)
        count_error = signed(old.count_expected - count_measured, 4)
        integer_term = 0 if aligning else count_error << 16
        error_now = self.phase_error_now(integer_term, tdc_term, old.residue_ui)

        # loop filter
        alpha = signed(setting.alpha_track if old.tracking else setting.alpha_acquire, 14)
        rho = signed(setting.rho_track if old.tracking else setting.rho_acquire, 14)
        proportional = signed(error_now * alpha, 38) if active else 0
        integral_sum = signed(old.integral + (signed(error_now * rho, 38) if active else 0), 38)
        if integral_sum > setting.integral_limit:
            integral_next = signed(setting.integral_limit, 36)
        elif integral_sum < -setting.integral_limit:
            integral_next = signed(-setting.integral_limit, 36)
        else:
            integral_next = signed(integral_sum, 36)

        frequency = signed(proportional + integral_next, 38)
        frequency_short = signed(bits(frequency, 31, 8), 24)
        fine_offset = signed(frequency_short * setting.dco_norm, 41)
        fine_sum = signed((setting.fine_preset << 12) + signed(bits(fine_offset, 40, 14), 27), 28)
        fine_value = clamp(fine_sum, 0, 0xFFFFF)

        # MASH 1-1 with LSB dither
        first_sum = old.dsm_first + wrap(fine_value, 12) + (old.lfsr & 1)
        second_sum = old.dsm_second + wrap(first_sum, 12)
        dsm_out = (fine_value >> 12) + (first_sum >> 12) + (second_sum >> 12) - old.dsm_carry_previous
        fine_next = clamp(dsm_out, 0, 255)
        feedback = bits(old.lfsr, 15, 15) ^ bits(old.lfsr, 13, 13) ^ bits(old.lfsr, 12, 12) ^ bits(old.lfsr, 10, 10)
        lfsr_next = wrap(old.lfsr << 1, 16) | feedback

        # reference phase and DTC code of the edge after next
        carry_now = (old.phr_now + fraction) >> 16
        phr_following = wrap(old.phr_ahead + fraction, 16)
        dtc_product = wrap((0x10000 - phr_following) * old.g_value, 33)
        dtc_exact = wrap(dtc_product + (wrap(setting.d_offset, 34) << 26), 34)
        dtc_whole = bits(dtc_exact + (1 << 25), 33, 26)
        dtc_clamped = DTC_TOP if dtc_whole > DTC_TOP else wrap(dtc_whole, 5)

        dtc_residue = signed((dtc_clamped << 26) - dtc_exact, 36)
        residue_codes = signed(bits(dtc_residue, 33, 10), 24)
        residue_product = signed(old.residue_ahead * old.g_recip, 41)

        # reciprocal of G
        g_top = top_bit(bits(old.g_value, 15, 10))
        recip_error = signed((1 << 26) - wrap(old.g_value * old.g_recip, 32), 34)
        recip_step = recip_error >> wrap(11 + g_top, 5)
        recip_sum = signed(old.g_recip + wrap(recip_step, 19), 19)
        recip_next = clamp(recip_sum, 0, 0xFFFF)

        g_loaded = max(setting.g_preset, G_FLOOR)
        recip_set = 0x8000 >> top_bit(bits(g_loaded, 15, 10))

        # sign-sign LMS of G
        lms_frozen = fraction == 0
        near_low = not lms_frozen and fraction < wrap(setting.near_integer, 16)
        near_high = fraction > wrap(65536 - setting.near_integer, 16)
        near = near_low or near_high
        wrap_event = (near_low and old.carry_previous) or (near_high and not old.carry_previous)
        error_jump = signed(error_now - old.error_previous, 25)
        reference_sign = sign_of(0x8000 - old.phr_now)

        # Correlation summed over g_block cycles, since a single-cycle sign
        # follows the PHR_F pattern while the phase error keeps one sign.
        in_block = old.running and ref_ok and not lms_frozen and not near
        block_end = old.block_count == wrap(setting.g_block - 1, 4)
        correlation_sum = signed(old.correlation + sign_of(error_now) * reference_sign, 6)

        update = 0
        if old.running and ref_ok and not lms_frozen:
            if near:
                if wrap_event and old.error_previous_valid:
                    update = sign_of(error_jump) if near_low else -sign_of(error_jump)
            elif block_end:
                update = sign_of(correlation_sum)

        coarse = near or not old.tracking
        g_step = wrap(setting.g_step_coarse if coarse else setting.g_step_fine, 16)
        g_raised = old.g_value + g_step
        g_lowered = wrap(old.g_value - g_step, 17)
        if update > 0:
            g_next = 0xFFFF if g_raised >> 16 else g_raised
        elif update < 0:
            g_next = G_FLOOR if g_lowered >> 16 or g_lowered < G_FLOOR else g_lowered
        else:
            g_next = old.g_value

        # registers
        new = LoopRegisters(**vars(old))

        if not old.running and old.start_count != start_target:
            new.start_count = wrap(old.start_count + 1, 3)
        if aligning:
            new.running = True

        new.phr_now = old.phr_ahead
        new.phr_ahead = phr_following
        new.carry_previous = carry_now
        new.code_ahead = dtc_clamped
        new.residue_ahead = residue_codes
        new.dtc_code = old.code_ahead
        new.residue_ui = signed(bits(residue_product, 35, 16), 20)
        new.dtc_ek = 1 << old.code_ahead if old.code_ahead < DTC_STAGES else 0
        new.dtc_eb = (1 << min(old.code_ahead + 1, DTC_STAGES)) - 1

        base = count_measured if aligning else old.count_expected
        new.count_expected = wrap(base + wrap(whole, 4) + carry_now, 4)

        if loading:
            new.g_value = g_loaded
            new.g_recip = recip_set
            new.tracking = bool(setting.gear_preset)
        else:
            new.g_value = g_next
            new.g_recip = recip_next

        if in_block:
            new.correlation = 0 if block_end else correlation_sum
            new.block_count = 0 if block_end else wrap(old.block_count + 1, 4)

        if active:
            new.integral = integral_next

        if old.running or aligning:
            new.fine = fine_next
            new.dsm_first = wrap(first_sum, 12)
            new.dsm_second = wrap(second_sum, 12)
            new.dsm_carry_previous = second_sum >> 12
            new.lfsr = lfsr_next
        else:
            new.fine = setting.fine_preset

        if active:
            new.phase_error = error_now
            new.tdc_saturated = saturated
            new.error_previous = error_now
            new.error_previous_valid = True
        else:
            new.error_previous_valid = False

        # gear shift
        reversals_target = wrap(setting.gear_reversals, 7)
        if old.running and ref_ok:
            if lms_frozen:
                if old.reversals != reversals_target:
                    new.reversals = wrap(old.reversals + 1, 7)
            elif update != 0:
                new.update_previous = update
                if update != old.update_previous:
                    new.run_length = 0
                    if old.reversals != reversals_target:
                        new.reversals = wrap(old.reversals + 1, 7)
                elif old.run_length == wrap(setting.gear_run_clear - 1, 5):
                    new.reversals = 0
                else:
                    new.run_length = wrap(old.run_length + 1, 5)
            if old.reversals == reversals_target:
                new.tracking = True

        # lock
        window = setting.lock_window
        inside = signed(-window, 32) < error_now < window
        if old.running and ref_ok and old.tracking and not saturated and inside:
            if old.lock_count != setting.lock_cycles:
                new.lock_count = wrap(old.lock_count + 1, 8)
            new.lock = old.lock_count >= wrap(setting.lock_cycles - 1, 8)
        else:
            new.lock_count = 0
            new.lock = False

        self.registers = new
        return self.outputs()
