import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop  # noqa: E402
import model_line  # noqa: E402
from model import params  # noqa: E402
from model.loop import sampled_level  # noqa: E402

PS = 1e-12
SUPPLY = 0.7
PERIOD_PS = model_line.PERIOD * 1e12


def linear_table(insertion=40.0, lsb=1.0, codes=range(128)):
    return {code: insertion + lsb * code for code in codes}


# FINE CODES

def test_fine_codes_known_answer():
    # 1 ps a code from 40 ps: the quarter periods lie at codes 64.17, 49.29 and 38.13
    table = linear_table(codes=model_line.COARSE_CODES)
    assert model_line.fine_codes(table) == [37, 38, 39, 48, 49, 50, 63, 64, 65]


def test_fine_codes_follow_a_slower_line():
    # 2 ps a code from 20 ps: codes 42.08, 34.64 and 29.06
    table = linear_table(20.0, 2.0, model_line.COARSE_CODES)
    assert model_line.fine_codes(table) == [28, 29, 30, 33, 34, 35, 41, 42, 43]


def test_fine_codes_read_only_the_model_coarse_codes():
    table = linear_table()
    table[48] = 60.0
    table[56] = 61.0
    assert model_line.fine_codes(table) == model_line.fine_codes(linear_table(codes=model_line.COARSE_CODES))


def test_fine_codes_need_every_coarse_code():
    table = linear_table(codes=(0, 127))
    with pytest.raises(model_line.ModelLineError, match="120"):
        model_line.fine_codes(table)


def test_fine_codes_reject_a_falling_table():
    table = {0: 40.0, 120: 160.0, 127: 150.0}
    with pytest.raises(model_line.ModelLineError, match="falls"):
        model_line.fine_codes(table)


def test_fine_codes_reject_a_lock_point_off_the_line():
    with pytest.raises(model_line.ModelLineError, match="outside the line"):
        model_line.fine_codes(linear_table(90.0, 1.0, model_line.COARSE_CODES))


def test_fine_jobs_split_the_codes():
    table = linear_table(codes=model_line.COARSE_CODES)
    assert model_line.fine_jobs(table) == [("model_line_fine_0", model_line.fine_codes(table))]
    jobs = model_line.fine_jobs(table, decks=2)
    assert [name for name, _ in jobs] == ["model_line_fine_0", "model_line_fine_1"]
    assert sorted(code for _, codes in jobs for code in codes) == model_line.fine_codes(table)
    assert model_line.coarse_jobs() == [("model_line_coarse", [0, 120, 127])]


def test_model_codes_hold_both_ends():
    codes = model_line.model_codes(linear_table(codes=model_line.COARSE_CODES))
    assert codes[0] == 0 and codes[-1] == 127 and len(codes) == 12


# NEIGHBOURS

MODEL_CODES = (0, 37, 38, 39, 48, 49, 50, 63, 64, 65, 120, 127)


def test_bracketed_table_needs_nothing():
    assert model_line.completion_jobs(linear_table(codes=MODEL_CODES)) == []


def test_lock_point_past_the_measured_codes_gets_its_neighbours():
    # 2.4 GHz lies at code 64.17, between 63 and 120 here
    table = linear_table(codes=(0, 37, 38, 39, 48, 49, 50, 61, 62, 63, 120, 127))
    assert model_line.completion_jobs(table) == [("model_line_neighbours", [64, 65])]
    with pytest.raises(model_line.ModelLineError, match=r"\[64, 65\]"):
        model_line.section_table(table)


def test_lock_point_below_the_measured_codes_gets_its_neighbour():
    # 3.2 GHz lies at code 38.13, between 0 and 39 here
    table = linear_table(codes=(0, 39, 40, 41, 48, 49, 50, 63, 64, 65, 120, 127))
    assert model_line.unbracketed_codes(table) == [38]


def test_the_offset_moves_the_pair():
    # 3.2 GHz lies at code 38.13 without offset and at 37.88 with 1 ps
    table = linear_table(codes=(0, 38, 39, 40, 48, 49, 50, 63, 64, 65, 120, 127))
    assert model_line.unbracketed_codes(table) == []
    assert model_line.unbracketed_codes(table, offset_ps=1.0) == [37]
    assert model_line.unbracketed_codes(table, offset_ps=-1.0) == []


# LOOP BENCH

def test_loop_extra_jobs_add_only_what_the_loop_lacks():
    # the loop's fine steps at this line are 3 and 4 (codes 25 to 39), which hold 37 to 39
    table = linear_table(codes=range(0, 128, 8))
    table[127] = 167.0
    loop_jobs = loop.coarse_jobs() + loop.fine_jobs(table)
    extra = model_line.loop_extra_jobs(table, loop_jobs)
    assert extra == [("model_line_extra_0", [49, 50, 63, 65])]
    planned = {code for _, codes in loop_jobs + extra for code in codes}
    assert set(model_line.model_codes(table)) <= planned


def test_loop_table_joins_both_parts():
    loop_part = linear_table(codes=(0, 8, 37, 38, 39, 48, 64, 120, 127))
    extra = linear_table(codes=(49, 50, 63, 65))
    assert list(model_line.loop_table(loop_part, extra)) == [0, 8, 37, 38, 39, 48, 49, 50, 63, 64, 65, 120, 127]
    with pytest.raises(model_line.ModelLineError, match="neighbours"):
        model_line.loop_table(loop_part)


# SECTION TABLE

def test_section_table_known_answer():
    base = linear_table(codes=(0, 37, 38, 39, 48, 49, 50, 127))
    table = model_line.section_table(base, {65: 105.0, 64: 104.0, 63: 103.0})
    assert table == linear_table(codes=MODEL_CODES[:-2] + (127,))
    assert list(table) == sorted(table)


BASE = linear_table(codes=MODEL_CODES)


@pytest.mark.parametrize("parts, message", [
    (({**BASE, 127: None},), "positive"),
    (({code: delay for code, delay in BASE.items() if code != 127},), "127"),
    (({code: delay for code, delay in BASE.items() if code != 0},), "code 0"),
    (({**BASE, 64: 30.0},), "falls"),
    ((BASE, {0: 41.0}), "twice"),
    (({**BASE, 127: float("nan")},), "positive"),
    (({**BASE, 127: "167"},), "positive"),
    (({**BASE, "66": 106.0},), "integer"),
    (({**BASE, 128: 170.0},), "integer"),
])
def test_section_table_rejects(parts, message):
    with pytest.raises(model_line.ModelLineError, match=message):
        model_line.section_table(*parts)


# DETECTOR
# A stand-in for the detector deck: ref at DETECTOR_START + i*T through drivers whose bias makes
# the skew at the section inputs bias + the source skew, and a decision of 1 above the flip point
# after the previous decision.

class Detector:
    def __init__(self, after_0, after_1, bias=1.5 * PS, inverted=False, middle=None):
        self.flip = (after_0, after_1)
        self.bias = bias
        self.inverted = inverted
        self.middle = middle
        self.decks = []

    def run(self, name, title, body, levels=(), expect=()):
        plan = self.plan_from(body)
        self.decks.append(plan)
        values = {}
        decision = 0
        for index, source in enumerate(plan):
            edge = model_line.DETECTOR_START + index * model_line.PERIOD
            skew = source + self.bias
            decision = int(skew > self.flip[decision])
            if self.inverted:
                decision = 1 - decision
            values[f"tr{index}"] = edge + 30 * PS
            values[f"tf{index}"] = edge + 30 * PS - skew
            values[f"dec{index}"] = SUPPLY * decision
            if self.middle is not None and index == self.middle:
                values[f"dec{index}"] = SUPPLY / 2
        return {name: value for name, value in values.items() if name in expect}

    @staticmethod
    def plan_from(body):
        """Source skews of the deck, read back from the fb source's rising edges."""
        source = next(text for text in body.splitlines() if text.startswith("vfb "))
        words = source[source.index("(") + 1:source.rindex(")")].split()
        times = [float(words[position]) for position in range(2, len(words), 8)]
        return [model_line.DETECTOR_START + index * model_line.PERIOD - time for index, time in enumerate(times)]


@pytest.fixture
def detector(monkeypatch):
    def build(*args, **kwargs):
        stand_in = Detector(*args, **kwargs)
        monkeypatch.setattr(model_line.spicerun, "run", stand_in.run)
        return stand_in
    return build


def test_detector_offset_known_answer(detector):
    stand_in = detector(0.3 * PS, 0.3 * PS)
    offset, after_0, after_1 = model_line.detector_offset(SUPPLY)
    assert offset == pytest.approx(0.3, abs=0.1)
    assert after_0 == pytest.approx(0.3, abs=0.1) and after_1 == pytest.approx(0.3, abs=0.1)
    assert len(stand_in.decks) == 3
    assert stand_in.decks[0] == pytest.approx(list(model_line.skew_plan(model_line.FIRST_SKEWS)))


def test_detector_offset_doubled(detector):
    detector(0.6 * PS, 0.6 * PS)
    assert model_line.detector_offset(SUPPLY)[0] == pytest.approx(0.6, abs=0.1)


def test_detector_offset_negative_and_with_hysteresis(detector):
    detector(-1.7 * PS, -2.3 * PS, bias=-0.8 * PS)
    offset, after_0, after_1 = model_line.detector_offset(SUPPLY)
    # later decks spread their skews over both flips, so each is found a little less finely
    assert after_0 == pytest.approx(-1.7, abs=0.15)
    assert after_1 == pytest.approx(-2.3, abs=0.15)
    assert offset == pytest.approx(-2.0, abs=0.1)


def test_detector_offset_has_the_model_sign(detector):
    # A master 0.2 ps short of the flip reads short in the model, 0.2 ps past it long.
    detector(1.2 * PS, 1.2 * PS)
    offset = model_line.detector_offset(SUPPLY)[0]
    period = 312.5
    assert sampled_level(period - 1.2 - 0.2, offset, period, 0.5) == 1
    assert sampled_level(period - 1.2 + 0.2, offset, period, 0.5) == 0


def test_inverted_detector_fails(detector):
    detector(0.3 * PS, 0.3 * PS, inverted=True)
    with pytest.raises(model_line.ModelLineError):
        model_line.detector_offset(SUPPLY)


def test_flip_on_a_tested_skew(detector):
    # float rounding puts the stand-in's decision at the tested skew on either side
    detector(3 * PS, 3 * PS, bias=0.0)
    offset, after_0, after_1 = model_line.detector_offset(SUPPLY)
    assert after_0 == pytest.approx(3, abs=0.1) and after_1 == pytest.approx(3, abs=0.1)


def test_flip_outside_the_first_sweep_fails(detector):
    detector(9 * PS, 9 * PS, bias=0.0)
    with pytest.raises(model_line.ModelLineError, match="bracket"):
        model_line.detector_offset(SUPPLY)


def test_undecided_level_fails(detector):
    detector(0.3 * PS, 0.3 * PS, middle=5)
    with pytest.raises(ValueError, match="not a logic level"):
        model_line.detector_offset(SUPPLY)


def test_missing_measure_fails():
    skews = list(model_line.FIRST_SKEWS)
    values = {f"dec{index}": 0.0 for index in range(1, 10)}
    with pytest.raises(model_line.ModelLineError, match="tr2"):
        model_line.detector_rows(values, skews, SUPPLY)


def test_edges_paired_a_period_apart_fail():
    skews = [0.0]
    values = {"dec1": 0.0, "dec2": SUPPLY, "dec3": SUPPLY,
              "tr2": 1000 * PS, "tf2": 1000 * PS - 0.5 * PS, "tr3": 1300 * PS, "tf3": 1300 * PS - PERIOD_PS * PS}
    with pytest.raises(model_line.ModelLineError, match="paired"):
        model_line.detector_rows(values, skews, SUPPLY)


def test_detector_deck_sweeps_up_and_back_on_section_inputs():
    body, expect = model_line.detector_body([-1 * PS, 1 * PS])
    assert Detector.plan_from(body) == pytest.approx([30 * PS, -30 * PS, -1 * PS, 1 * PS, 1 * PS, -1 * PS])
    assert body.count("section_input") == 2 and "section_copy" not in body
    assert "dec1" in expect and "dec0" not in expect and "tr1" not in expect
    assert {"tr2", "tf2", "dec5", "tr5"} <= set(expect) and "dec6" not in expect


def test_refined_skews_sit_inside_the_bracket():
    rows = [(0, -3 * PS, 0, -4 * PS), (0, 1 * PS, 1, 0.0), (1, 1 * PS, 1, 0.0), (1, -3 * PS, 0, -4 * PS)]
    assert model_line.refined_skews(rows, 3) == pytest.approx([-4 * PS, -3 * PS, -2 * PS, -1 * PS, 0.0])


# MEASURE

@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    jobs = []

    def fake_measure(name, codes):
        jobs.append((name, list(codes)))
        return {code: 40.0 + code for code in codes}

    monkeypatch.setattr(model_line.line, "measure", fake_measure)
    monkeypatch.setattr(model_line, "detector_offset", lambda supply: (0.25, 0.2, 0.3))
    return tmp_path, jobs


def test_measure_gives_the_record_fields(run_folder):
    folder, jobs = run_folder
    with ThreadPoolExecutor(max_workers=4) as pool:
        record = model_line.measure(folder, SUPPLY, pool)
    assert set(record) == {"section_delay_ps", "detector_offset_ps", "detector_latency_cycles"}
    assert record["detector_offset_ps"] == 0.25
    assert record["detector_latency_cycles"] == 3
    assert list(record["section_delay_ps"]) == list(MODEL_CODES)
    assert [name for name, _ in jobs] == ["model_line_coarse", "model_line_fine_0"]

    # the record of the typed-in corner takes these fields
    with open(ROOT / "tests" / "cases" / "model_tt.toml", "rb") as handle:
        data = tomllib.load(handle)
    data.update(record)
    corner = params.from_dict(data)
    assert corner.section_delays()[64] == pytest.approx(104.0)
    assert not math.isnan(corner.detector_offset_ps)


def test_measure_fetches_missing_neighbours(run_folder, monkeypatch):
    # a line whose interpolator bows 2 ps up in the middle of every coarse step puts each lock
    # point below the three codes picked from the coarse line
    folder, jobs = run_folder
    bowed = {code: 40.0 + code + 2.0 * math.sin(math.pi * (code % 8) / 8) for code in range(128)}
    monkeypatch.setattr(model_line.line, "measure",
                        lambda name, codes: jobs.append((name, list(codes))) or {code: bowed[code] for code in codes})
    with ThreadPoolExecutor(max_workers=4) as pool:
        record = model_line.measure(folder, SUPPLY, pool)
    assert [name for name, _ in jobs] == ["model_line_coarse", "model_line_fine_0", "model_line_neighbours"]
    table = record["section_delay_ps"]
    for quarter in model_line.lock_quarters_ps(0.25):
        low = max(code for code in table if table[code] < quarter)
        assert low + 1 in table and table[low + 1] >= quarter


def test_measure_in_another_folder_fails(run_folder, tmp_path_factory):
    with ThreadPoolExecutor(max_workers=2) as pool:
        with pytest.raises(model_line.ModelLineError, match="run folder"):
            model_line.measure(tmp_path_factory.mktemp("other"), SUPPLY, pool)
