"""Bit-exact model of the loop logic arithmetic, one ckr edge at a time."""

from dataclasses import dataclass, field

FRAC_BITS = 20
RESIDUE_DELAY = 3
GAIN_FRAC = 8
COEF_FRAC = 16
PHI_INT = 4
INTEG_INT = 4
INTEG_FRAC = 32
STEER_FRAC = 16
G_INV_FRAC = 7
FINE_UNITS = 256
MODULUS_MIN = 8
MODULUS_MAX = 31
CODE_MAX = 31

LFSR_BITS = 23
LFSR_SEED = 1

E_WIDTH = 15
PHI_WIDTH = 1 + PHI_INT + COEF_FRAC
INTEG_WIDTH = 1 + INTEG_INT + INTEG_FRAC


def saturate(value, width):
    """Clamp a signed integer to a two's-complement width."""
    top = (1 << (width - 1)) - 1
    return max(-top - 1, min(top, value))


def signed(value, width):
    """Read a raw width-bit word as two's complement."""
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


def encode(word):
    """5-bit code of a 32-bit capture word.

    The ones count is the number of comparators that fired, whatever their order, so bubbles cost
    nothing. A reversed edge (two low bits clear, two high bits set) is read as 0.
    """
    if not 0 <= word < 1 << 32:
        raise ValueError(f"capture word out of range: {word!r}")
    if word & 0x3 == 0 and word >> 30 == 0x3:
        return 0
    return min(bin(word).count("1"), CODE_MAX)


def residue(acc):
    """Residue in Q1.20, 2^20 - acc, so 1 when acc is 0."""
    if not 0 <= acc < 1 << FRAC_BITS:
        raise ValueError(f"accumulator out of range: {acc!r}")
    return (1 << FRAC_BITS) - acc


def residue_term(k_gain, residue_value):
    """K r rounded to Q5.8."""
    return (k_gain * residue_value + (1 << (FRAC_BITS - 1))) >> FRAC_BITS


def phase_error(code, setpoint, kr, k_inv):
    """Return (e, phi): e in Q6.8 TDC LSB, phi in Q4.16 DCO periods, both signed."""
    e = (code << GAIN_FRAC) - setpoint - kr
    phi = (e * k_inv + (1 << (GAIN_FRAC - 1))) >> GAIN_FRAC
    return e, saturate(phi, PHI_WIDTH)


def pi_step(integ, phi, kp, ki, loop_en, hold):
    """Return (integ_next, tune): integ in Q4.32, tune in Q5.32, both signed."""
    if not loop_en:
        integ_next = 0
    elif hold:
        integ_next = integ
    else:
        integ_next = saturate(integ + ki * phi, INTEG_WIDTH)
    return integ_next, integ_next + kp * phi


def fine_code(tune, g_inv, fine_center, loop_en):
    """Fine code 0..256 from tune (Q5.32) through g_inv (Q9.7)."""
    if not loop_en:
        return min(fine_center, FINE_UNITS)
    coarse = tune >> (INTEG_FRAC - STEER_FRAC)
    shift = STEER_FRAC + G_INV_FRAC
    steer = (coarse * g_inv + (1 << (shift - 1))) >> shift
    return max(0, min(FINE_UNITS, fine_center - steer))


def thermometer(code):
    """fine[255:0] as an integer, bit i set when i < code."""
    return (1 << code) - 1


def divider_setting(modulus):
    """Return (ext, p) for a modulus 8..31."""
    if not MODULUS_MIN <= modulus <= MODULUS_MAX:
        raise ValueError(f"modulus out of range: {modulus!r}")
    if modulus >= 16:
        return 0, modulus - 16
    return 1, modulus - 8


def lfsr_next(state):
    """One step of the x^23 + x^18 + 1 Fibonacci LFSR, shifting towards bit 0."""
    feedback = (state ^ (state >> 18)) & 1
    return (state >> 1) | (feedback << (LFSR_BITS - 1))


@dataclass
class Loop:
    """Register state of vinsco_loop, advanced one ckr edge at a time."""

    acc: int = 0
    older: list = field(default_factory=lambda: [0] * (RESIDUE_DELAY - 2))
    kr: int = 0
    lfsr: int = LFSR_SEED
    modulus: int = 16
    integ: int = 0
    fine_code: int = 128
    code: int = 0
    e: int = 0

    def step(self, word, fcw, setpoint, k_gain, k_inv, kp, ki, g_inv, fine_center, loop_en, dither_en):
        """Apply one ckr edge with the capture register holding word.

        K r is registered one edge ahead from the accumulator as it stood RESIDUE_DELAY - 2 updates
        before this edge's, so at edge m it uses the accumulator after edge m - RESIDUE_DELAY and k_gain
        of edge m - 1.
        """
        code = encode(word)
        e, phi = phase_error(code, setpoint, self.kr, k_inv)
        self.kr = residue_term(k_gain, residue((self.older + [self.acc])[0]))
        hold = code in (0, CODE_MAX)
        integ, tune = pi_step(self.integ, phi, kp, ki, loop_en, hold)
        self.fine_code = fine_code(tune, g_inv, fine_center, loop_en)
        self.integ = integ
        self.code = code
        self.e = e

        frac = fcw & ((1 << FRAC_BITS) - 1)
        dither = (self.lfsr & 1) if dither_en else 0
        total = self.acc + frac + dither
        carry = total >> FRAC_BITS
        self.older = (self.older + [self.acc])[1:]
        self.acc = total & ((1 << FRAC_BITS) - 1)
        self.modulus = max(MODULUS_MIN, min(MODULUS_MAX, (fcw >> FRAC_BITS) + carry))
        self.lfsr = lfsr_next(self.lfsr)
