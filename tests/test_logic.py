# ============================================================================
# test_logic.py   readers and judgement of the readout's bench
# ============================================================================
import shutil

import pytest

from model import readout
from montane import logic
from montane.logic import LogicError

PARAMS = {"CURV_WIDE_K2_RESET": 0, "CURV_WIDE_K3_RESET": 0, "CURV_HG_K2_RESET": 0, "CURV_HG_K3_RESET": 0,
          "WIDE_LO_MIN": 0, "WIDE_LO_MAX": 0xFFFF, "WIDE_SPAN_MIN": 1, "WIDE_SPAN_MAX": 0xFFFF,
          "HG_LO_MIN": 0, "HG_LO_MAX": 0xFFFF, "HG_SPAN_MIN": 1, "HG_SPAN_MAX": 0xFFFF}
TRIM = [1000 * 16, 1500 * 16, 2900 * 16, 3400 * 16, 0, 0, 0, 0]


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def test_word_tolerance_both_ways():
    assert logic.word_agrees(3200, 25.0)
    assert logic.word_agrees(3202, 25.0) and logic.word_agrees(3198, 25.0)
    assert not logic.word_agrees(3203, 25.0)
    assert not logic.word_agrees(3197, 25.0)
    assert logic.word_agrees(readout.unsigned16(-40 * 128), -40.0)
    assert not logic.word_agrees(readout.unsigned16(-40 * 128 - 3), -40.0)
    assert not logic.word_agrees(readout.unsigned16(40 * 128), -40.0)


def _events(word=None, at=3150):
    events = [("X", (0,))]
    events += [("W", (10 + k, 2 + k, value)) for k, value in enumerate(TRIM)]
    events += [("W", (18, 10, readout.trim_crc(TRIM))), ("P", (30, 0x0001, 5)), ("C", (3100, 1125, 0))]
    if word is not None:
        events.append(("V", (at, word, "1")))
    return events + [("R", (3400, 11, 3200)), ("R", (3401, 12, 0x0009)), ("E", (4000,))]


def test_replay_passes_a_good_word():
    board = logic.replay(_events(3200), PARAMS)
    assert board.failures == []
    assert board.checks["reset"] == 4 and board.checks["latency"] == 1
    assert board.checks["blanked"] == 0


@pytest.mark.parametrize("word", [3200 + 3, 3200 - 3, 0x8000])
def test_replay_fails_a_wrong_word(word):
    board = logic.replay(_events(word), PARAMS)
    assert len(board.failures) == 1 and "reference 25.0000 C" in board.failures[0]


def test_replay_fails_a_missing_or_late_word():
    assert len(logic.replay(_events(None), PARAMS).failures) == 1
    late = logic.replay(_events(3200, at=3100 + logic.WORD_CLOCKS + 1), PARAMS)
    assert len(late.failures) == 2


def test_replay_discards_a_blanked_conversion():
    events = _events(None)
    events[events.index(("C", (3100, 1125, 0)))] = ("C", (2900, 0, 1))
    board = logic.replay(events[:-3] + [("E", (4000,))], PARAMS)
    assert board.failures == [] and board.checks["blanked"] == 1


def test_replay_fails_a_refused_commit_and_status():
    events = _events(3200)
    events[events.index(("P", (30, 0x0001, 5)))] = ("P", (30, 0x0010, 5))
    assert len(logic.replay(events, PARAMS).failures) == 1


def test_conversion_at_blanking_end_is_a_bench_error():
    events = _events(None)
    events[events.index(("C", (3100, 1125, 0)))] = ("C", (3004, 1125, 0))
    with pytest.raises(LogicError, match="blanking"):
        logic.replay(events, PARAMS)


# ----------------------------------------------------------------------------
# Inputs and outputs
# ----------------------------------------------------------------------------
def test_log_reader(tmp_path):
    path = tmp_path / "readout.log"
    path.write_text("X 21\nW 30 2 35fd\nV 40 0c6c 1\nR 41 11 xxxx\nE 50\n")
    events = logic.read_log(path)
    assert events[1] == ("W", (30, 2, 0x35FD)) and events[3] == ("R", (41, 11, None))
    for text in ("X 21\nW 30 2\nE 50\n", "X 21\nW 30 2 35fg\nE 50\n", "X 21\nZ 1\nE 50\n", "X 21\nW 30 2 35fd\n"):
        path.write_text(text)
        with pytest.raises(LogicError):
            logic.read_log(path)
    with pytest.raises(LogicError):
        logic.read_log(tmp_path / "none.log")


def test_fewer_records_than_commands_fail():
    stimulus = logic.Stimulus()
    stimulus.read(11)
    stimulus.read(12)
    with pytest.raises(LogicError, match="records R"):
        logic.check_counts([("X", (0,)), ("R", (5, 11, 0)), ("E", (9,))], stimulus)


def test_params_reader(tmp_path):
    path = tmp_path / "readout_params.svh"
    lines = [f"localparam logic [15:0] {name} = 16'd{k + 1};" for k, name in enumerate(logic.PARAM_NAMES[4:])]
    lines += ["localparam logic signed [15:0] CURV_WIDE_K2_RESET = -16'sd4522;",
              "localparam logic signed [15:0] CURV_WIDE_K3_RESET = 16'sd7;",
              "localparam logic signed [15:0] CURV_HG_K2_RESET = -16'sd1;"]
    path.write_text("\n".join(lines))
    with pytest.raises(LogicError, match="CURV_HG_K3_RESET"):
        logic.read_params(path)
    path.write_text("\n".join(lines + ["localparam logic signed [15:0] CURV_HG_K3_RESET = 16'sd958;"]))
    params = logic.read_params(path)
    assert params["CURV_WIDE_K2_RESET"] == 0x10000 - 4522 and params["CURV_HG_K2_RESET"] == 0xFFFF
    assert logic.windows_of(params)["high"] == readout.Window(5, 6, 7, 8)
    with pytest.raises(LogicError):
        logic.read_params(tmp_path / "none.svh")


def test_case_readers(tmp_path):
    path = tmp_path / "transfer.csv"
    rows = [f"wide,{t},{0.52 + 0.0018 * (t + 40):.6f}" for t in range(-40, 126)]
    rows += [f"high,{t},{1.25 + 0.0036 * t:.6f}" for t in range(0, 71)]
    path.write_text("# generated\nrange,temp_c,vout_v\n" + "\n".join(rows) + "\n")
    assert logic.read_transfer(path)["high"][0][-1] == 70.0
    for garbled in (rows[:3] + ["wide,-30,abc"], rows[:3] + ["wide,-30"], rows[:50]):
        path.write_text("# generated\nrange,temp_c,vout_v\n" + "\n".join(garbled) + "\n")
        with pytest.raises(LogicError):
            logic.read_transfer(path)
    path.write_text("range,temp_c,vout_v\n" + "\n".join(rows) + "\n")
    with pytest.raises(LogicError):
        logic.read_transfer(path)
    with pytest.raises(LogicError):
        logic.read_mismatch(tmp_path / "none.csv")


def test_no_sources_fail(tmp_path):
    with pytest.raises(LogicError, match="no SystemVerilog"):
        logic.simulate(tmp_path, tmp_path, logic.Stimulus())


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_compile_error_fails(tmp_path):
    (tmp_path / "readout.sv").write_text("module readout(input logic clk;\nendmodule\n")
    with pytest.raises(LogicError, match="iverilog exited"):
        logic.simulate(tmp_path, tmp_path, logic.Stimulus())
