# ---------------------------------------------------------------------------
# test_column_sequence  column bench sequences and their stimulus files
# ---------------------------------------------------------------------------

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import column_sequence as sequence  # noqa: E402


def test_column_sequence_covers_every_count_and_the_read_back():
    codes = sequence.expected_codes(sequence.column_sequence())
    assert set(range(17)) <= set(codes)
    assert codes[:6] == [16, 1, 0, 16, 0, 15]
    assert codes[-3:] == [8, 0, 8]
    assert len(codes) <= 24


def test_weights_follow_the_writes():
    steps = [("write", [(3, 1), (5, 1), (3, 0)]), ("convert", [0b101000, 0b1000])]
    assert sequence.expected_codes(steps) == [1, 0]


def test_reading_a_row_never_written_fails():
    steps = [("write", [(0, 1)]), ("convert", [0b11])]
    try:
        sequence.expected_codes(steps)
    except ValueError:
        return
    raise AssertionError("an unwritten row was read")


def test_zero_rows_differ_from_their_neighbours_in_every_address_bit():
    for row in sequence.ZERO_ROWS:
        for bit in range(4):
            assert row ^ (1 << bit) not in sequence.ZERO_ROWS


def test_first_frame_waits_eight_cycles_after_run_is_taken():
    inputs, frames, _ = sequence.schedule(sequence.column_sequence())
    first_run = min(k for k, level in inputs["RUN"].items() if level)
    assert frames[0] - first_run == 8


def test_activation_is_steady_around_the_phase0_falling_edge():
    inputs, frames, _ = sequence.schedule(sequence.column_sequence())
    for phase0 in frames:
        for row in range(16):
            assert not any(phase0 - 1 <= k <= phase0 + 1 for k in inputs[f"ACT{row}"])


def test_committed_stimulus_files_match_the_sequences():
    column = sequence.stimulus(sequence.column_sequence(), "column_stimulus  weight writes and conversions, column bench")
    power = sequence.stimulus(sequence.power_sequence(), "power_stimulus  count 15 and count 16 frames, power bench")
    assert (ROOT / "benches" / "column_stimulus.sp").read_text() == column
    assert (ROOT / "benches" / "power_stimulus.sp").read_text() == power
    writes = sequence.stimulus(sequence.writes_sequence(), sequence.WRITES_TITLE)
    assert (ROOT / "benches" / "routed_writes_stimulus.sp").read_text() == writes


def test_writes_sequence_flips_every_row_and_reads_each_pattern_back():
    steps = sequence.writes_sequence()
    assert [bit for _, bit in steps[0][1]] == [0, 1] * 8
    assert [bit for _, bit in steps[2][1]] == [1, 0] * 8
    assert [row for row, _ in steps[0][1]] == list(range(16))
    assert sequence.expected_codes(steps) == [8, 8, 0, 8, 0, 8]
