"""Bit-exact model of the loop logic arithmetic, one ckr edge at a time."""

from dataclasses import dataclass, field

FRAC_BITS = 20
RESIDUE_DELAY = 3
GAIN_FRAC = 8
COEF_FRAC = 16
PHI_INT = 4
G_INV_FRAC = 7
SD_FRAC = 10
FINE_UNITS = 256
MODULUS_MIN = 8
MODULUS_MAX = 31
CODE_MAX = 63
WORD_BITS = CODE_MAX + 1
# the phase error's offset, setpoint + K r, and 64 - K are 15-bit sums
OFFSET_MASK = (1 << 15) - 1
RESTART_EDGES = 9
RESTART_COUNT = 6
RESTART_ALIGN = 4
BAND_RESET = 16
FINE_RESET = 128
INTEG_RESET = 0

# loop coefficients ci = KI/(K G) and cs = (KP + KI)/(K G) in fine codes a TDC LSB, unsigned Q9.19 and
# Q10.19, from k_inv (Q0.16) times g_inv (Q9.7), a Q9.23 product, times the gain (Q0.16 or Q1.16)
NORM_FRAC = COEF_FRAC + G_INV_FRAC
STEER_COEF_FRAC = 19
COEF_SHIFT = COEF_FRAC + NORM_FRAC - STEER_COEF_FRAC
CI_WIDTH = 28
CS_WIDTH = 29
# edges from a change of k_inv, g_inv, kp or ki to the first filter update that uses it
COEF_LATENCY = 2

# integrator and steer in fine codes, Q9.27 and wider; the integrator saturates at +-512 codes
INTEG_INT = 9
INTEG_FRAC = STEER_COEF_FRAC + GAIN_FRAC
INTEG_WIDTH = 1 + INTEG_INT + INTEG_FRAC

LFSR_BITS = 23
LFSR_SEED = 1

PHI_WIDTH = 1 + PHI_INT + COEF_FRAC

# the integrator's load step is Q4.19 fine codes
INTEG_STEP_FRAC = 19
INTEG_STEP_WIDTH = 24

# whole-period moves: shift_in, the counts on either side of the modulus register, and the most one fb
# fall takes
SHIFT_WIDTH = 5
MOVES_WIDTH = 8
MOVE_LIMIT = 7


def saturate(value, width):
    """Clamp a signed integer to a two's-complement width."""
    top = (1 << (width - 1)) - 1
    return max(-top - 1, min(top, value))


def wrap(value, width):
    """A signed integer as a two's-complement register of this width holds it."""
    half = 1 << (width - 1)
    return (value + half) % (2 * half) - half


def signed_input(name, value, width):
    """value, checked to fit a signed input of this width."""
    if not -(1 << (width - 1)) <= value < 1 << (width - 1):
        raise ValueError(f"{name} out of range: {value!r}")
    return value


def encode(word):
    """6-bit code of a 64-bit capture word.

    The ones count is the number of comparators that fired, whatever their order, so bubbles cost
    nothing. A reversed edge (two low bits clear, two high bits set) is read as 0.
    """
    if not 0 <= word < 1 << WORD_BITS:
        raise ValueError(f"capture word out of range: {word!r}")
    if word & 0x3 == 0 and word >> (WORD_BITS - 2) == 0x3:
        return 0
    return min(bin(word).count("1"), CODE_MAX)


def residue(acc):
    """Residue in Q1.20, 2^20 - acc, so 1 when acc is 0."""
    if not 0 <= acc < 1 << FRAC_BITS:
        raise ValueError(f"accumulator out of range: {acc!r}")
    return (1 << FRAC_BITS) - acc


def residue_term(k_gain, residue_value):
    """K r rounded to Q6.8."""
    return (k_gain * residue_value + (1 << (FRAC_BITS - 1))) >> FRAC_BITS


def phase_error(code, setpoint, kr, whole_word=False):
    """e = code - setpoint - K r in Q7.8 TDC LSB, signed. At a whole word the offset setpoint + K r is
    rounded to a whole LSB (a half rounds up), so the loop rests in the middle of a TDC step."""
    offset = (setpoint + kr) & OFFSET_MASK
    if whole_word:
        offset = (offset + (1 << (GAIN_FRAC - 1))) & (OFFSET_MASK ^ ((1 << GAIN_FRAC) - 1))
    return (code << GAIN_FRAC) - offset


def repeat_blank(e, kick_negative, kick_age, at_rest, loop_en, hold):
    """(blank, kick_negative, kick_age) of the filter's repeat blanking at one edge: a one-LSB e of the
    sign of a proportional kick sent in the last two edges as the loop left rest (at_rest: e was 0 at
    the edge before) loses its own kick; the state after the edge follows."""
    unit = e in (1 << GAIN_FRAC, -(1 << GAIN_FRAC))
    blank = unit and (e < 0) == kick_negative and kick_age != 0
    if not loop_en:
        return blank, kick_negative, 0
    if not hold and unit and not blank and at_rest:
        return blank, e < 0, 2
    return blank, kick_negative, max(0, kick_age - 1)


def alignment_shift(e, k_inv):
    """e k_inv in Q4.16 DCO periods, rounded and saturated: the restart alignment's shift."""
    return saturate((e * k_inv + (1 << (GAIN_FRAC - 1))) >> GAIN_FRAC, PHI_WIDTH)


def coefficients(kp, ki, norm):
    """(ci, cs) from the gains (Q0.16) and norm = k_inv g_inv (Q9.23), each rounded to Q.19."""
    half = 1 << (COEF_SHIFT - 1)
    return (ki * norm + half) >> COEF_SHIFT, ((kp + ki) * norm + half) >> COEF_SHIFT


def pi_step(integ, e, ci, cs, loop_en, hold, integ_reset=INTEG_RESET):
    """Return (integ_next, steer) in fine codes, Q9.27 and Q.27, both signed.

    integ += ci e and steer = integ + cs e from the integrator before the update, which is the
    updated integrator plus the proportional term. hold keeps the integrator and drops the
    proportional term, and an open loop loads the integrator with its reset value.
    """
    if not loop_en:
        return integ_reset, integ
    if hold:
        return integ, integ
    return saturate(integ + ci * e, INTEG_WIDTH), integ + cs * e


def integrator_load(integ, step):
    """The held integrator after a load of step (Q4.19 fine codes, positive raises the fine code),
    saturated at +-512 codes."""
    return saturate(integ - (step << (INTEG_FRAC - INTEG_STEP_FRAC)), INTEG_WIDTH)


def fine_code(steer, fine_center, loop_en, dither_en=False, residual=0):
    """Return (code, residual): the fine code 0..256 for fine_center less the steer (Q.27), and the
    sigma-delta's next residual (SD_FRAC bits).

    With dither on, the steer keeps SD_FRAC fraction bits and its fraction is carried in the residual
    from one edge to the next (first-order error feedback). With dither off the steer is rounded. Both
    sums put the centre, the residual and the rounding constant side by side in one operand.
    """
    if not loop_en:
        return min(fine_center, FINE_UNITS), 0
    sd_shift = INTEG_FRAC - SD_FRAC
    if dither_en:
        total = ((fine_center << INTEG_FRAC) | (residual << sd_shift) | ((1 << (sd_shift - 1)) - 1)) - steer
        target, residual = total >> INTEG_FRAC, (total >> sd_shift) & ((1 << SD_FRAC) - 1)
    else:
        total = ((fine_center << INTEG_FRAC) | ((1 << (INTEG_FRAC - 1)) - 1)) - steer
        target, residual = total >> INTEG_FRAC, 0
    return max(0, min(FINE_UNITS, target)), residual


def thermometer(code):
    """fine[255:0] as an integer, bit i set when i < code."""
    return (1 << code) - 1


def move_now(moves_sent, moves_taken):
    """Whole periods that an fb fall takes off the next modulus: those sent and not yet taken, in the
    8-bit counts' own wrap, and at most MOVE_LIMIT either way."""
    due = wrap(moves_sent - moves_taken, MOVES_WIDTH)
    return max(-MOVE_LIMIT, min(MOVE_LIMIT, due))


def divider_setting(modulus):
    """Return (ext, p) for a modulus 8..31."""
    if not MODULUS_MIN <= modulus <= MODULUS_MAX:
        raise ValueError(f"modulus out of range: {modulus!r}")
    if modulus >= 16:
        return 0, modulus - 16
    return 1, modulus - 8


def restart_moduli(fcw, modulus):
    """(first, second) fixed divisions after a divider release, which with its 9-edge first division
    make up twice the word, rounded; the modulus below a word of 13."""
    whole = fcw >> FRAC_BITS
    if whole < 13:
        return modulus, modulus
    twice = ((fcw + (1 << (FRAC_BITS - 2))) >> (FRAC_BITS - 1)) & 0x3F
    first = 8 if whole < 16 else whole - 8
    return first, (twice - RESTART_EDGES - first) & 0x1F


def restart_pair(fcw, modulus, ready):
    """(first, second) restart moduli once a release has armed them, else the accumulator's modulus twice."""
    return restart_moduli(fcw, modulus) if ready else (modulus, modulus)


def dither_bit(lfsr, enabled, fraction):
    """The accumulator's one-LSB dither at this edge: the LFSR's low bit while enabled, and 0 at a whole word
    (fraction 0), which has no fraction to spread."""
    return (lfsr & 1) if enabled and fraction else 0


def lfsr_next(state):
    """One step of the x^23 + x^18 + 1 Fibonacci LFSR, shifting towards bit 0."""
    feedback = (state ^ (state >> 18)) & 1
    return (state >> 1) | (feedback << (LFSR_BITS - 1))


@dataclass
class Loop:
    """Register state of vinsco_loop, advanced one ckr edge at a time.

    A conversion's e, hold and alignment are registered at the first edge after done, and the
    filter, the fine code and the alignment's shift act on them one edge later. The word is
    registered ahead of the accumulator and the restart moduli, the accumulator takes the dither
    enable one edge late, and the gains pass through a two-stage coefficient pipeline (COEF_LATENCY).

    Whole-period moves are counted in moves_sent at the ckr edges and taken off the next modulus by
    the fb-domain register at its falls (fb_fall), which also count the moves inside each fb edge
    (fb_rise). The capture register takes that count with the word at done (capture), and the next
    edge registers it as code_moves.
    """

    integ_reset: int = INTEG_RESET
    acc: int = 0
    older: list = field(default_factory=lambda: [0] * (RESIDUE_DELAY - 2))
    kr: int = 0
    kr_residue: int = 0
    r: int = 0
    lfsr: int = LFSR_SEED
    dither: bool = False
    modulus: int = 16
    fcw: int = 0
    integ: int = None
    fine_code: int = FINE_RESET
    fine_residual: int = 0
    code: int = 0
    e: int = 0
    hold: bool = False
    align: bool = False
    norm: int = 0
    gain_pair: tuple = (0, 0)
    ci: int = 0
    cs: int = 0
    settle: int = 0
    div_rst: bool = True
    armed: bool = False
    restart_ready: bool = False
    aligned: bool = False
    retried: bool = False
    bypass: bool = True
    setting: tuple = (0, 0)
    kick_negative: bool = False
    kick_age: int = 0
    at_rest: bool = False
    blanked: bool = False
    moves_sent: int = 0
    moves_sent_late: int = 0
    moves_taken: int = 0
    moves_in_fb: int = 0
    moves_at_fb: int = 0
    word_moves: int = 0
    code_moves: int = 0
    table_modulus: int = 16
    table_second: int = 16

    def __post_init__(self):
        if self.integ is None:
            self.integ = self.integ_reset

    def step(self, word, fcw, setpoint, k_gain, k_inv, kp, ki, g_inv, fine_center, loop_en, dither_en, div_hold=0,
             freeze=0, *, slew=0, align_request=0, shift=0, integ_load=0, integ_step=0):
        """Apply one ckr edge with the capture register holding word.

        K r is registered one edge ahead from the accumulator as it stood RESIDUE_DELAY - 2 updates
        before this edge's, so at edge m it uses the accumulator after edge m - RESIDUE_DELAY and k_gain
        of edge m - 1.

        The wake's inputs: slew lets code 0 act as an early error instead of a hold, align_request asks
        for an alignment on this conversion, shift adds whole DCO periods (signed, 5 bits) to the moves
        sent, and integ_load steps the held integrator by integ_step (Q4.19 fine codes, signed, 24 bits).
        The defaults leave the loop as it runs outside a wake.
        """
        shift = signed_input("shift", shift, SHIFT_WIDTH)
        integ_step = signed_input("integ_step", integ_step, INTEG_STEP_WIDTH)
        held = self.fcw
        frac = held & ((1 << FRAC_BITS) - 1)
        code = encode(word)
        e = phase_error(code, setpoint, self.kr, frac == 0)
        saturated = code in (0, CODE_MAX)
        # code 63 is always late and acts as the largest late error, so only the ambiguous code 0 holds,
        # and not while the wake slews
        hold = (code == 0 and not slew) or bool(freeze) or self.settle > 0 or bool(align_request)
        # the fourth count after a release that is not frozen, or an asked alignment, moves the
        # accumulator by that conversion's phase error one edge later, and a saturated count 4
        # releases the divider again
        asked = bool(align_request) and not saturated
        align = (self.settle == RESTART_ALIGN and not freeze and not saturated) or asked
        retry = self.settle == RESTART_ALIGN and not align and bool(loop_en) and not freeze
        phase_shift = alignment_shift(self.e, k_inv) if self.align else 0

        # filter and fine code on the registered conversion
        self.blanked, self.kick_negative, self.kick_age = repeat_blank(self.e, self.kick_negative, self.kick_age,
                                                                        self.at_rest, loop_en, self.hold)
        self.at_rest = self.e == 0
        integ, steer = pi_step(self.integ, self.e, self.ci, self.ci if self.blanked else self.cs, loop_en,
                               self.hold, self.integ_reset)
        if loop_en and self.hold and integ_load:
            integ = integrator_load(self.integ, integ_step)
        self.fine_code, self.fine_residual = fine_code(steer, fine_center, loop_en, dither_en, self.fine_residual)
        self.integ = integ

        # coefficient pipeline
        self.ci, self.cs = coefficients(*self.gain_pair, self.norm)
        self.norm = k_inv * g_inv
        self.gain_pair = (kp, ki)

        # an asked alignment holds the filter until the conversions that follow its shift
        if self.div_rst and self.armed:
            self.settle = RESTART_COUNT
        elif asked:
            self.settle = RESTART_ALIGN - 1
        else:
            self.settle = max(0, self.settle - 1)
        self.restart_ready = self.restart_ready or (self.div_rst and self.armed)
        self.moves_sent_late = self.moves_sent
        self.moves_sent = 0 if self.div_rst else wrap(self.moves_sent + shift, MOVES_WIDTH)
        self.div_rst = bool(div_hold) or retry
        self.armed = True
        self.aligned, self.retried = align, retry
        self.code, self.e, self.hold, self.align = code, e, hold, align
        self.code_moves = self.word_moves

        # the divider reset clears the fb-domain counts and sets the bypass at once
        if self.div_rst:
            self.bypass = True
            self.moves_taken = self.moves_in_fb = self.moves_at_fb = 0

        self.r = self.kr_residue
        self.kr_residue = residue((self.older + [self.acc])[0])
        self.kr = residue_term(k_gain, self.kr_residue)

        total, modulus = self.accumulated(phase_shift)
        self.older = (self.older + [self.acc])[1:]
        self.acc = total & ((1 << FRAC_BITS) - 1)
        self.modulus = modulus
        self.lfsr = lfsr_next(self.lfsr)
        self.dither = bool(dither_en)
        self.fcw = fcw
        # the modulus register's table: from the reference edge before this one it held these moduli
        self.table_modulus, self.table_second = self.modulus, self.restart()[1]

    def ref_edge(self, k_inv, fcw):
        """A rising reference edge before the ckr edge that follows it: the modulus register's table
        takes the accumulator's modulus and the second restart modulus that that ckr edge will register,
        from the registers as they stand and the k_inv and word that it will see. A fall of fb between
        the two edges loads from them; a caller that never calls this has the table follow each edge."""
        _, modulus = self.accumulated(alignment_shift(self.e, k_inv) if self.align else 0)
        ready = self.restart_ready or (self.div_rst and self.armed)
        self.table_modulus = modulus
        self.table_second = restart_pair(fcw, modulus, ready)[1]

    def accumulated(self, phase_shift):
        """(sum, modulus) that the next ckr edge takes into the accumulator and the modulus, from the
        held word, the accumulator, the dither and the alignment's phase shift as they stand."""
        held = self.fcw
        frac = held & ((1 << FRAC_BITS) - 1)
        total = self.acc + frac + dither_bit(self.lfsr, self.dither, frac) - (phase_shift << (FRAC_BITS - COEF_FRAC))
        return total, max(MODULUS_MIN, min(MODULUS_MAX, (held >> FRAC_BITS) + (total >> FRAC_BITS)))

    def restart(self):
        """(first, second) restart moduli as the registers hold them: from the held word, or the
        accumulator's modulus before the first release or below a word of 13."""
        return restart_pair(self.fcw, self.modulus, self.restart_ready)

    def capture(self):
        """The capture register at done: the moves inside the converted fb edge go with its word."""
        self.word_moves = self.moves_at_fb

    def fb_rise(self):
        """A rise of fb: the moves inside this fb edge, counted at the fall before, are held for its
        conversion."""
        if not self.div_rst:
            self.moves_at_fb = self.moves_in_fb

    def fb_fall(self):
        """Load the modulus register on a fall of fb from its table, the moduli of this ckr edge, or of
        the coming one after a reference edge (ref_edge); the first fall after the release loads the
        second restart modulus. Returns (ext, p) after the fall, the first restart
        modulus while the divider is held. The release after reset, which no hold of the controller's
        came before, takes the accumulator's modulus instead.

        Each fall takes up to MOVE_LIMIT of the moves sent and not yet taken off the modulus it loads,
        which is then clamped to 8..31 with the move counted whole. The fall reads the count as it stood
        at the last falling ckr edge, which for a fall inside ckr's high phase is the count before this
        edge's moves. A modulus loaded at a fall sets the division that ends two fb
        edges later, so the moves inside the next fb edge are those taken before this fall."""
        first = self.restart()[0]
        move = move_now(self.moves_sent_late, self.moves_taken)
        loaded = (self.table_second if self.bypass else self.table_modulus) - move
        self.setting = divider_setting(max(MODULUS_MIN, min(MODULUS_MAX, loaded)))
        if not self.div_rst:
            self.moves_in_fb = self.moves_taken
            self.moves_taken = wrap(self.moves_taken + move, MOVES_WIDTH)
        self.bypass = self.div_rst
        return divider_setting(first) if self.bypass else self.setting

    def divider_modulus(self):
        """The modulus that the divider takes at a division boundary now: the first restart modulus
        while the register is bypassed, the held one, moves taken, after an fb fall."""
        if self.bypass:
            return self.restart()[0]
        ext, p = self.setting
        return MODULUS_MIN + p if ext else 16 + p


def code_delay(edges=8):
    """ckr edges from the one that reads a new capture word to the one whose fine code shows it, 0 when
    the fine code follows the conversion at the same edge."""
    settings = {"fcw": 24 << FRAC_BITS, "setpoint": 12 << GAIN_FRAC, "k_gain": 8 << GAIN_FRAC,
                "k_inv": (1 << COEF_FRAC) // 8, "kp": 1 << (COEF_FRAC - 3), "ki": 1 << (COEF_FRAC - 6),
                "g_inv": 64 << G_INV_FRAC, "fine_center": FINE_RESET, "loop_en": True, "dither_en": False}
    changed = edges // 2
    quiet, moved = Loop(), Loop()
    for edge in range(edges):
        quiet.step((1 << 12) - 1, **settings)
        moved.step((1 << (20 if edge == changed else 12)) - 1, **settings)
        if moved.fine_code != quiet.fine_code:
            return edge - changed
    raise ValueError(f"a new capture word moved no fine code within {edges} ckr edges")


K_FRAC = 16
K_INIT = 32 << K_FRAC
K_MIN = 8 << K_FRAC
K_MAX = 60 << K_FRAC
K_LEARN_SHIFT = 28 - K_FRAC + 1
K_SETTLE_SHIFT = K_LEARN_SHIFT + 2
K_COARSE_CYCLES = 64
K_TRACK_SHIFT = 28 - K_FRAC + 6
K_EDGE = 1 << (FRAC_BITS - 6)
RECIPROCAL_STEPS = 16

SPREAD_PERIOD = 7936
SPREAD_COEF = 5412
SPREAD_SHIFT = 32

LOCK_WINDOW = 16
SATURATED_CYCLES = 4
WIDE_CYCLES = 16
LOCK_LIMIT = 2 << GAIN_FRAC
# the lock detector's history holds e in sixteenths of an LSB, and its frequency threshold is
# 0.0016 N K LSB, 0.0256 N K sixteenths, with 0.0256 as LOCK_COEF / 2^12
LOCK_HISTORY_FRAC = 4
LOCK_HISTORY_BITS = LOCK_HISTORY_FRAC + 2
LOCK_COEF = 105


def k_gain_of(k_value):
    """K in Q6.8 from the learnt value in Q6.16."""
    return (k_value + (1 << (K_FRAC - 9))) >> (K_FRAC - 8)


def setpoint_of(k_gain):
    """(64 - K)/2 in Q6.8."""
    return (((WORD_BITS << GAIN_FRAC) - k_gain) & OFFSET_MASK) >> 1


@dataclass
class GainK:
    """Register state of vinsco_gain_k: K by LMS, at a quarter of the learning step after the first
    K_COARSE_CYCLES cycles of learning, and 1/K by a back-to-back sequential divider."""

    k_value: int = K_INIT
    k_inv: int = (1 << COEF_FRAC) // (K_INIT >> K_FRAC)
    busy: bool = False
    steps: int = 0
    divisor: int = 0
    valid: bool = False
    quotient: int = 0
    learn_count: int = 0

    @property
    def k_gain(self):
        return k_gain_of(self.k_value)

    @property
    def setpoint(self):
        return setpoint_of(self.k_gain)

    def step(self, init, learn, track, word, code, e, r):
        """Apply one ckr edge; e is signed Q7.8 and r the Q1.20 residue behind it."""
        correlation = e * (r - (1 << (FRAC_BITS - 1)))
        if not learn:
            change = correlation >> K_TRACK_SHIFT
        elif self.learn_count < K_COARSE_CYCLES:
            change = correlation >> K_LEARN_SHIFT
        else:
            change = correlation >> K_SETTLE_SHIFT
        fraction = word & ((1 << FRAC_BITS) - 1)
        off_integer = K_EDGE < fraction < (1 << FRAC_BITS) - K_EDGE
        update = code not in (0, CODE_MAX) and (learn or (track and off_integer))

        k_gain = self.k_gain
        if self.valid:
            self.k_inv = self.quotient
        if not self.busy:
            self.valid = False
            if (1 << 24) >> RECIPROCAL_STEPS >= k_gain:
                self.quotient, self.valid = (1 << 16) - 1, True
            else:
                self.busy, self.divisor, self.steps = True, k_gain, RECIPROCAL_STEPS
        else:
            self.valid = False
            self.steps -= 1
            if self.steps == 0:
                self.busy, self.valid = False, True
                self.quotient = (1 << 24) // self.divisor

        if init:
            self.k_value = K_INIT
        elif update:
            self.k_value = max(K_MIN, min(K_MAX, self.k_value + change))
        self.learn_count = min(self.learn_count + 1, 127) if learn else 0


@dataclass
class Spread:
    """Register state of vinsco_spread: the triangle offset subtracted from the word. The word and then
    its step, the word times SPREAD_COEF, are registered, so the ramp moves by the word of two edges
    before."""

    phase: int = 0
    depth: int = 0
    word: int = 0
    change: int = 0

    @property
    def offset(self):
        return (self.depth >> SPREAD_SHIFT) & ((1 << 25) - 1)

    def step(self, enable, hold, word):
        if (enable or self.phase != 0) and not hold:
            if self.phase == SPREAD_PERIOD - 1:
                self.phase, self.depth = 0, 0
            else:
                sign = 1 if self.phase < SPREAD_PERIOD // 2 else -1
                self.depth = (self.depth + sign * self.change) & ((1 << 50) - 1)
                self.phase += 1
        self.change = (self.word * SPREAD_COEF) & ((1 << 38) - 1)
        self.word = word


@dataclass
class LockDetect:
    """Register state of vinsco_lock_detect: locked rises at the edge whose e closes a window of 17
    settled edges (16 reference cycles) whose first and last e differ by at most the threshold."""

    settled_count: int = 0
    saturated_count: int = 0
    wide_count: int = 0
    locked: bool = False
    lost: bool = False
    # e[9:4] of the last LOCK_WINDOW edges as signed sixteenths, the newest first
    history: list = field(default_factory=lambda: [0] * LOCK_WINDOW)
    word_held: int = 0
    k_held: int = 0
    nk: int = 0
    threshold: int = 0

    @staticmethod
    def sample(e):
        """e[9:4] as a signed number of sixteenths of an LSB; exact for |e| under 2 LSB."""
        half = 1 << (LOCK_HISTORY_BITS - 1)
        return ((e >> (GAIN_FRAC - LOCK_HISTORY_FRAC)) + half) % (2 * half) - half

    def step(self, arm, code, e, k_gain, fcw):
        sample = self.sample(e)
        drift = abs(sample - self.history[-1])
        threshold = self.threshold
        # N in Q5.8 (the word's top 13 bits) and K in Q6.8 registered, then N K in Q11.8, then the
        # threshold in sixteenths, floored
        self.threshold = ((self.nk * LOCK_COEF) >> 20) & ((1 << LOCK_HISTORY_BITS) - 1)
        self.nk = (self.word_held * self.k_held) >> 8
        self.word_held, self.k_held = fcw >> (FRAC_BITS - 8), k_gain
        self.history = [sample] + self.history[:-1]
        if not arm:
            self.settled_count = self.saturated_count = self.wide_count = 0
            self.locked = self.lost = False
            return
        magnitude = abs(e)
        saturated = code in (0, CODE_MAX)
        settled = magnitude < LOCK_LIMIT and not saturated
        wide = 4 * magnitude > (WORD_BITS << GAIN_FRAC) - k_gain
        lose = ((saturated and self.saturated_count == SATURATED_CYCLES - 1)
                or (wide and self.wide_count == WIDE_CYCLES - 1))
        in_window = settled and self.settled_count == LOCK_WINDOW and drift <= threshold
        self.settled_count = 0 if (not settled or lose) else min(self.settled_count + 1, LOCK_WINDOW)
        self.saturated_count = 0 if (not saturated or lose) else self.saturated_count + 1
        self.wide_count = 0 if (not wide or lose) else self.wide_count + 1
        self.lost = self.locked and lose
        if lose:
            self.locked = False
        elif in_window:
            self.locked = True
