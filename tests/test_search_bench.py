import pytest

import search


def test_case_settings():
    text = "# from run/params-tt.txt\n# search case: expect=15 trip_mv=0\nvdd 1 1.2e+00\n"
    assert search.case_settings(text) == (15, 0.0)
    text = "# from run/params-tt.txt, g_net shifted\n# search case: expect=-2 trip_mv=58.25\n"
    assert search.case_settings(text) == (-2, 58.25)


@pytest.mark.parametrize("text", ["vdd 1 1.2e+00\n", "# search case: expect=x trip_mv=0\n",
                                  "# search case: trip_mv=0\n"])
def test_case_settings_missing_or_garbled(text):
    with pytest.raises(search.BenchError):
        search.case_settings(text)


def test_reset_unknowns():
    output = "reset_unknowns_in_reset = 1\nreset_unknowns_after_clocks = 2\nreset_unknowns = 3\n"
    assert search.reset_unknowns(output) == 3
    with pytest.raises(search.BenchError):
        search.reset_unknowns("reset_unknowns_in_reset = 0\n")
    with pytest.raises(search.BenchError):
        search.reset_unknowns("reset_unknowns = x\n")


SUMMARY = "case f6_top: found {found} highest_quiet 31 code0_loud 0 top_quiet 1 trials 5 failures {count}\n"


def test_case_result_known():
    output = "reference f6_top: code 0 loud 0 tank_mv 0.0001 ed_mv 0\n" + SUMMARY.format(found=31, count=0)
    count, summary = search.case_result(output, "f6_top")
    assert count == 0 and summary.startswith("found 31 ")


def test_case_result_counts_listed_failures():
    output = ("check f6_top: FAIL found 30, highest quiet code 31\n"
              "check f6_top: FAIL top_quiet 0 with code 31 loud 0\n" + SUMMARY.format(found=30, count=2))
    assert search.case_result(output, "f6_top")[0] == 2


@pytest.mark.parametrize("output", [
    "",
    SUMMARY.format(found=31, count=0).replace("f6_top", "f6_other"),
    SUMMARY.format(found=31, count=1),
    SUMMARY.format(found=31, count=0) * 2,
    "check f6_top: FAIL x\n" + SUMMARY.format(found=31, count=0),
])
def test_case_result_missing_or_inconsistent(output):
    with pytest.raises(search.BenchError):
        search.case_result(output, "f6_top")
