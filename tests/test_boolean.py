import pytest

from jigstack import boolean
from jigstack.boolean import ExpressionError


def truth_table(text, names):
    expression = boolean.parse(text)
    return [expression.evaluate(vector) for vector in boolean.vectors(names)]


def reference(rule, names):
    return [bool(rule(**vector)) for vector in boolean.vectors(names)]


@pytest.mark.parametrize("text, rule", [
    ("A+B*C", lambda A, B, C: A or (B and C)),
    ("A|B&C", lambda A, B, C: A or (B and C)),
    ("A^B&C", lambda A, B, C: (A != B) and C),
    ("A&B^C", lambda A, B, C: A and (B != C)),
    ("A|B^C", lambda A, B, C: A or (B != C)),
    ("A^B|C", lambda A, B, C: (A != B) or C),
    ("!A&B", lambda A, B, C: (not A) and B),
    ("!A^B", lambda A, B, C: (not A) != B),
    ("!(A&B)+C", lambda A, B, C: not (A and B) or C),
    ("A B+C", lambda A, B, C: (A and B) or C),
    ("A B^C", lambda A, B, C: A and (B != C)),
    ("A (B+C)", lambda A, B, C: A and (B or C)),
    ("A*!B C", lambda A, B, C: A and not B and C),
    ("((A*B)+C)", lambda A, B, C: (A and B) or C),
])
def test_precedence(text, rule):
    names = ["A", "B", "C"]
    assert truth_table(text, names) == reference(rule, names)


@pytest.mark.parametrize("text, rule", [
    ("A'", lambda A, B: not A),
    ("A'B", lambda A, B: (not A) and B),
    ("A' + B", lambda A, B: (not A) or B),
    ("(A&B)'", lambda A, B: not (A and B)),
    ("!A'", lambda A, B: A),
    ("A''", lambda A, B: A),
])
def test_postfix_not(text, rule):
    assert truth_table(text, ["A", "B"]) == reference(rule, ["A", "B"])


def test_kit_when_names_the_output():
    expression = boolean.parse("!A1&!A2&!B1&Y")
    assert expression.text == "!A1&!A2&!B1&Y"
    assert expression.variables() == {"A1", "A2", "B1", "Y"}
    assert expression.evaluate({"A1": False, "A2": False, "B1": False, "Y": True})
    assert not expression.evaluate({"A1": False, "A2": False, "B1": False, "Y": False})
    assert not expression.evaluate({"A1": True, "A2": False, "B1": False, "Y": True})


def test_kit_functions():
    assert truth_table("!(A^B)", ["A", "B"]) == [True, False, False, True]
    assert truth_table("(A_WEN | A_REN)& A_MEN", ["A_WEN", "A_REN", "A_MEN"]) == \
        [False, False, False, True, False, True, False, True]
    assert boolean.parse("c2p_en'").variables() == {"c2p_en"}
    assert boolean.parse("A[0]^A[1]").variables() == {"A[0]", "A[1]"}


def test_constants():
    assert boolean.parse("1").evaluate({}) is True
    assert boolean.parse("0").evaluate({}) is False
    assert boolean.parse("!0").evaluate({}) is True
    assert boolean.parse("1").variables() == set()
    assert truth_table("A&1", ["A"]) == [False, True]
    assert truth_table("A|0", ["A"]) == [False, True]
    assert truth_table("A+1", ["A"]) == [True, True]


@pytest.mark.parametrize("text", ["A&&", "(A", "A)", "", "  ", "&A", "A+", "()", "1A", "A$B", "!"])
def test_garbage_is_refused(text):
    with pytest.raises(ExpressionError) as caught:
        boolean.parse(text)
    assert repr(text) in str(caught.value)


def test_unbound_name():
    with pytest.raises(ExpressionError, match="B1"):
        boolean.parse("A1&B1").evaluate({"A1": True})


def test_vectors_order():
    table = boolean.vectors(["A", "B", "C"])
    assert len(table) == 8
    assert table[0] == {"A": False, "B": False, "C": False}
    assert table[1] == {"A": False, "B": False, "C": True}
    assert table[4] == {"A": True, "B": False, "C": False}
    assert table[7] == {"A": True, "B": True, "C": True}
    assert list(table[3]) == ["A", "B", "C"]
    assert boolean.vectors([]) == [{}]
