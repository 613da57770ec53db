"""PRBS7 model of the demonstration block's generator.

The sequence is x^7 + x^6 + 1, so bit n equals bit n-6 XOR bit n-7. A state
holds the last seven bits as the block's register lfsr[6:0] does, index 0 the
newest. Each word clock advances the state by four bits, which leave the block
in the order lfsr[3], lfsr[2], lfsr[1], lfsr[0], so a word lists its bits
oldest first.
"""

LENGTH = 7
WORD_BITS = 4
PERIOD = 127


class LfsrError(ValueError):
    pass


def check_state(state):
    """Return the state as a tuple, or raise LfsrError."""
    try:
        values = tuple(state)
    except TypeError:
        raise LfsrError(f"state {state!r} is not a sequence of bits") from None
    if len(values) != LENGTH:
        raise LfsrError(f"state {state!r} has {len(values)} bits, not {LENGTH}")
    for value in values:
        if not isinstance(value, int) or value not in (0, 1):
            raise LfsrError(f"state {state!r} holds {value!r}, which is not 0 or 1")
    if not any(values):
        raise LfsrError("the all-zero state never leaves itself")
    return values


def ones():
    """The state that RST forces, 1111111."""
    return (1,) * LENGTH


def step(state):
    """The state one bit later."""
    state = check_state(state)
    return (state[5] ^ state[6],) + state[:-1]


def next_word(state):
    """The state one word later and that word's bits, oldest first."""
    state = check_state(state)
    for _ in range(WORD_BITS):
        state = step(state)
    return state, tuple(reversed(state[:WORD_BITS]))


def bits(state, count):
    """The count bits that follow the state, oldest first."""
    state = check_state(state)
    stream = []
    for _ in range(count):
        state = step(state)
        stream.append(state[0])
    return stream


def find_offset(stream, window, limit):
    """The one offset below limit at which stream continues as the bits after a fill with ones.

    Only the first window bits from each offset are compared. Entries of stream
    that are not 0 or 1 (an X, say) match nothing. LfsrError is raised when no
    offset or more than one matches.
    """
    if window < 1 or limit < 1:
        raise LfsrError(f"window {window} and limit {limit} must both be at least 1")
    if len(stream) < limit - 1 + window:
        raise LfsrError(f"{len(stream)} bits cannot hold offsets up to {limit - 1} with a window of {window}")

    expected = bits(ones(), window)
    matches = [offset for offset in range(limit) if list(stream[offset:offset + window]) == expected]
    if not matches:
        seen = "".join(str(value) for value in stream[:limit - 1 + window])
        raise LfsrError(f"no offset below {limit} matches the first {window} bits after a fill with ones; "
                        f"the stream starts {seen}")
    if len(matches) > 1:
        raise LfsrError(f"offsets {matches} all match the first {window} bits after a fill with ones")
    return matches[0]
