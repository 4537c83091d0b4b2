import math

import pytest

import critical
import search
import search_cases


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


def params_text(g_net, comp_g=None):
    comp_g = comp_g or [0.0] * 4
    lines = [
        "# synthetic",
        "f0 32 " + " ".join(["2.42e9"] * 32),
        "g_net 32 " + " ".join(f"{value:.9e}" for value in g_net),
        "c_tank 32 " + " ".join(["1.4e-12"] * 32),
        "i_dac 32 " + " ".join(f"{1e-3 + code * 5e-5:.9e}" for code in range(32)),
        "comp_i 2 1e-3 2e-3",
        "comp_a 2 5e-3 2e-1",
        "comp_g 4 " + " ".join(f"{value:.9e}" for value in comp_g),
        "det_a 3 0 0.05 0.2",
        "det_v 3 0 0.02 0.12",
        "threshold 1 0.03",
    ]
    return "\n".join(lines) + "\n"


def test_read_params_round_trip():
    entries = search_cases.read_params(params_text([1e-5] * 32))
    assert entries[0][0] == "f0" and len(entries[1][1]) == 32
    assert search_cases.read_params(search_cases.write_params(entries)) == entries


@pytest.mark.parametrize("text", ["g_net 3 1 2\n", "g_net x 1\n", "g_net 1 nan\n", "g_net\n"])
def test_read_params_garbled_fails(text):
    with pytest.raises(search_cases.CaseError):
        search_cases.read_params(text)


def test_uncompressed_growth_known():
    # no compression: A(1 us) = A0 exp(-G t / 2C), 10 uS of gain grows by exp(3.571)
    tank = search_cases.Tank(search_cases.read_params(params_text([-1e-5] * 32)))
    start = critical.kick_projection(2.42e9, 1.4e-12, 2e-6, 1e-9, 100e-12) * 1e3
    assert tank.amplitude_mv(0, 0.0) == pytest.approx(start * math.exp(1e-5 * 1e-6 / 2.8e-12), rel=1e-6)
    assert tank.amplitude_mv(0, 2e-5) == pytest.approx(start * math.exp(-1e-5 * 1e-6 / 2.8e-12), rel=1e-6)


def test_compression_settles():
    # 40 uS of compression at 200 mV against 20 uS of gain settles halfway up the table
    tank = search_cases.Tank(search_cases.read_params(params_text([-2e-5] * 32, [0.0, 4e-5, 0.0, 4e-5])))
    assert tank.amplitude_mv(0, 0.0, 5e-6) == pytest.approx(102.5, rel=1e-3)


def test_shift_for_inverts_growth():
    tank = search_cases.Tank(search_cases.read_params(params_text([-1e-5 * code for code in range(32)])))
    shift = tank.shift_for(20, 100.0)
    assert tank.amplitude_mv(20, shift) == pytest.approx(100.0, rel=1e-6)
    assert tank.highest_quiet(shift + 1e-7) == 20
    assert tank.highest_quiet(shift - 1e-7) == 19


def test_trip_from_detector_table():
    tank = search_cases.Tank(search_cases.read_params(params_text([1e-5] * 32)))
    assert tank.trip_mv() == pytest.approx(65.0)
