import pytest

from srx import search


def boundary(loud_from):
    return lambda code: 500.0 if code >= loud_from else 0.2


def test_estimate_is_the_last_positive_conductance():
    conductances = {code: 1e-4 - 8e-5 * code / 10 for code in range(32)}
    assert search.critical_estimate(conductances) == 12
    assert search.critical_estimate({code: -1e-4 for code in range(32)}) == -1
    assert search.critical_estimate({code: 1e-4 for code in range(32)}) == 31


def test_estimate_needs_every_code():
    with pytest.raises(search.SearchError):
        search.critical_estimate({0: 1e-4, 2: 1e-4})
    with pytest.raises(search.SearchError):
        search.critical_estimate({})


@pytest.mark.parametrize("start", [0, 5, 13, 14, 20, 31])
def test_search_finds_the_highest_quiet_code_from_either_side(start):
    found = search.search(start, boundary(14), limit=40)
    assert (found.code, found.amp_found_mv, found.amp_next_mv) == (13, 0.2, 500.0)


def test_search_moves_one_code_a_trial():
    tried = []
    search.search(12, lambda code: tried.append(code) or boundary(14)(code))
    assert tried == [12, 13, 14]
    tried.clear()
    search.search(16, lambda code: tried.append(code) or boundary(14)(code))
    assert tried == [16, 15, 14, 13]


def test_amplitude_at_the_limit_is_loud():
    found = search.search(3, lambda code: 100.0 if code >= 4 else 99.9)
    assert (found.code, found.amp_next_mv) == (3, 100.0)


def test_code_0_loud_and_code_31_quiet_fail():
    with pytest.raises(search.SearchError, match="code 0 is loud"):
        search.search(2, boundary(0))
    with pytest.raises(search.SearchError, match="code 31 is quiet"):
        search.search(29, boundary(40))


def test_search_gives_up_after_its_count():
    with pytest.raises(search.SearchError, match="no quiet and loud pair"):
        search.search(0, boundary(20), limit=5)
