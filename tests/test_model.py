import os
import re
import subprocess
import sys

import pytest

from measure import model, waves

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name):
    return waves.load(os.path.join(CASES, name))


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def in_units(terms):
    return {name: value * (1e9 if name.startswith("t_") else 1e12) for name, value in terms.items()
            if name != "segment"}


def test_known_timing_terms():
    terms = in_units(model.timing_terms(load("model_timing_known.dat")))
    expected = {"t_clk_pre": 0.45, "t_interlock": 0.3, "t_eval_fall": 0.2, "t_capture": 0.8, "t_pre_rise": 1.0,
                "t_clk_wl": 0.5, "t_clk_match": 1.1}
    for name, value in expected.items():
        assert terms[name] == pytest.approx(value, abs=0.002), name
    # 0.1 mA at 1.2 V for 10 ns is 1.2 pJ
    energies = {"e_timing_search": 1.2, "e_timing_write": 0.6, "e_timing_idle": 0.36, "e_latches": 0.03,
                "e_capture": 0.018, "e_toggle": 0.01425}
    for name, value in energies.items():
        assert terms[name] == pytest.approx(value, rel=0.01), name


def test_timing_worst_of_in_both_orders():
    for name in ("model_timing_known.dat", "model_timing_rising.dat"):
        terms = in_units(model.timing_terms(load(name)))
        assert terms["t_interlock"] == pytest.approx(0.3, abs=0.002)
        assert terms["t_clk_pre"] == pytest.approx(0.45, abs=0.002)
        assert terms["t_clk_match"] == pytest.approx(1.1, abs=0.002)


def test_known_row_terms():
    terms = model.row_terms(load("model_row_known.dat"))
    assert terms["segment"] == 1
    terms = in_units(terms)
    assert terms["t_search_line"] == pytest.approx(0.16, abs=0.002)
    assert terms["t_sml"] == pytest.approx(0.2, abs=0.002)
    assert terms["t_fml"] == pytest.approx(0.52, abs=0.002)
    energies = {"e_word_match": 0.0012, "e_word_miss": 0.06, "e_sml_miss": 0.012, "e_line": 0.04, "e_cell": 0.005,
                "e_write": 0.624, "e_write_flip": 0.01125}
    for name, value in energies.items():
        assert terms[name] == pytest.approx(value, rel=0.01), name


@pytest.mark.parametrize("name, segment", [("model_row_rising.dat", 3), ("model_row_falling.dat", 0)])
def test_row_worst_of_in_both_orders(name, segment):
    terms = model.row_terms(load(name))
    assert terms["segment"] == segment
    assert terms["t_search_line"] * 1e9 == pytest.approx(0.16, abs=0.002)
    assert terms["t_sml"] * 1e9 == pytest.approx(0.22, abs=0.002)
    assert terms["t_fml"] * 1e9 == pytest.approx(0.52, abs=0.002)


def test_twice_the_fml_step_reads_twice():
    known = model.row_terms(load("model_row_known.dat"))
    slow = model.row_terms(load("model_row_slow_fml.dat"))
    assert slow["t_fml"] == pytest.approx(2 * known["t_fml"], rel=0.01)
    assert slow["t_sml"] == pytest.approx(known["t_sml"], rel=0.01)


@pytest.mark.parametrize("name, measure", [
    ("model_timing_swapped_eval.dat", model.timing_terms),
    ("model_row_rising_fml.dat", model.row_terms),
    ("model_row_two_lines.dat", model.row_terms),
])
def test_wrong_edges_fail(name, measure):
    with pytest.raises(model.ModelError):
        measure(load(name))


@pytest.mark.parametrize("name, measure", [
    ("model_timing_no_match.dat", model.timing_terms),
    ("model_row_garbled.dat", model.row_terms),
    ("model_row_absent.dat", model.row_terms),
])
def test_missing_or_garbled_waveforms_fail(name, measure):
    with pytest.raises(waves.WaveError):
        measure(load(name))


def test_fit_line():
    assert model.fit_line([(0, 1.0), (2, 5.0), (4, 9.0)]) == pytest.approx((1.0, 2.0))
    with pytest.raises(model.ModelError):
        model.fit_line([(1, 1.0), (1, 2.0)])
    with pytest.raises(model.ModelError):
        model.fit_line([(0, 1.0), (1, float("nan"))])


def test_known_model_run():
    searches, energies = model.model_results(read("model_run_known.txt"))
    delay, errors = model.model_delay(searches)
    assert delay == pytest.approx(1.1, abs=0.0005)
    assert errors == 0
    assert energies["searches"] == pytest.approx(4.5)
    assert energies["writes"] == pytest.approx(2.0)


@pytest.mark.parametrize("name", ["model_run_rising.txt", "model_run_falling.txt"])
def test_model_worst_of_in_both_orders(name):
    delay, _ = model.model_delay(model.model_results(read(name))[0])
    assert delay == pytest.approx(1.3, abs=0.0005)


def test_a_false_match_counts_as_an_error():
    _, errors = model.model_delay(model.model_results(read("model_run_false_match.txt"))[0])
    assert errors == 1


@pytest.mark.parametrize("name", ["model_run_garbled.txt", "model_run_unfinished.txt", "model_run_no_miss.txt"])
def test_bad_model_runs_fail(name):
    with pytest.raises(model.ModelError):
        model.model_delay(model.model_results(read(name))[0])


def test_error_against_the_transistors():
    assert model.error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert model.error_pct(0.9, 1.0) == pytest.approx(10.0)
    with pytest.raises(model.ModelError):
        model.error_pct(1.0, 0.0)


def test_parameters_in_their_units(tmp_path):
    path = tmp_path / "parameters.svh"
    model.write_parameters(path, {"t_fml": 0.5e-9, "e_line": 0.04e-12})
    assert path.read_text() == "    .T_FML(0.5),\n    .E_LINE(0.04)\n"


def test_deck_as_it_runs():
    text = model.deck_text(os.path.join(CASES, "model_deck.sp"), "/run/header.spice", os.path.join(CASES, "model_cells.spice"))
    lines = text.splitlines()
    assert lines[0].startswith("word-style deck")
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == f".include {os.path.join(CASES, 'model_cells.spice')}"
    assert "spice/peatag_word.spice" not in text
    assert f".include {os.path.join(ROOT, 'spice/peatag_timing.spice')}" in lines
    assert "v(xword.xcell0_d)=0 v(xword.xcell0_db)={vdd}" in text
    # only the drawn row's nodes are renamed
    assert "v(xother.xcell0.d)" in text


@pytest.mark.parametrize("deck, cells", [
    ("model_deck_missing.sp", "model_cells.spice"),
    ("model_deck.sp", "model_cells_schematic.spice"),
    ("model_deck.sp", "model_cells_absent.spice"),
])
def test_decks_that_cannot_run_fail(deck, cells):
    with pytest.raises(model.ModelError):
        model.deck_text(os.path.join(CASES, deck), "/run/header.spice", os.path.join(CASES, cells))


def test_the_bench_fails_without_its_folder():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "measure.model"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "md_error_pct" not in done.stdout


def test_the_model_delay_is_the_sum_of_its_terms(tmp_path):
    terms = {"t_interlock": 0.3e-9, "t_search_line": 0.2e-9, "t_sml": 0.25e-9, "t_fml": 0.6e-9}
    model.write_parameters(tmp_path / model.PARAMETERS, terms)
    delay, errors = model.model_delay(model.run_model(str(tmp_path))[0])
    assert delay == pytest.approx(1.35, abs=0.002)
    assert errors == 0

    model.write_parameters(tmp_path / model.PARAMETERS, dict(terms, t_fml=1.2e-9))
    delay, _ = model.model_delay(model.run_model(str(tmp_path))[0])
    assert delay == pytest.approx(1.95, abs=0.002)


def test_row_deck_resets_the_smls_after_the_lines_fall():
    # the timing block raises PRE 1.22 ns after EVAL falls at ss_cold; an earlier PRE meets
    # compare nodes still high and drains the MML through the SML resets
    with open(os.path.join(ROOT, model.ROW_DECK)) as handle:
        text = handle.read()

    def pulse(name):
        match = re.search(rf"(?m)^{name} \S+ 0 pulse\(([^)]*)\)", text)
        assert match, name
        fields = [float(field.rstrip("n").replace("p", "e-3")) if field != "{vdd}" else None
                  for field in match[1].split()]
        delay, rise, _, width = fields[2:6]
        return delay + rise + width

    eval_fall = pulse("veval")
    pre_rise = pulse("vpre")
    preb_fall = pulse("vpreb")
    assert pre_rise - eval_fall >= 1.2
    assert preb_fall > pre_rise
