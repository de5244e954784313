"""Digital recombination of the three stage decisions."""
import math

VR = 0.5
DESIGN_GAIN = 4.2
WORD_MAX = 1023


def stage_digit(thermometer):
    """Signed 2.5-bit digit d in -3..3 from a 6-bit thermometer (lowest threshold first)."""
    bits = _bits(thermometer, 6)
    return sum(bits) - 3


def flash_digit(thermometer):
    """Flash digit d3 in 0..15 from a 15-bit thermometer."""
    return sum(_bits(thermometer, 15))


def _bits(thermometer, count):
    bits = [int(bit) for bit in thermometer]
    if len(bits) != count or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"expected {count} decision bits of 0 or 1, got {thermometer!r}")
    return bits


def word(d1, d2, d3, gain1=DESIGN_GAIN, gain2=DESIGN_GAIN):
    """10-bit output word (8 bits and 2 fractional bits), clipped to 0..1023."""
    if not (-3 <= d1 <= 3 and -3 <= d2 <= 3 and 0 <= d3 <= 15):
        raise ValueError(f"digits out of range: d1={d1} d2={d2} d3={d3}")
    if gain1 <= 0 or gain2 <= 0:
        raise ValueError("stage gains must be positive")
    value = 128 + 32 * d1 + (32 / gain1) * d2 + (16 / (gain1 * gain2)) * (d3 - 7.5)
    return min(max(math.floor(4 * value), 0), WORD_MAX)


def code(d1, d2, d3, gain1=DESIGN_GAIN, gain2=DESIGN_GAIN):
    """8-bit output code, the top 8 bits of the word."""
    return word(d1, d2, d3, gain1, gain2) >> 2


def ideal_code(vin):
    """Code of an ideal 8-bit converter for a differential input in volts."""
    return min(max(math.floor((vin / VR + 1) * 128), 0), 255)
