"""Control words of the analog blocks, as the logic drives them."""

# Gray code of the four PI input phases: I, Q, Ib, Qb
PHASE_GRAY = (0b00, 0b01, 0b11, 0b10)

PI_CELLS = 16
PI_CODES = 64
BOOST_CODES = 16


def pi_phases(code):
    """Input phase (0 I, 1 Q, 2 Ib, 3 Qb) steered by each of the 16 unit cells at a PI code.

    Code 16 q + m puts cells 0 to m-1 on phase q+1 and the rest on phase q, so a step
    of one code moves exactly one cell by one Gray step, across quadrants and the wrap too.
    """
    if not 0 <= code < PI_CODES:
        raise ValueError(f"PI code {code} is outside 0 to {PI_CODES - 1}")
    quadrant, moved = divmod(code, PI_CELLS)
    return [(quadrant + 1) % 4 if cell < moved else quadrant for cell in range(PI_CELLS)]


def pi_bits(code):
    """The 32 select wires of one PI, s[2k] the low and s[2k+1] the high Gray bit of cell k."""
    bits = []
    for phase in pi_phases(code):
        gray = PHASE_GRAY[phase]
        bits += [gray & 1, gray >> 1]
    return bits


def boost_bits(code):
    """Thermometer boost_therm[14:0]: code n sets wires 0 to n-1."""
    if not 0 <= code < BOOST_CODES:
        raise ValueError(f"boost code {code} is outside 0 to {BOOST_CODES - 1}")
    return [int(wire < code) for wire in range(BOOST_CODES - 1)]


def binary_bits(code, width):
    """Binary word, bit 0 first."""
    if not 0 <= code < 1 << width:
        raise ValueError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]
