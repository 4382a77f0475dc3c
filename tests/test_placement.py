# Unit array placement tests
import re

import pytest

from cinch_tone.cells import placement


@pytest.mark.parametrize("allocation", [
    [8, 13, 13, 8], [5, 8, 8, 5], [8, 5, 5, 8], [21, 34, 34, 21], [3, 1, 2], [2, 1, 3],
])
def test_counts_and_centroids(allocation):
    labels = placement.add_dummy_ring(placement.place(allocation), 1)
    rows, columns = len(labels), len(labels[0])
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for index, count in enumerate(allocation):
        row, column, placed = placement.centroid(labels, placement.GROUP_LABELS[index])
        print(f"{allocation}: group {index + 1} holds {placed} units, centroid off by "
              f"{row - centre[0]:+.3f} rows and {column - centre[1]:+.3f} columns")
        assert placed == count
        assert abs(row - centre[0]) <= 0.5
        assert abs(column - centre[1]) <= 0.5


def test_dummy_ring_surrounds_units():
    labels = placement.add_dummy_ring(placement.place([8, 13, 13, 8]), 1)
    edge = labels[0] + labels[-1] + [row[0] for row in labels] + [row[-1] for row in labels]
    assert set(edge) == {placement.DUMMY}
    assert sum(row.count(placement.DUMMY) for row in labels) == 8 * 9 - 42


def test_even_groups_are_point_symmetric():
    labels = placement.place([8, 14, 14, 8])
    rows, columns = len(labels), len(labels[0])
    for row in range(rows):
        for column in range(columns):
            assert labels[row][column] == labels[rows - 1 - row][columns - 1 - column]


def test_render_puts_top_row_first():
    labels = [["A", "B"], ["C", "D"]]
    assert placement.render(labels).splitlines() == ["C D", "A B"]


@pytest.mark.parametrize("allocation, message", [
    ([], "empty"),
    ([8, -13, 13, 8], "not positive"),
    ([8, 0, 13, 8], "not positive"),
    ([8, 13.5, 13, 8], "not an integer"),
    ([8, "13", 13, 8], "not an integer"),
    ([8, True, 13, 8], "not an integer"),
])
def test_bad_allocations_fail(allocation, message):
    with pytest.raises(placement.PlacementError, match=message):
        placement.place(allocation)


def test_too_small_array_fails():
    with pytest.raises(placement.PlacementError, match="cannot hold"):
        placement.place([8, 13, 13, 8], rows=5, columns=8)


def test_command_prints_map(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text('[adder]\nallocation = [5, 8, 8, 5]\ndummy_ring = 1\n')
    assert placement.main([str(design)]) == 0
    out = capsys.readouterr().out
    assert "26 units" in out
    assert out.count("A") >= 5


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("[adder\nallocation = [1]", "not valid TOML"),
    ("[other]\nx = 1\n", "no \\[adder\\]"),
    ("[adder]\nallocation = 5\ndummy_ring = 1\n", "not a list"),
    ("[adder]\nallocation = [5, 8, 8, 5]\n", "no dummy_ring"),
])
def test_command_fails_on_bad_design(tmp_path, capsys, text, message):
    design = tmp_path / "design.toml"
    if text is not None:
        design.write_text(text)
    assert placement.main([str(design)]) == 1
    assert re.search(message, capsys.readouterr().err)
