import pytest

from lipari_meas import post, short
from lipari_meas.codes import MeasurementError, parse_log


def probe_log(steps):
    return "".join(f"lipari_probe {interval} {running}\n" for interval, running in steps)


def test_last_caught_known_answer():
    log = probe_log([(100.2, 0), (80.1, 0), (60.3, 0), (40.0, 1)])
    assert short.last_caught("noise\n" + log) == pytest.approx(60.3)
    assert short.last_caught(probe_log([(100.2, 0), (80.1, 1)])) == pytest.approx(100.2)


@pytest.mark.parametrize("steps", [
    [],
    [(100, 0), (80, 0), (60, 0)],
    [(100, 1)],
    [(100, 0), (80, 1), (60, 0)],
    [(100, 0), (120, 0), (60, 1)],
])
def test_last_caught_needs_a_caught_then_a_missed_stop(steps):
    with pytest.raises(MeasurementError):
        short.last_caught(probe_log(steps))


@pytest.mark.parametrize("line", ["lipari_probe 40.0 2", "lipari_probe 40.0", "lipari_probe x 1"])
def test_garbled_probe_line_fails(line):
    with pytest.raises(MeasurementError):
        short.last_caught("lipari_probe 100 0\n" + line + "\n")


def corner(process, vdd, temp, seed=""):
    return {"SIGNOFF_PROCESS": process, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp, "SIGNOFF_SEED": seed}


@pytest.mark.parametrize("settings, race", [
    (("tt", "1.8", "27"), 60.0),
    (("ss", "1.62", "-20"), 28.0),
    (("ss", "1.62", "85"), 10.0),
    (("ff", "1.98", "85"), 62.0),
])
def test_known_race_at_each_locked_corner(settings, race):
    assert short.known_race(corner(*settings)) == race


@pytest.mark.parametrize("env", [
    corner("ss", "1.62", "27"),
    corner("ff", "1.62", "85"),
    corner("tt", "1.98", "27"),
    corner("tt", "1.8", "27", seed="3"),
    {"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"},
    {},
])
def test_other_corners_and_samples_have_no_known_race(env):
    assert short.known_race(env) is None


def test_garbled_corner_setting_fails():
    with pytest.raises(MeasurementError):
        short.known_race(corner("tt", "1.8V", "27"))


def race_record(outcomes):
    """A record whose stepped stops give an unflagged code (True) or none (False), in order."""
    lines = []
    t = 200000.0
    for index, caught in enumerate(outcomes):
        lines.append(f"lipari_conv race {t:.0f} {t + 60 - 2 * index:.0f}")
        if caught:
            lines.append(f"lipari_code {t + 150000:.0f} 0 6 0 0 0")
        t += 240000
    return parse_log("\n".join(lines) + "\n")


@pytest.mark.parametrize("outcomes, counts", [
    ([True, True, False], (2, 1)),
    ([False, True, True, True], (3, 1)),
    ([True, True], (2, 0)),
    ([False, False], (0, 2)),
])
def test_race_outcomes_counts_caught_and_missed_stops(outcomes, counts):
    assert post.race_outcomes(race_record(outcomes)) == counts


def test_race_outcomes_counts_a_flagged_code_as_missed():
    record = parse_log("lipari_conv race 200000 200060\nlipari_code 350000 31 31 1 0 0\n"
                       "lipari_conv race 440000 440058\nlipari_code 590000 0 6 0 0 0\n")
    assert post.race_outcomes(record) == (1, 1)


class Calls:
    def __init__(self, monkeypatch, tmp_path, outcomes_by_race, probe_race=40.0):
        self.parts, self.probes = [], 0
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            monkeypatch.setenv(key, str(tmp_path))

        def merged(specs, root, env):
            race = float(specs[0].rsplit("race=", 1)[1].rstrip("p"))
            self.parts.append(race)
            return race_record(outcomes_by_race[race])

        def probe(*args):
            self.probes += 1
            return probe_race

        monkeypatch.setattr(short, "merged_record", merged)
        monkeypatch.setattr(short, "run_probe", probe)
        monkeypatch.setattr(short.post, "report", lambda bench, record: 0)


def test_locked_corner_runs_no_probe_when_the_parts_straddle(monkeypatch, tmp_path):
    for key, value in corner("ss", "1.62", "85").items():
        monkeypatch.setenv(key, value)
    calls = Calls(monkeypatch, tmp_path, {10.0: [True, True, False]})
    assert short.main(["short", "deck.sp"]) == 0
    assert calls.probes == 0 and calls.parts == [10.0]


def test_locked_corner_probes_when_the_parts_do_not_straddle(monkeypatch, tmp_path):
    for key, value in corner("tt", "1.8", "27").items():
        monkeypatch.setenv(key, value)
    calls = Calls(monkeypatch, tmp_path, {60.0: [False, False], 40.0: [True, False]})
    assert short.main(["short", "deck.sp"]) == 0
    assert calls.probes == 1 and calls.parts == [60.0, 40.0]


def test_other_corner_probes_first(monkeypatch, tmp_path):
    for key, value in corner("tt", "1.8", "85").items():
        monkeypatch.setenv(key, value)
    calls = Calls(monkeypatch, tmp_path, {40.0: [True, False]})
    assert short.main(["short", "deck.sp"]) == 0
    assert calls.probes == 1 and calls.parts == [40.0]
