"""PRBS7 (x^7 + x^6 + 1) bits and the NRZ corner points of the top benches' data.

tools/prbs.py writes the decks' DIN sources from these functions; the eye
measurement and the model take their expected bits from them.
"""

SEED = 0x7F          # LFSR start state, fixed
WARMUP = 16          # warm-up bits before the measured PRBS7 period
PERIOD = 127
EDGE = 30e-12        # 0-100% edge of the PWL source (the inverter after it shapes it again)
TAIL_BITS = 10       # static high, then static low, after the pattern, in bits


def prbs7(count, seed=SEED):
    """count bits of PRBS7, polynomial x^7 + x^6 + 1, from a nonzero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1..127, not {seed}")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = (state << 1 | new) & 0x7F
    return bits


def stream():
    """The bits sent after TX_EN: warm-up, one PRBS7 period, then the static tail (high, low)."""
    bits = prbs7(WARMUP + PERIOD)
    return bits + [1] * TAIL_BITS + [0] * TAIL_BITS


def pwl(bits, ui, start, low, high, idle, edge=EDGE):
    """PWL corner points of an NRZ waveform: bit k occupies [start + k ui, start + (k+1) ui),
    and the level before start is idle (0 or 1)."""
    level = high if idle else low
    points = [(0.0, level)]
    for k, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            t = start + k * ui
            points += [(t, level), (t + edge, target)]
            level = target
    return points
