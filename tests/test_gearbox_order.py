"""Bit order of the gearboxes against the lane bench's serializer drive and slicer parity."""

import pytest

from benches import icarus, lane, tx_stimulus
from model import bits

WORDS = 24
PAIRS = 8 * 20
SEEDS = (0x7F, 0x35, 0x4B, 0x12, 0x66, 0x01, 0x5A, 0x2C)
SKIPPED = 2


def dq_streams():
    return [[int(bit) for bit in bits.prbs7(2 * PAIRS, state=seed)] for seed in SEEDS]


def run(folder):
    tx_stream = [int(bit) for bit in bits.prbs7(16 * WORDS, state=0x35)]
    (folder / "tx_words.mem").write_text("".join("%04x\n" % word for word in bits.words(tx_stream)))

    streams = dq_streams()
    for name in ("rise", "fall"):
        decided = [stream[lane.SLICER_PARITY[name]::2] for stream in streams]
        rows = [sum(decided[dq][pair] << dq for dq in range(8)) for pair in range(PAIRS)]
        (folder / ("q_%s.mem" % name)).write_text("".join("%02x\n" % row for row in rows))

    executable = icarus.build(folder, "tb_gearbox_order")
    record = icarus.simulate(executable, folder, ["words=%d" % WORDS, "pairs=%d" % PAIRS], "order")
    if record["end"] is None:
        raise icarus.IcarusError("the order testbench did not reach its end")
    return tx_stream, streams, record


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    return run(tmp_path_factory.mktemp("gearbox_order"))


def alignment(received, sent):
    """Offsets at which the received bits are a run of the sent stream."""
    return [offset for offset in range(len(sent) - len(received) + 1)
            if sent[offset:offset + len(received)] == received]


def test_transmit_inputs_follow_serializer_drive(result):
    tx_stream, _, record = result
    expected = tx_stimulus.input_bits(tx_stream)
    nibbles = record["nibbles"]
    assert len(nibbles) == 4 * WORDS
    for index, key in enumerate(tx_stimulus.INPUTS):
        assert [nibble >> index & 1 for nibble in nibbles] == expected[key], key


def test_received_words_follow_slicer_parity(result):
    _, streams, record = result
    assert sorted(record["rx"]) == list(range(8))
    for dq, stream in enumerate(streams):
        words = record["rx"][dq][SKIPPED:]
        assert len(words) >= 12
        received = [int(bit) for bit in bits.unwords(words)]
        offsets = alignment(received, stream)
        # the rise bit of every pair must land in an even word bit
        assert len(offsets) == 1 and offsets[0] % 2 == 0, (dq, offsets)


def test_alignment_rejects_a_swapped_pair():
    stream = [int(bit) for bit in bits.prbs7(64, state=0x35)]
    swapped = [stream[index ^ 1] for index in range(32)]
    assert alignment(stream[4:36], stream) == [4]
    assert alignment(swapped, stream) == []


def test_printout_out_of_order_is_refused():
    with pytest.raises(icarus.IcarusError):
        icarus.parse("nibble 0 a\nnibble 2 b\n")
    with pytest.raises(icarus.IcarusError):
        icarus.parse("rx_word 3 1 00ff\n")
    record = icarus.parse("nibble 0 a\nrx_word 3 0 00ff\nend 1\n")
    assert record["nibbles"] == [10] and record["rx"] == {3: [0xFF]}
