"""Bit map of the sequencer's phase vector"""

# X tap copies in the order of the vector: (tap delay j of z^-j, copy, copies)
X_TAPS = [(1, 0, 1), (2, 0, 2), (2, 1, 2), (3, 0, 2), (3, 1, 2), (4, 0, 2), (4, 1, 2),
          (5, 0, 3), (5, 1, 3), (5, 2, 3), (6, 0, 3), (6, 1, 3), (6, 2, 3)]
Y_TAPS = 2
PHASES = 60
AWAKE = PHASES             # bias and phase-driver clock on, active high, above the switch phases
WIDTH = PHASES + 1
PORT_WIDTH = 64


def from_port(vector):
    """Phase bits, indexed by bit, from the two 32-bit ports printed high word first (most significant bit first)."""
    port = [int(character) for character in reversed(vector)]
    if len(port) != PORT_WIDTH or any(port[WIDTH:]):
        raise ValueError("the port vector has the wrong width or a bit set above awake")

    # switch phases are active low on the port
    active_low = [0 if bit in (A_MASK, C_MASK, S_MASK, HOLD, AWAKE) else 1 for bit in range(WIDTH)]
    return [level ^ low for level, low in zip(port[:WIDTH], active_low)]


Y_BASE = 3 * len(X_TAPS)
A_WINDOW = Y_BASE + 3 * Y_TAPS
A_MASK, A_DUMP = A_WINDOW + 1, A_WINDOW + 2
C_WINDOW = A_WINDOW + 3
C_MASK, C_DUMP = C_WINDOW + 1, C_WINDOW + 2
S_WINDOW = C_WINDOW + 3
S_MASK = S_WINDOW + 1
HOLD = S_WINDOW + 2
FB_ON, FB_CLEAR, RESET_1, RESET_2, CMFB_1, CMFB_2 = (HOLD + offset for offset in range(1, 7))


def x_bits(index):
    """Bottom-plate window, top-plate and dump bits of X tap copy `index`."""
    return 3 * index, 3 * index + 1, 3 * index + 2


def y_bits(index):
    return Y_BASE + 3 * index, Y_BASE + 3 * index + 1, Y_BASE + 3 * index + 2


def closed_switches(bits, clock_high):
    """Which switch groups are closed in one half period, after the phase driver's retiming gates.

    bits is the phase vector as a list indexed by bit; tap bottom plates close only while the clock is
    low, the branch bottom plates open at the clock edge where their mask is set.
    """
    closed = {}
    for index in range(len(X_TAPS)):
        window, top, dump = x_bits(index)
        closed[f"x{index}.bottom"] = bool(bits[window]) and not clock_high
        closed[f"x{index}.top"] = bool(bits[top])
        closed[f"x{index}.dump"] = bool(bits[dump])
    for index in range(Y_TAPS):
        window, top, dump = y_bits(index)
        closed[f"y{index}.bottom"] = bool(bits[window]) and not clock_high
        closed[f"y{index}.top"] = bool(bits[top])
        closed[f"y{index}.dump"] = bool(bits[dump])
    closed["a.track"] = bool(bits[A_WINDOW]) and not (clock_high and bits[A_MASK])
    closed["a.dump"] = bool(bits[A_DUMP])
    closed["c.track"] = bool(bits[C_WINDOW]) and not (not clock_high and bits[C_MASK])
    closed["c.dump"] = bool(bits[C_DUMP])
    closed["sh.track"] = bool(bits[S_WINDOW]) and not (not clock_high and bits[S_MASK])
    closed["sh.flip"] = bool(bits[HOLD])
    closed["fb.on"] = bool(bits[FB_ON])
    closed["fb.clear"] = bool(bits[FB_CLEAR])
    closed["cmfb.refresh"] = bool(bits[CMFB_1]) and clock_high
    closed["cmfb.share"] = bool(bits[CMFB_2]) and not clock_high
    return closed


def conflicts():
    """Pairs of switch groups that must never be closed together, nor one close within half a period of the other opening."""
    pairs = []
    for prefix in [f"x{index}" for index in range(len(X_TAPS))] + [f"y{index}" for index in range(Y_TAPS)]:
        pairs += [(f"{prefix}.bottom", f"{prefix}.dump"), (f"{prefix}.top", f"{prefix}.dump")]
    pairs += [("a.track", "a.dump"), ("c.track", "c.dump"), ("sh.track", "sh.flip"), ("fb.on", "fb.clear")]
    return pairs
