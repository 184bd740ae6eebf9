import concurrent.futures

import pytest

from chirb import logic, runs
from chirb.runs import CharacteriseError

from conftest import ROOT

NETLISTS = ROOT / "build" / "extracted"
CORNERS = runs.corners()
# the tie cells have no input, so no timing deck
TIMED = [name for name in runs.LOGIC_CELLS if runs.load_cell(name, NETLISTS).inputs]


def figures(name, corner, slew, config, folder):
    cell = runs.load_cell(name, NETLISTS)
    if not cell.netlist.is_file():
        pytest.fail(f"{cell.netlist}: run make extract first")
    arc = logic.arcs(cell)[0]
    loads = [config["loads_pf"][0] * cell.drive]
    values, windows = logic.timing_run(cell, corner, arc, arc.sides[0], slew, loads, config, folder)
    return logic.run_figures(values, windows, corner, arc, loads, folder)


def run_all(tmp_path, settings):
    """{(cell, corner, slew, label): figures} for every logic cell, corner and the fastest and slowest slew,
    under each labelled setting."""
    production = runs.settings()
    slews = [production["slews_ns"][0], production["slews_ns"][-1]]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {(name, corner.name, slew, label): pool.submit(figures, name, corner, slew, config,
                                                              tmp_path / f"{name}_{corner.name}_{slew:g}_{label}")
                for name in TIMED for corner in CORNERS for slew in slews
                for label, config in settings.items()}
        return {key: job.result() for key, job in jobs.items()}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    settings = {"production": runs.settings(), "fine": runs.settings(fine=True)}
    return run_all(tmp_path_factory.mktemp("accuracy"), settings)


@pytest.mark.parametrize("name", TIMED)
def test_production_settings_hold_the_fine_step(measured, name):
    problems = [(corner, slew, problem) for cell, corner, slew, label in measured if cell == name and label == "fine"
                for problem in logic.accuracy_problems(measured[cell, corner, slew, "fine"], measured[cell, corner, slew, "production"])]
    assert problems == []


def test_production_settings_are_faster_than_the_fine_step():
    production, fine = runs.settings(), runs.settings(fine=True)
    assert runs.step_cap(production, 2.5) > 10 * runs.step_cap(fine, 2.5)


def test_accuracy_limits():
    fine = {("rise", 0): (0.2, 0.08, 0.004), ("fall", 0): (0.2, 0.08, 0.001)}
    # the delay's bound is 1 % (2 ps), the slew's 1 ps, and the energy's 1 % of the rise plus fall
    # energy (0.05 fJ), not of the small fall energy; each just inside, then just past, in both orders
    for delta_delay, delta_slew, delta_energy, count in [
            (0.00199, 0.00099, 0.0000495, 0), (0.00205, 0.0, 0.0, 1), (0.0, 0.00101, 0.0, 1), (0.0, 0.0, 0.000051, 1),
            (-0.00205, -0.00101, -0.000051, 3)]:
        other = dict(fine)
        delay, slew, energy = fine["fall", 0]
        other["fall", 0] = (delay + delta_delay, slew + delta_slew, energy + delta_energy)
        assert len(logic.accuracy_problems(fine, other)) == count, (delta_delay, delta_slew, delta_energy)
        assert len(logic.accuracy_problems(other, fine)) == count, (delta_delay, delta_slew, delta_energy)


def test_missing_measurement_fails(tmp_path):
    cell = runs.load_cell(runs.LOGIC_CELLS[0], NETLISTS)
    arc = logic.arcs(cell)[0]
    config = runs.settings()
    deck, names, _ = logic.timing_deck(cell, CORNERS[0], arc, arc.sides[0], 0.02, [0.001], config)
    dropped = "\n".join(line for line in deck.splitlines() if not line.startswith("meas tran slew_fall_0")) + "\n"
    with pytest.raises(CharacteriseError, match="no value of slew_fall_0"):
        runs.simulate(tmp_path / "dropped", dropped, names)
    fine = {("rise", 0): (0.2, 0.08, 0.004), ("fall", 0): (0.2, 0.08, 0.001)}
    with pytest.raises(CharacteriseError, match="differ in their points"):
        logic.accuracy(fine, {("rise", 0): fine["rise", 0]})


# one step coarser than the production settings in each of two directions: the cap and its bounds
# doubled, and chgtol ten times larger
COARSER = {"cap_doubled": {"step_per_ramp": 0.5, "step_min_ns": 0.1, "step_max_ns": 2.0},
           "chgtol_times_ten": {"chgtol": 1e-16}}


@pytest.fixture(scope="module")
def coarser_runs(tmp_path_factory):
    production = runs.settings()
    settings = {"fine": runs.settings(fine=True)} | {label: production | change for label, change in COARSER.items()}
    return run_all(tmp_path_factory.mktemp("coarser"), settings)


@pytest.mark.parametrize("label", COARSER)
def test_coarser_setting_exceeds_the_bound(coarser_runs, label):
    problems = [problem for name, corner, slew, other in coarser_runs if other == label
                for problem in logic.accuracy_problems(coarser_runs[name, corner, slew, "fine"],
                                                              coarser_runs[name, corner, slew, label])]
    assert problems, f"{label}: no figure left the bound"
