# ------------------------------------------------------------------------------
#  test_figures.py   Tests of the shared figure reader and printer
# ------------------------------------------------------------------------------

import pytest

from troq.figures import command, number


class Bad(ValueError):
    pass


def test_number_known_answer():
    assert number("0.2606", "here", Bad) == pytest.approx(0.2606)
    assert number("-1e-3", "here", Bad) == pytest.approx(-0.001)


@pytest.mark.parametrize("text", ["", "slack", "nan", "inf"])
def test_number_garbled_fails(text):
    with pytest.raises(Bad, match="here"):
        number(text, "here", Bad)


def test_command_prints_in_order(tmp_path, capsys):
    first, second = tmp_path / "a.log", tmp_path / "b.log"
    first.write_text("3")
    second.write_text("7")
    status = command([str(first), str(second)], "tool A B", "tool", Bad,
                     lambda a, b: [("b_value", int(b)), ("a_value", int(a))])
    assert status == 0
    assert capsys.readouterr().out == "b_value = 7\na_value = 3\n"


def test_command_bad_input_prints_nothing(tmp_path, capsys):
    log = tmp_path / "a.log"
    log.write_text("x")

    def figures(text):
        raise Bad("garbled")
    assert command([str(log)], "tool A", "tool", Bad, figures) == 1
    assert capsys.readouterr().out == ""
    assert command([str(tmp_path / "none.log")], "tool A", "tool", Bad, lambda text: []) == 1


def test_command_usage():
    assert command([], "tool A B", "tool", Bad, lambda a, b: []) == 2
