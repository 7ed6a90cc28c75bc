# ============================================================================
# test_logic.py    Oracle, readers and reset test of the logic bench
# ============================================================================

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic.py"

spec = importlib.util.spec_from_file_location("logic", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

# Tone against code as the control deck has it, with 2 MHz at a chosen position
BANK_FIXED = 0.72
BANK_STEP  = 0.71 / 31


def bank_law(position):
    capacitance = [BANK_FIXED + BANK_STEP * code for code in range(32)]
    centre = BANK_FIXED + BANK_STEP * position
    return [2e6 * centre / value for value in capacitance]


# ----------------------------------------------------------------------------
# Oracle
# ----------------------------------------------------------------------------

def test_nearest_code_known_answer():
    assert logic.nearest_codes(bank_law(6.0)) == {6}
    assert logic.nearest_codes(bank_law(20.0)) == {20}


@pytest.mark.parametrize("position, nearer", [(5.3, 5), (5.7, 6)])
def test_nearest_code_both_orders(position, nearer):
    assert logic.nearest_codes(bank_law(position)) == {nearer}


def test_nearest_code_allows_both_within_resolution():
    assert logic.nearest_codes(bank_law(12.5)) == {12, 13}


@pytest.mark.parametrize("position, end", [(-4.0, 0), (36.0, 31)])
def test_nearest_code_beyond_range(position, end):
    assert logic.nearest_codes(bank_law(position)) == {end}


def test_nearest_code_needs_whole_law():
    with pytest.raises(ValueError):
        logic.nearest_codes(bank_law(6.4)[:31])


@pytest.mark.parametrize("position, result", [(6.3, 6), (6.7, 7)])
def test_search_sequence_known_answer(position, result):
    assert logic.search_sequences(bank_law(position)) == {((16, 8, 4, 6, 7, 6, 7), result)}


def test_search_sequence_allows_either_close_pair():
    assert {result for _, result in logic.search_sequences(bank_law(6.4))} == {6, 7}


def test_search_sequence_ends_at_top_without_pair():
    assert logic.search_sequences(bank_law(40.0)) == {((16, 24, 28, 30, 31), 31)}


def test_search_sequence_branches_on_a_close_trial():
    # Code 16 counts 160.0 here, so its bit may go either way
    sequences = logic.search_sequences(bank_law(16.0))
    assert {codes[1] for codes, _ in sequences} == {8, 24}


def test_counts_scale_with_periods():
    assert logic.count_of(2e6, 16) == pytest.approx(160)
    assert logic.count_of(1e6, 32) == pytest.approx(640)


# ----------------------------------------------------------------------------
# VCD reader
# ----------------------------------------------------------------------------

VCD = """$date today $end
$timescale 1 ps $end
$var wire 1 ! done_d $end
$var wire 1 " code0_d $end
$enddefinitions $end
$dumpvars
0!
1"
$end
#2500000
1!
#2600000
0"
x!
"""


def test_vcd_known_answer():
    changes = logic.read_vcd(VCD, ["done_d", "code0_d"])
    assert changes["done_d"] == [(0.0, "0"), (2.5e-6, "1"), (2.6e-6, "x")]
    assert changes["code0_d"] == [(0.0, "1"), (2.6e-6, "0")]
    trace = logic.Trace(changes)
    assert trace.edges("done_d") == [2.5e-6]
    assert trace.high("done_d", 2.55e-6)
    assert not trace.high("done_d", 2.65e-6)


@pytest.mark.parametrize("text", [
    VCD.replace("#2600000", "#26oo000"),
    VCD.replace("1!\n", "1?\n"),
    VCD.replace("$timescale 1 ps $end", "$timescale 1 parsec $end"),
    VCD.split("$enddefinitions")[0],
    "",
])
def test_vcd_garbled_fails(text):
    with pytest.raises(logic.SimulationError):
        logic.read_vcd(text, ["done_d", "code0_d"])


def test_vcd_missing_node_fails():
    with pytest.raises(logic.SimulationError):
        logic.read_vcd(VCD, ["done_d", "fault_d"])


def test_law_reader():
    text = "\n".join(f"law{code} = {2e6 + code}" for code in range(32))
    law = logic.read_law(text)
    assert law[0] == 2e6 and law[31] == 2e6 + 31
    with pytest.raises(logic.SimulationError):
        logic.read_law(text.replace("law17 =", "law 17 ="))
    with pytest.raises(logic.SimulationError):
        logic.read_law(text.replace("law3 = 2000003.0", "law3 = -1"))


# ----------------------------------------------------------------------------
# Search checks on a written trace
# ----------------------------------------------------------------------------

START = 2.5e-6


def written_trace(law, codes, result, extra_periods=0.0, kept=None):
    """Trace of a search that shows codes in turn, each for its settle and
    count, and then keeps result (or kept, where given)."""
    names = logic.VCD_NODES
    changes = {name: [(0.0, "0")] for name in names}

    def set_word(prefix, width, time, value):
        for bit in range(width):
            changes[f"{prefix}{bit}_d"].append((time, str(value >> bit & 1)))

    set_word("code", 5, 0.0, 5)
    # The first trial follows go by one clock cycle
    time = START + 1 / logic.CLOCK_HZ
    counted = []
    for index, code in enumerate(codes):
        periods = logic.TRIAL_PERIODS if index < logic.CODE_BITS else logic.FINAL_PERIODS
        counted.append((time, code, periods))
        time += (logic.SETTLE_EDGES + periods + extra_periods) / law[code]
    ends = [begin for begin, _, _ in counted[1:]] + [time]
    for (begin, code, periods), end in zip(counted, ends):
        set_word("code", 5, begin, code)
        set_word("count", 9, end, round(logic.count_of(law[code], periods)))
    set_word("code", 5, time, result if kept is None else kept)
    changes["done_d"].append((time, "1"))
    changes["go_d"].append((START, "1"))
    return logic.Trace({name: sorted(set(values)) for name, values in changes.items()})


def bracket_codes(law):
    (codes, result), = logic.search_sequences(law)
    # The trial and the lower code of the pair are one code when bit 0 stays
    sequence = list(codes)
    if len(sequence) == logic.CODE_BITS + 1:
        sequence.insert(logic.CODE_BITS - 1, sequence[logic.CODE_BITS - 1])
    return sequence, result


def test_search_check_passes_a_correct_search():
    law = bank_law(6.3)
    codes, result = bracket_codes(law)
    trace = written_trace(law, codes, result)
    assert logic.check_search(trace, law, START, 150e-6, 6.3) == {}


def test_search_check_catches_wrong_code():
    law = bank_law(6.3)
    codes, result = bracket_codes(law)
    failures = logic.check_search(written_trace(law, codes, result, kept=7), law, START, 150e-6, 6.3)
    assert {"trials", "code"} <= set(failures)


def test_search_check_catches_long_counts():
    law = bank_law(6.3)
    codes, result = bracket_codes(law)
    failures = logic.check_search(written_trace(law, codes, result, extra_periods=1.0),
                                  law, START, 150e-6, 6.3)
    assert "lengths" in failures


def test_search_check_catches_missing_done():
    law = bank_law(6.3)
    codes, result = bracket_codes(law)
    trace = written_trace(law, codes, result)
    trace.changes["done_d"] = [(0.0, "0")]
    assert "done" in logic.check_search(trace, law, START, 150e-6, 6.3)


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

RESET_LOG = """outputs reset pd_n=0 go=0 kick=0 code=01011 done=0 fault=0 count=000000000
outputs edge1 pd_n=0 go=0 kick=0 code=01011 done=0 fault=0 count=000000000
outputs edge2 pd_n=0 go=0 kick=0 code=01011 done=0 fault=0 count=000000000
outputs edge3 pd_n=0 go=0 kick=0 code=01011 done=0 fault=0 count=000000000
outputs edge4 pd_n=0 go=0 kick=0 code=01011 done=0 fault=0 count=000000000
finished
"""


def test_unknown_outputs_clean():
    assert logic.unknown_outputs(RESET_LOG) == (0, [])


def test_unknown_outputs_known_answer():
    text = RESET_LOG.replace("edge2 pd_n=0 go=0 kick=0 code=01011 done=0 fault=0 count=000000000",
                             "edge2 pd_n=0 go=0 kick=0 code=01011 done=0 fault=0 count=00000x000")
    text = text.replace("edge3 pd_n=0 go=0 kick=0 code=01011 done=0 fault=0 count=000000000",
                        "edge3 pd_n=0 go=z kick=0 code=01011 done=0 fault=0 count=00000x000")
    text = text.replace("reset pd_n=0 go=0 kick=0 code=01011",
                        "reset pd_n=0 go=0 kick=0 code=x1011")
    assert logic.unknown_outputs(text) == (3, [("code", 4), ("count", 3), ("go", 0)])


@pytest.mark.parametrize("text", [
    RESET_LOG.replace(" done=0", "", 1),
    RESET_LOG.replace("count=000000000", "count=00000000", 1),
    RESET_LOG.replace("code=01011", "code=01q11", 1),
    RESET_LOG.replace("finished\n", ""),
    RESET_LOG.replace("edge4", "edge3"),
    "\n".join(RESET_LOG.splitlines()[1:]),
    "",
])
def test_unknown_outputs_garbled_fails(text):
    with pytest.raises(logic.SimulationError):
        logic.unknown_outputs(text)


def require_icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"


def test_reset_test_passes_the_logic(tmp_path):
    require_icarus()
    assert logic.run_reset_test(tmp_path) == (0, [])


def test_reset_test_catches_output_without_reset(tmp_path):
    require_icarus()
    source = (ROOT / "rtl" / "caetone_ctrl.sv").read_text()
    unreset, replaced = re.subn(r"^\s*count\s*<= '0;\n", "", source, count=1, flags=re.MULTILINE)
    assert replaced == 1
    copy = tmp_path / "caetone_ctrl.sv"
    copy.write_text(unreset)
    unknown, bits = logic.run_reset_test(tmp_path, [copy])
    assert unknown == 9
    assert {port for port, _ in bits} == {"count"}


# ----------------------------------------------------------------------------
# Bench entry
# ----------------------------------------------------------------------------

def test_bench_needs_its_folder(capsys):
    assert logic.main({}) != 0
    assert capsys.readouterr().out == ""
