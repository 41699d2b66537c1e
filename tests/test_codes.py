import pytest

from lipari_meas.codes import (MeasurementError, fine_step_misses, fit_error_lsb, line_fit,
                               lsb_ps, match_codes, monotonic, parse_log, window_error_pct)
from lipari_meas import post


def synthetic_log(lsb=25.0, offset=7, intervals=(2000, 6000, 10000, 14000, 18000),
                  window=80000, test_code=None, steps=()):
    lines = [f"lipari_window {window}"]
    t = 100000.0
    if test_code is None:
        test_code = round(window / lsb)
    lines.append(f"lipari_code {t - 50000:.0f} {test_code // 32} {test_code % 32} 0 0 1")
    for kind, interval in [("line", i) for i in intervals] + [("step", s) for s in steps]:
        code = offset + int(interval // lsb)
        lines.append(f"lipari_conv {kind} {t:.0f} {t + interval:.0f}")
        lines.append(f"lipari_code {t + interval + 60000:.0f} {code // 32} {code % 32} 0 0 0")
        t += 100000
    return "\n".join(lines) + "\n"


def test_parse_known_record():
    record = parse_log("noise\nlipari_code 1234 3 17 0 1 0\nlipari_conv line 10 2010\n"
                       "lipari_window 80000\n")
    assert record.codes[0].value == 3 * 32 + 17
    assert record.codes[0].error == 1 and record.codes[0].overflow == 0
    assert record.conversions[0].interval_ps == 2000
    assert record.window_ps == 80000


@pytest.mark.parametrize("line", [
    "lipari_code 1234 3 17 0 0",          # field missing
    "lipari_code 1234 3 x 0 0 0",         # not a number
    "lipari_code 1234 3 32 0 0 0",        # fine out of range
    "lipari_conv line 10",                # stop missing
    "lipari_bogus 1 2",                   # unknown record
])
def test_garbled_line_fails(line):
    with pytest.raises(MeasurementError):
        parse_log(line + "\n")


def test_lsb_known_answer_and_factor_two():
    intervals = [2000, 6000, 10000, 14000, 18000]
    codes = [7 + i // 25 for i in intervals]
    assert lsb_ps(intervals, codes) == pytest.approx(25.0, rel=1e-3)
    codes = [7 + i // 50 for i in intervals]
    assert lsb_ps(intervals, codes) == pytest.approx(50.0, rel=1e-3)


def test_falling_codes_fail():
    with pytest.raises(MeasurementError):
        lsb_ps([2000, 6000, 10000], [400, 240, 80])


def test_line_fit_known_answer():
    a, b = line_fit([0, 1, 2, 3], [1, 3, 5, 7])
    assert (a, b) == pytest.approx((1.0, 2.0))


@pytest.mark.parametrize("errors, worst", [
    ([2, -3, 0, 1], 3),     # larger one negative
    ([1, 0, -3, 2], 3),     # same, other order
    ([-2, 3, 0, -1], 3),    # larger one positive
    ([-1, 0, 3, -2], 3),    # same, other order
])
def test_fit_error_picks_worst_in_either_order(errors, worst):
    xs = [0.0, 1000.0, 2000.0, 3000.0]
    ys = [10 + 0.04 * x + e for x, e in zip(xs, errors)]
    assert fit_error_lsb(xs, ys) == pytest.approx(worst)


def test_monotonic():
    assert monotonic([3, 1, 2], [30, 10, 20]) == 1
    assert monotonic([1, 2, 3], [10, 10, 20]) == 0
    assert monotonic([1, 2, 3], [30, 20, 10]) == 0
    with pytest.raises(MeasurementError):
        monotonic([1], [1])


def test_testmode_error():
    assert window_error_pct(80000, 3200, 25.0) == pytest.approx(0.0)
    assert window_error_pct(80000, 3200, 24.25) == pytest.approx(100 * 0.75 / 24.25)
    assert window_error_pct(80000, 1600, 25.0) == pytest.approx(100.0)
    with pytest.raises(MeasurementError):
        window_error_pct(80000, 0, 25.0)


@pytest.mark.parametrize("codes, misses", [
    ([3, 3, 4, 4, 5, 5, 6], 0),
    ([3, 3, 5, 5, 6], 1),           # code 4 never seen
    ([3, 4, 3, 5], 1),              # one step backwards
    ([2, 2, 4, 4, 6, 6], 2),        # only even codes: odd arbiters copy their neighbours
])
def test_fine_step_misses(codes, misses):
    assert fine_step_misses(list(range(len(codes))), codes) == misses


def test_match_needs_one_code_per_conversion():
    lines = synthetic_log().splitlines()
    dropped = "\n".join(lines[:-1]) + "\n"
    with pytest.raises(MeasurementError):
        match_codes(parse_log(dropped), "line")
    doubled = "\n".join(lines + lines[-1:]) + "\n"
    with pytest.raises(MeasurementError):
        match_codes(parse_log(doubled), "line")


def test_conv_figures_end_to_end():
    figures = post.conv_figures(parse_log(synthetic_log(steps=[2000 + 6 * k for k in range(16)])))
    assert figures["lsb_ps"] == pytest.approx(25.0, rel=0.01)
    assert figures["fit_err_lsb"] < 1.0
    assert figures["test_err_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["fine_misses"] == 0


def test_conv_test_window_error_seen():
    figures = post.conv_figures(parse_log(synthetic_log(test_code=3300)))
    assert figures["test_err_pct"] == pytest.approx(100 * abs(80000 / 3300 - 25) / 25, rel=0.01)


def test_conv_without_test_code_fails():
    text = "\n".join(l for l in synthetic_log().splitlines() if not l.endswith(" 1"))
    with pytest.raises(MeasurementError):
        post.conv_figures(parse_log(text))


def test_post_missing_log_fails(tmp_path, capsys):
    assert post.main(["post", "conv", str(tmp_path / "absent.log")]) == 1


def test_post_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(synthetic_log())
    assert post.main(["post", "lin", str(log)]) == 0
    out = capsys.readouterr().out
    assert "monotonic = 1" in out
    assert "lsb_ps = 25" in out
