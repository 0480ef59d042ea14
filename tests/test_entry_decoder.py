"""Entry decoder truth table"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import entry_decoder  # noqa: E402
from entry_decoder import DecoderError, check, expected  # noqa: E402

VDD = 0.7
ENTRIES = 4


def names(entries=ENTRIES):
    result = []
    for entry in range(entries):
        result += [f"select{entry}", f"select{entry}_b"]
    for bit in range(3):
        result += [f"fine_select{bit}", f"fine_select{bit}_b"]
    return result + ["entry_t", "entry_c"]


def levels(entry, fine, entries=ENTRIES):
    """Levels of a decoder that selects exactly this entry and fine code."""
    read = {"entry_t": 0, "entry_c": 1}
    for index in range(entries):
        read[f"select{index}"] = int(index == entry)
        read[f"select{index}_b"] = int(index != entry)
    for bit in range(3):
        read[f"fine_select{bit}"] = (fine >> bit) & 1
        read[f"fine_select{bit}_b"] = 1 - ((fine >> bit) & 1)
    return read


def good_rows(codes=ENTRIES * 8 + 8, entries=ENTRIES):
    return [(code, levels(*expected(code, entries), entries)) for code in range(codes)]


# Decoding rule

def test_expected_codes():
    print("code 13 is entry 1 fine 5, codes past the last entry act as its fine 7")
    assert expected(13, ENTRIES) == (1, 5)
    assert expected(31, ENTRIES) == (3, 7)
    assert expected(32, ENTRIES) == (3, 7)
    assert expected(39, ENTRIES) == (3, 7)
    assert expected(319, 40) == (39, 7)
    assert expected(320, 40) == (39, 7)
    assert expected(127, 16) == (15, 7)


# Truth tables

def test_good_table_has_no_wrong_code():
    faults, wrong = check(good_rows(), ENTRIES)
    print(f"good table: {faults}")
    assert wrong == []


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_two_entries_and_none(order):
    rows = good_rows()
    rows[10][1]["select3"], rows[10][1]["select3_b"] = 1, 0
    rows[20][1]["select2"], rows[20][1]["select2_b"] = 0, 1
    if order == "falling":
        rows.reverse()
    faults, wrong = check(rows, ENTRIES)
    print(f"code 10 with two entries, code 20 with none, {order}: {faults}")
    assert faults["no_single_entry"] == ([10, 20] if order == "rising" else [20, 10])
    assert faults["wrong_entry"] == []
    assert wrong == [10, 20]


def test_swapped_selects_show_as_wrong_entries():
    print("selects 1 and 2 swapped: each of their codes picks the other entry")
    rows = good_rows()
    for _, read in rows:
        for suffix in ("", "_b"):
            read[f"select1{suffix}"], read[f"select2{suffix}"] = read[f"select2{suffix}"], read[f"select1{suffix}"]
    faults, wrong = check(rows, ENTRIES)
    assert faults["no_single_entry"] == []
    assert faults["wrong_entry"] == list(range(8, 24))
    assert wrong == list(range(8, 24))


def test_wrong_fine_code():
    print("fine bit 2 stuck low: codes with fine 4 to 7 read wrong")
    rows = good_rows()
    for _, read in rows:
        read["fine_select2"], read["fine_select2_b"] = 0, 1
    faults, _ = check(rows, ENTRIES)
    assert faults["wrong_fine"] == [code for code in range(40) if expected(code, ENTRIES)[1] >= 4]


def test_saturated_code_must_take_fine_7():
    print("code 33 read as entry 3 fine 1 instead of fine 7")
    rows = good_rows()
    rows[33] = (33, levels(3, 1))
    faults, wrong = check(rows, ENTRIES)
    assert faults["wrong_fine"] == [33]
    assert wrong == [33]


def test_unclean_level_and_equal_complement():
    rows = good_rows()
    rows[5][1]["select0"] = None
    rows[6][1]["fine_select1_b"] = rows[6][1]["fine_select1"]
    rows[7][1]["entry_t"] = 1
    faults, wrong = check(rows, ENTRIES)
    print(f"unsettled select at 5, equal fine complement at 6, entry_t high at 7: {faults}")
    assert faults["unclean"] == [5, 6, 7]
    assert wrong == [5, 6, 7]


def test_missing_signal_fails():
    rows = good_rows()
    del rows[3][1]["select2_b"]
    with pytest.raises(DecoderError, match="no select2_b"):
        check(rows, ENTRIES)


def test_code_twice_fails():
    rows = good_rows()
    rows.append(rows[4])
    with pytest.raises(DecoderError, match="code 4 twice"):
        check(rows, ENTRIES)


# Files and the command line

def write_run(folder, rows, slot=100e-12, garble=None):
    """A waveform that holds each row's levels through its slot, and the slot list."""
    signals = names()
    wave, slots = [], []
    for index, (code, read) in enumerate(rows):
        start, end = index * slot, (index + 1) * slot
        values = [VDD * read[name] if read[name] is not None else VDD / 2 for name in signals]
        wave.append([start + 1e-12] + values)
        wave.append([end] + values)
        slots.append(f"{code} {end - 1e-12:.6e}")
    text = "\n".join(" ".join(f"{value:.6e}" for value in line) for line in wave) + "\n"
    if garble:
        text = garble(text)
    (folder / "decoder.wave").write_text(text)
    (folder / "slots").write_text("\n".join(slots) + "\n")
    return ["decoder.wave", "slots", "--names", ",".join(signals), "--entries", str(ENTRIES),
            "--codes", str(len(rows)), "--vdd", str(VDD), "--settle", "5", "--prefix", "line"]


def run(folder, arguments, capsys):
    here = os.getcwd()
    os.chdir(folder)
    try:
        status = entry_decoder.main(arguments)
    finally:
        os.chdir(here)
    return status, capsys.readouterr()


def figures(text):
    return {name.strip(): int(value) for name, value in (line.split("=") for line in text.strip().splitlines())}


def test_command_good_run(tmp_path, capsys):
    status, output = run(tmp_path, write_run(tmp_path, good_rows()), capsys)
    print(output.out)
    assert status == 0
    assert figures(output.out)["line_wrong_codes"] == 0


def test_command_bad_run(tmp_path, capsys):
    rows = good_rows()
    rows[12][1]["select0"], rows[12][1]["select0_b"] = 1, 0
    rows[30][1]["select3"], rows[30][1]["select3_b"] = 0, 1
    status, output = run(tmp_path, write_run(tmp_path, rows), capsys)
    print(output.out, output.err)
    assert status == 0
    result = figures(output.out)
    assert result["line_codes_without_one_entry"] == 2
    assert result["line_wrong_codes"] == 2


def test_command_level_between_rails(tmp_path, capsys):
    rows = good_rows()
    rows[9][1]["select1"] = None
    status, output = run(tmp_path, write_run(tmp_path, rows), capsys)
    assert status == 0
    assert figures(output.out)["line_codes_unclean"] == 1


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("e-", "x-", 1),
    lambda text: "\n".join(line.rsplit(" ", 1)[0] for line in text.splitlines()),
    lambda text: "",
    lambda text: text.replace("7.000000e-01", "nan", 1),
])
def test_command_garbled_waveform_fails(tmp_path, capsys, garble):
    status, output = run(tmp_path, write_run(tmp_path, good_rows(), garble=garble), capsys)
    print(output.err)
    assert status == 1
    assert "error" in output.err
    assert "wrong_codes" not in output.out


def test_command_missing_code_fails(tmp_path, capsys):
    arguments = write_run(tmp_path, good_rows()[:-1])
    arguments[arguments.index("--codes") + 1] = str(ENTRIES * 8 + 8)
    status, output = run(tmp_path, arguments, capsys)
    assert status == 1
    assert "not every code" in output.err


def test_command_missing_file_fails(tmp_path, capsys):
    arguments = write_run(tmp_path, good_rows())
    (tmp_path / "slots").unlink()
    status, output = run(tmp_path, arguments, capsys)
    assert status == 1
    assert "cannot read" in output.err
