import pytest

import crossings

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clock generator: least gap | at least 5 | 8.569 | ns | tt | 8.569 | 12.32 | met on the schematic |
| Comparator: wrong decisions | at most 0 | 2 |  | ss_cold | 0 | 2 | missed on the schematic |
"""


def test_rows_keep_signoffs_verdicts(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = crossings.read_rows(str(path))
    assert rows == [
        ("Clock generator: least gap", "at least 5", "8.569 ns", "met on the schematic"),
        ("Comparator: wrong decisions", "at most 0", "2", "missed on the schematic"),
    ]


def test_missing_table_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_rows(str(tmp_path / "table.md"))


def test_ragged_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| ns | tt |", "| tt |"))
    with pytest.raises(crossings.CrossingError):
        crossings.read_rows(str(path))


def test_log_separates_figures_and_failures():
    text = ("clkgen ss_cold: nonoverlap_ns=12.32, delay_ns=23.74\n"
            "startup ss_cold: 1 of 1 runs failed: ngspice: timestep too small\n"
            "row clock_delay, met on the schematic: 23.74 ns (at most 50) at ss_cold\n")
    figures, failures = crossings.read_log(text)
    assert figures == ["clkgen ss_cold: nonoverlap_ns=12.32, delay_ns=23.74"]
    assert failures == ["startup ss_cold: 1 of 1 runs failed: ngspice: timestep too small"]


def test_escaped_pipe_stays_in_its_cell(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("Clock generator: least gap", "Settling at the worst step (\\|u - y\\| = 1.5)"))
    rows = crossings.read_rows(str(path))
    assert rows[0] == ("Settling at the worst step (|u - y| = 1.5)", "at least 5", "8.569 ns", "met on the schematic")
