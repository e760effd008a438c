import pytest

from jigstack import leakage
from jigstack.spec import Corner


def test_predictions_in_worker_processes_equal_the_serial_ones_in_order():
    requests = [("sg13g2_buf_1", Corner("typ_1p20V_25C", "tt", 1.2, 25.0)),
                ("sg13g2_inv_8", Corner("slow_1p08V_125C", "ss", 1.08, 125.0)),
                ("sg13g2_buf_1", Corner("fast_1p32V_m40C", "ff", 1.32, -40.0))]

    serial = leakage.predict_all(requests, jobs=1)
    parallel = leakage.predict_all(requests, jobs=2)

    assert parallel == serial
    assert [[when for when, _ in states] for states in serial] == [["!A&!X", "A&X"], ["A&!Y", "!A&Y"], ["!A&!X", "A&X"]]
    assert serial[0] != serial[2]


def test_a_state_without_a_solution_fails_or_is_kept(monkeypatch):
    # at this point the inverter settles in three iterations with A high and
    # in two with A low
    corner = Corner("point", "tt", 1.2, 85.0)
    monkeypatch.setattr(leakage.stacks, "MAX_ITERATIONS", 2)

    with pytest.raises(leakage.stacks.SolveError, match="no solution"):
        leakage.predict_all([("sg13g2_inv_8", corner)], jobs=1)
    ((first, second),) = leakage.predict_all([("sg13g2_inv_8", corner)], jobs=1, keep_errors=True)
    assert first[0] == "A&!Y" and isinstance(first[1], leakage.stacks.SolveError)
    assert str(first[1]) == "sg13g2_inv_8 A&!Y at tt 1.2 V 85 C: no solution in 2 iterations"
    assert second[0] == "!A&Y" and second[1] > 0
