from pathlib import Path

import pytest

from lipari_meas.codes import (MeasurementError, fit_error_lsb, line_fit, merge_records,
                               lsb_ps, match_codes, monotonic, parse_log, single_wavefront,
                               window_error_pct)
from lipari_meas import post

CASES = Path(__file__).parent / "cases"


def synthetic_log(lsb=25.0, offset=7, intervals=(2000, 6000, 10000, 14000, 18000),
                  window=80000, test_code=None):
    lines = [f"lipari_window {window}"]
    t = 100000.0
    if test_code is None:
        test_code = round(window / lsb)
    lines.append(f"lipari_code {t - 50000:.0f} {test_code // 32} {test_code % 32} 0 0 1")
    for kind, interval in [("line", i) for i in intervals]:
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


def test_match_needs_one_code_per_conversion():
    lines = synthetic_log().splitlines()
    dropped = "\n".join(lines[:-1]) + "\n"
    with pytest.raises(MeasurementError):
        match_codes(parse_log(dropped), "line")
    doubled = "\n".join(lines + lines[-1:]) + "\n"
    with pytest.raises(MeasurementError):
        match_codes(parse_log(doubled), "line")


def test_conv_figures_end_to_end():
    figures = post.conv_figures(parse_log(synthetic_log()))
    assert figures["lsb_ps"] == pytest.approx(25.0, rel=0.01)
    assert figures["fit_err_lsb"] < 1.0
    assert figures["test_err_pct"] == pytest.approx(0.0, abs=0.1)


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


def wake_log(delays_ok, ref=200, enfall_error=1, after=200):
    lines = []
    t = 300000.0
    for delay, ok in delays_ok:
        lines.append(f"lipari_en {t:.0f}")
        photon = t + delay * 1000
        code = ref if ok else ref - 40
        lines.append(f"lipari_conv wake {photon:.0f} {photon + 5000:.0f}")
        lines.append(f"lipari_code {photon + 60000:.0f} {code // 32} {code % 32} 0 0 0")
        t += 160000
    lines.append(f"lipari_en {t:.0f}")
    lines.append(f"lipari_conv ref {t + 80000:.0f} {t + 85000:.0f}")
    lines.append(f"lipari_code {t + 140000:.0f} {ref // 32} {ref % 32} 0 0 0")
    lines.append(f"lipari_conv enfall {t + 160000:.0f} {t + 163000:.0f}")
    lines.append(f"lipari_code {t + 220000:.0f} 1 3 0 {enfall_error} 0")
    lines.append(f"lipari_en {t + 240000:.0f}")
    lines.append(f"lipari_conv after {t + 320000:.0f} {t + 325000:.0f}")
    lines.append(f"lipari_code {t + 380000:.0f} {after // 32} {after % 32} 0 0 0")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("trials, wake", [
    ([(2, True), (3.5, True), (5, True)], 2.0),
    ([(2, False), (3.5, True), (5, True)], 3.5),
    ([(5, True), (3.5, True), (2, False)], 3.5),     # same, other order
    ([(2, True), (3.5, False), (5, True)], 5.0),     # a late failure hides an early pass
    ([(2, True), (3.5, True), (5, False)], post.NO_WAKE_NS),
])
def test_wake_figure(trials, wake):
    figures = post.wake_figures(parse_log(wake_log(trials)))
    assert figures["wake_ns"] == pytest.approx(wake)
    assert figures["en_fall_flag"] == 1


def test_en_fall_needs_flag_and_clean_next_code():
    trials = [(2, True), (5, True)]
    assert post.wake_figures(parse_log(wake_log(trials, enfall_error=0)))["en_fall_flag"] == 0
    assert post.wake_figures(parse_log(wake_log(trials, after=260)))["en_fall_flag"] == 0


def test_wake_without_reference_fails():
    text = "\n".join(l for l in wake_log([(2, True)]).splitlines() if "ref" not in l)
    with pytest.raises(MeasurementError):
        post.wake_figures(parse_log(text))


# read B after ring_rst, then read A and read B of each conversion, all single-wavefront words
LEGAL_WORDS = (0x0000, 0x1FFF, 0x1555, 0x7FFF, 0x5554)


def startup_log(codes, flags=(0, 0), words=LEGAL_WORDS):
    lines = []
    for (interval, code), flag in zip(codes, flags):
        t = 500000.0 if interval == codes[0][0] else 650000.0
        lines.append(f"lipari_conv line {t:.0f} {t + interval:.0f}")
        lines.append(f"lipari_code {t + 90000:.0f} {code // 32} {code % 32} 0 {flag} 0")
    lines += [f"lipari_word {330000 + 50000 * k} {word}" for k, word in enumerate(words)]
    return "\n".join(lines) + "\n"


def read_case(name):
    return parse_log((CASES / name).read_text())


def test_startup_single_wavefront():
    good = post.startup_figures(parse_log(startup_log([(3000, 130), (9000, 370)])))
    assert good["valid"] == 1
    assert good["startup_lsb_ps"] == pytest.approx(25.0)
    # three wavefronts advance the code three times as fast
    assert post.startup_figures(parse_log(startup_log([(3000, 130), (9000, 850)])))["valid"] == 0
    # a flagged code is not valid
    assert post.startup_figures(parse_log(startup_log([(3000, 130), (9000, 370)], (0, 1))))["valid"] == 0


def test_startup_at_the_slow_corner():
    figures = post.startup_figures(read_case("startup_single.log"))
    assert figures["valid"] == 1
    assert figures["startup_lsb_ps"] == pytest.approx(4000 / 85)
    assert figures["startup_bad_words"] == 0


def test_startup_three_wavefronts_at_the_slow_corner():
    # 46.8 / 3 ps a code lies inside the slope window, so only the words can fail it
    figures = post.startup_figures(read_case("startup_three_wavefronts.log"))
    assert figures["startup_lsb_ps"] == pytest.approx(4000 / 255)
    assert 15.0 <= figures["startup_lsb_ps"] <= 120.0
    assert figures["startup_bad_words"] == 5
    assert figures["valid"] == 0


def test_startup_one_bad_word_fails():
    for index in range(len(LEGAL_WORDS)):
        words = list(LEGAL_WORDS)
        words[index] = 0x0F0F
        figures = post.startup_figures(parse_log(startup_log([(3000, 130), (9000, 370)], words=words)))
        assert (figures["valid"], figures["startup_bad_words"]) == (0, 1)


def test_startup_without_words_fails():
    text = "".join(line + "\n" for line in (CASES / "startup_single.log").read_text().splitlines()
                   if not line.startswith("lipari_word"))
    with pytest.raises(MeasurementError):
        post.startup_figures(parse_log(text))
    with pytest.raises(MeasurementError):
        post.startup_figures(parse_log(startup_log([(3000, 130), (9000, 370)], words=LEGAL_WORDS[:4])))


@pytest.mark.parametrize("word, legal", [
    (0x0000, True), (0x0001, True), (0x00FF, True), (0x7FFF, True), (0xFFFF, True),
    (0xFFFE, True), (0xFF00, True), (0x8000, True),
    (0x5555, True), (0x0015, True), (0x5540, True), (0x4000, True),
    (0x0F0F, False), (0x00FE, False), (0x7FFE, False), (0x71C7, False), (0x0550, False),
    (0x4001, False), (0x1041, False),
])
def test_single_wavefront_words(word, legal):
    assert single_wavefront(word) is legal


@pytest.mark.parametrize("line", [
    "lipari_word 331400 65536",     # seventeen bits
    "lipari_word 331400 12.5",      # not a whole word
    "lipari_word 331400",           # word missing
])
def test_garbled_word_fails(line):
    with pytest.raises(MeasurementError):
        parse_log(line + "\n")


def test_lin_edge_conversion_off_the_line():
    text = synthetic_log(intervals=[1000 + 2111 * k for k in range(10)])
    text += "lipari_conv edge 5000000 5004000\nlipari_code 5070000 5 0 0 0 0\n"
    figures = post.lin_figures(parse_log(text))
    expected = 7 + 4000 // 25
    assert figures["edge_err_lsb"] == pytest.approx(abs(160 - expected), abs=1.0)
    assert figures["monotonic"] == 1


def test_merged_runs_pair_their_own_codes():
    # both halves use the same timeline, as the two parts of lin do
    first = parse_log(synthetic_log(intervals=(1000, 5000, 9000)))
    second = parse_log(synthetic_log(intervals=(3000, 7000, 11000)))
    merged = merge_records([first, second])
    pairs = match_codes(merged, "line")
    assert sorted(conv.interval_ps for conv, _ in pairs) == [1000, 3000, 5000, 7000, 9000, 11000]
    assert all(code.value == 7 + int(conv.interval_ps // 25) for conv, code in pairs)
    figures = post.lin_figures(merged)
    assert figures["lsb_ps"] == pytest.approx(25.0, rel=0.01)
    assert figures["monotonic"] == 1


def test_merged_runs_with_other_windows_fail():
    with pytest.raises(MeasurementError):
        merge_records([parse_log("lipari_window 80000\n"), parse_log("lipari_window 40000\n")])


def test_conv_from_separate_test_run():
    text = synthetic_log()
    test_lines = [l for l in text.splitlines() if l.startswith("lipari_window") or l.endswith(" 1")]
    direct = [l for l in text.splitlines() if l not in test_lines]
    merged = merge_records([parse_log("\n".join(direct)), parse_log("\n".join(test_lines))])
    figures = post.conv_figures(merged)
    assert figures["test_err_pct"] == pytest.approx(0.0, abs=0.1)
    with pytest.raises(MeasurementError):
        post.conv_figures(parse_log("\n".join(direct)))


def stepped_log(codes, step_ps=10.0):
    lines = []
    t = 200000.0
    for k, code in enumerate(codes):
        lines.append(f"lipari_conv step {t:.0f} {t + 1000 + k * step_ps:.0f}")
        lines.append(f"lipari_code {t + 110000:.0f} {code // 32} {code % 32} 0 0 0")
        t += 170700
    return "\n".join(lines) + "\n"


def test_stepped_codes_every_code_in_order():
    codes = [25, 25, 25, 26, 26, 27, 27, 26, 27, 28, 28, 29, 29, 29, 30, 30]
    assert post.stepped_codes(parse_log(stepped_log(codes))) == codes
    # the same codes given out of order are sorted by interval first
    text = stepped_log(codes)
    blocks = text.strip().split("\n")
    pairs = [blocks[i:i + 2] for i in range(0, len(blocks), 2)]
    shuffled = "\n".join(line for pair in pairs[::-1] for line in pair) + "\n"
    assert post.stepped_codes(parse_log(shuffled)) == codes


@pytest.mark.parametrize("codes", [
    [24, 24, 26, 26, 26, 28, 28, 30, 30, 30],      # odd codes copy their even neighbours
    [25, 26, 27, 25, 26, 27, 28, 29],              # falls back by two
    [25, 25, 25, 26, 26, 26],                      # spans two codes only
])
def test_stepped_codes_faults(codes):
    with pytest.raises(MeasurementError):
        post.stepped_codes(parse_log(stepped_log(codes)))


def test_conv_figures_with_steps():
    merged = merge_records([parse_log(synthetic_log()),
                            parse_log(stepped_log([40, 40, 41, 41, 42, 42, 43, 44]))])
    assert post.conv_figures(merged)["step_codes"] == 5


def test_steps_figures_and_missing_steps():
    assert post.steps_figures(parse_log(stepped_log([40, 40, 41, 42, 42, 43])))["step_codes"] == 4
    with pytest.raises(MeasurementError):
        post.steps_figures(parse_log(synthetic_log()))


def test_conversion_with_printed_interval():
    record = parse_log("lipari_conv race 1.16801E+06 1.16795E+06 -61.234\n"
                       "lipari_conv line 10 2010\n")
    assert record.conversions[0].interval_ps == pytest.approx(-61.234)
    assert record.conversions[1].interval_ps == pytest.approx(2000.0)
    merged = merge_records([record, record])
    assert merged.conversions[2].interval_ps == pytest.approx(-61.234)


@pytest.mark.parametrize("line", [
    "lipari_conv race 1.16801E+06 1.16795E+06 61.234",
    "lipari_conv race 1.16801E+06 1.16795E+06 x",
    "lipari_conv race 1.16801E+06 1.16795E+06 -61 7",
])
def test_conversion_interval_garbled_or_off_fails(line):
    with pytest.raises(MeasurementError):
        parse_log(line + "\n")
