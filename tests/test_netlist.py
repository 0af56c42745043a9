import pytest

from model.netlist import Line, NetlistError, logical_lines

CELL = """* steer_cell

.subckt steer_cell VDD VSS
+ CAL G
xtrim S G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 $ the trim
+ l=2   nf=4 ; four fingers
  * indented comment
+ m=1
Xhold G VDD sky130_fd_pr__cap_mim_m3_1 w=18 l=18
.ENDS steer_cell
"""


def texts(text, **options):
    return [line.text for line in logical_lines(text, **options)]


# continuation lines

def test_continuations_join_with_one_space():
    assert texts(CELL)[0] == ".subckt steer_cell VDD VSS CAL G"


def test_continuation_across_comments_and_blank_lines():
    assert texts("r1 a b\n\n* between\n+ 1k\n") == ["r1 a b 1k"]


def test_row_of_a_statement_is_its_first_line():
    assert [line.row for line in logical_lines(CELL)] == [3, 5, 9, 10]


@pytest.mark.parametrize("text", ["+ a b\n", "\n* title\n+ a b\n"])
def test_continuation_with_nothing_to_continue_fails(text):
    with pytest.raises(NetlistError, match="continuation without a line"):
        logical_lines(text, "cell.spice")


def test_continuation_after_kept_comment_fails():
    with pytest.raises(NetlistError, match="cell.spice:2: continuation"):
        logical_lines("* title\n+ a b\n", "cell.spice", comments=True)


# comments

def test_full_line_and_inline_comments_are_dropped():
    assert texts(CELL) == [
        ".subckt steer_cell VDD VSS CAL G",
        "xtrim S G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2   nf=4 m=1",
        "Xhold G VDD sky130_fd_pr__cap_mim_m3_1 w=18 l=18",
        ".ENDS steer_cell",
    ]


def test_comments_kept_whole_in_place():
    lines = logical_lines("* a, extracted $ by hand\n.subckt a X\n*  inner\nr1 X 0 1k\n.ends\n",
                          comments=True)
    assert lines == [Line(1, "* a, extracted $ by hand"), Line(2, ".subckt a X"),
                     Line(3, "*  inner"), Line(4, "r1 X 0 1k"), Line(5, ".ends")]


def test_dollar_inside_a_word_is_kept():
    assert texts("xa net$1 b cell\n") == ["xa net$1 b cell"]


def test_line_of_only_an_inline_comment_is_dropped():
    assert texts("r1 a b 1k\n  $ note\n") == ["r1 a b 1k"]


# case and white space

def test_case_is_kept():
    assert texts(".SubCkt Pair D G\nX1 D G S B Model W=6\n") == [".SubCkt Pair D G",
                                                                  "X1 D G S B Model W=6"]


def test_outer_white_space_is_stripped():
    assert texts("  r1 a b 1k \t\n\t\n   \n") == ["r1 a b 1k"]


def test_empty_text():
    assert logical_lines("") == []
