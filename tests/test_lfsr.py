import shutil
import subprocess

import pytest

from conftest import CASES, fresh_folder, verilog_models
from knitshift import lfsr
from knitshift.views import BUILD

ROOT = BUILD.parent
BENCH = CASES / "lfsr_order_bench.v"
WORDS_CHECKED = 40


def all_states():
    return [tuple(code >> index & 1 for index in range(lfsr.LENGTH)) for code in range(1, 2 ** lfsr.LENGTH)]


def written_sequence():
    lines = (CASES / "prbs7_after_ones.txt").read_text().splitlines()
    assert lines[0].startswith("#")
    sequence = [int(digit) for line in lines[1:] for digit in line.replace(" ", "")]
    assert len(sequence) >= 28 and set(sequence) == {0, 1}
    return sequence


# Model

@pytest.mark.parametrize("start", all_states(), ids=lambda state: "".join(map(str, reversed(state))))
def test_period(start):
    state = lfsr.step(start)
    steps = 1
    while state != start and steps < 2 * lfsr.PERIOD:
        state = lfsr.step(state)
        steps += 1
    assert steps == lfsr.PERIOD


def test_bits_after_ones():
    sequence = written_sequence()
    assert lfsr.bits(lfsr.ones(), len(sequence)) == sequence

    # The same bits a word at a time
    state, stream = lfsr.ones(), []
    while len(stream) < len(sequence):
        state, word = lfsr.next_word(state)
        stream.extend(word)
    assert stream[:len(sequence)] == sequence


def test_word_from_state():
    start = (0, 0, 0, 0, 0, 0, 1)
    state, word = lfsr.next_word(start)
    assert word == (1, 0, 0, 0)
    assert lfsr.bits(start, 4) == list(word)
    assert word == (state[3], state[2], state[1], state[0])


@pytest.mark.parametrize("state, message", [
    ((0,) * 7, "all-zero"),
    ((1,) * 6, "has 6 bits"),
    ((1,) * 8, "has 8 bits"),
    ((), "has 0 bits"),
    ((1, 0, 0, 0, 0, 0, 2), "holds 2"),
    ((1, 0, 0, 0, 0, 0, -1), "holds -1"),
    ((1, 0, 0, 0, 0, 0, 1.0), "holds 1.0"),
    ((1, 0, 0, 0, 0, 0, None), "holds None"),
    ("1111111", "holds '1'"),
    (127, "not a sequence"),
])
def test_refused_states(state, message):
    for call in (lfsr.check_state, lfsr.step, lfsr.next_word, lambda state: lfsr.bits(state, 4)):
        with pytest.raises(lfsr.LfsrError, match=message):
            call(state)


# Offset search

def stream_at(offset, total):
    return [1] * offset + lfsr.bits(lfsr.ones(), total - offset)


@pytest.mark.parametrize("offset", [0, 1, 15])
def test_offset_found(offset):
    assert lfsr.find_offset(stream_at(offset, 40), 16, 16) == offset


def test_offset_past_limit():
    with pytest.raises(lfsr.LfsrError, match="no offset below 16"):
        lfsr.find_offset(stream_at(16, 40), 16, 16)


def test_offset_found_twice():
    stream = lfsr.bits(lfsr.ones(), 8) * 2 + [0] * 8
    with pytest.raises(lfsr.LfsrError, match=r"offsets \[0, 8\] all match"):
        lfsr.find_offset(stream, 8, 9)


@pytest.mark.parametrize("stream, window, limit, message", [
    (stream_at(0, 5) + ["x"] + stream_at(0, 20)[6:], 16, 1, "no offset below 1"),
    (lfsr.bits(lfsr.ones(), 15), 16, 1, "15 bits cannot hold"),
    (stream_at(3, 20), 16, 6, "20 bits cannot hold offsets up to 5"),
    (stream_at(0, 20), 0, 4, "must both be at least 1"),
    (stream_at(0, 20), 4, 0, "must both be at least 1"),
])
def test_offset_refused(stream, window, limit, message):
    with pytest.raises(lfsr.LfsrError, match=message):
        lfsr.find_offset(stream, window, limit)


# Order in the block's RTL

def simulate_block(folder):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    sources = [*verilog_models(), ROOT / "block/kn_link_blk.v", BENCH]
    program = folder / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


def read_bench(lines):
    """States and serial bits after RST falls, and the last state before."""
    assert lines.count("RELEASE") == 1, "the bench printed RELEASE once"
    release = lines.index("RELEASE")
    states, serial = [], []
    for line in lines[release + 1:]:
        kind, _, value = line.partition(" ")
        if kind == "STATE":
            assert len(value) == lfsr.LENGTH and set(value) <= set("01"), line
            states.append(tuple(int(digit) for digit in reversed(value)))
        elif kind == "SERIAL":
            serial.append(int(value) if value in ("0", "1") else value)
        else:
            raise AssertionError(f"unexpected line {line!r}")
    before = [line for line in lines[:release] if line.startswith("STATE ")]
    assert before, "no state printed before RST fell"
    return before[-1], states, serial


def test_order_in_rtl(request):
    held, states, serial = read_bench(simulate_block(fresh_folder(request, "tests-lfsr")))
    assert held == "STATE 1111111"
    assert len(states) >= WORDS_CHECKED

    # Register after each word clock edge
    state, words = lfsr.ones(), []
    for index, seen in enumerate(states[:WORDS_CHECKED]):
        state, word = lfsr.next_word(state)
        assert seen == state, f"word {index}: register {seen}, model {state}"
        words.extend(word)

    # Serial output, whose first bits after RST falls are ones
    offset = lfsr.find_offset(serial, 16, 32)
    assert set(serial[:offset]) == {1}
    count = min(len(words), len(serial) - offset)
    assert count >= 4 * (WORDS_CHECKED - 4)
    assert serial[offset:offset + count] == words[:count]
