import json
import shutil
from pathlib import Path

import pytest

from effort import bench
from effort.bench import Corner, Point, Session, code_digest, environment_stamp
from effort.cache import Cache

FIGURES = {"edges": [{"Y": {"switched": True, "delay": 3.5e-11, "slew": 2.75e-11}, "supply_charge": 1.25e-14}],
           "attempts": 1}
ENVIRONMENT = "ngspice-45 models 0"


def spec(netlist="nokit/extracted/sky130_fd_sc_hd__inv_1.spice"):
    return Session("arc", "sky130_fd_sc_hd__inv_1", "extracted", Corner("tt_025C_1v80", "tt", 1.8, 25.0),
                   netlist, "nokit/models/sky130.lib.spice", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",))


def point(**measure):
    session = spec()
    values, analysis, edges = bench.drive_values(session, "A", 50e-12, 500e-12, {}, 1.8, True)
    values[bench.load_param("Y")] = 5e-15
    return Point(session, values, analysis, {"related": "A", "outputs": ["Y"], "edges": edges, "window": 500e-12,
                                             "ramp": 50e-12, "label": "arc A>Y", **measure})


# STORE AND FETCH
def test_round_trip(tmp_path):
    cache = Cache(tmp_path)
    key = point().key(ENVIRONMENT)
    cache.put(key, FIGURES)
    assert cache.get(key) == FIGURES
    assert (cache.hits, cache.misses) == (1, 0)
    assert list(tmp_path.rglob("*.partial")) == []


def test_unknown_key_misses(tmp_path):
    cache = Cache(tmp_path)
    assert cache.get("0" * 64) is None
    assert (cache.hits, cache.misses) == (0, 1)


def test_second_cache_on_the_folder_reads_the_entry(tmp_path):
    key = point().key(ENVIRONMENT)
    Cache(tmp_path).put(key, FIGURES)
    assert Cache(tmp_path).get(key) == FIGURES


@pytest.mark.parametrize("text", [
    "garbage {", "", json.dumps({"edges": []}), json.dumps([FIGURES]), json.dumps({"figures": None}),
])
def test_corrupt_entry_is_dropped(tmp_path, text):
    cache = Cache(tmp_path)
    key = point().key(ENVIRONMENT)
    cache.put(key, FIGURES)
    cache.path(key).write_text(text)
    assert cache.get(key) is None
    assert not cache.path(key).exists()
    assert (cache.hits, cache.misses) == (0, 1)

    # simulated again and stored
    cache.put(key, FIGURES)
    assert cache.get(key) == FIGURES


# KEYS
def test_key_is_stable():
    assert point().key(ENVIRONMENT) == point().key(ENVIRONMENT)
    assert len(point().key(ENVIRONMENT)) == 64


@pytest.mark.parametrize("name", spec().param_names())
def test_every_parameter_changes_the_key(name):
    base = point()
    changed = point()
    changed.values[name] = changed.values.get(name, 0.0) * (1 + 1e-7) + 1e-30
    assert changed.key(ENVIRONMENT) != base.key(ENVIRONMENT)


def test_change_below_the_deck_precision_keeps_the_key():
    # the deck carries ten significant digits, and the deck is what is simulated
    base = point()
    changed = point()
    changed.values["c_y"] *= 1 + 1e-12
    assert changed.deck() == base.deck()
    assert changed.key(ENVIRONMENT) == base.key(ENVIRONMENT)


def test_default_and_explicit_values_share_a_key():
    base = point()
    explicit = point()
    explicit.values = {**spec().defaults(), **explicit.values}
    assert explicit.key(ENVIRONMENT) == base.key(ENVIRONMENT)


def test_analysis_changes_the_key():
    base = point()
    changed = point()
    changed.analysis = changed.analysis.replace(" 0 ", " 1e-12 ")
    assert changed.analysis != base.analysis
    assert changed.key(ENVIRONMENT) != base.key(ENVIRONMENT)


def test_environment_changes_the_key():
    assert point().key(ENVIRONMENT) != point().key(ENVIRONMENT + " ")


def test_netlist_changes_the_key():
    other = point()
    other.session = spec("nokit/plain/sky130_fd_sc_hd__inv_1.spice")
    assert other.key(ENVIRONMENT) != point().key(ENVIRONMENT)


def test_label_does_not_change_the_key():
    assert point(label="max cap A>Y").key(ENVIRONMENT) == point(label="pin cap A>Y").key(ENVIRONMENT)


def test_measurement_window_changes_the_key():
    assert point(window=1e-9).key(ENVIRONMENT) != point().key(ENVIRONMENT)


# ENVIRONMENT STAMP
@pytest.fixture
def models(tmp_path):
    root = tmp_path / "combined"
    (root / "parameters").mkdir(parents=True)
    (root / "sky130.lib.spice").write_text(".lib tt\n.endl tt\n")
    (root / "parameters" / "corner.spice").write_text(".param nokit_vth=0.4\n")
    return root


def test_stamp_is_stable(models):
    assert environment_stamp("ngspice-45", models) == environment_stamp("ngspice-45", models)


def test_stamp_follows_the_version(models):
    assert environment_stamp("ngspice-45", models) != environment_stamp("ngspice-44", models)


def test_stamp_follows_a_model_file(models):
    before = environment_stamp("ngspice-45", models)
    (models / "parameters" / "corner.spice").write_text(".param nokit_vth=0.41\n")
    assert environment_stamp("ngspice-45", models) != before


def test_stamp_follows_a_new_file(models):
    before = environment_stamp("ngspice-45", models)
    (models / "parameters" / "extra.spice").write_text("")
    assert environment_stamp("ngspice-45", models) != before


@pytest.fixture
def package(tmp_path):
    copy = tmp_path / "effort"
    shutil.copytree(Path(bench.__file__).parent, copy, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def test_changed_measure_module_misses_the_cache(models, package):
    before = environment_stamp("ngspice-45", models, code_digest(package))
    text = (package / "measure.py").read_text()
    (package / "measure.py").write_text(text.replace("SETTLE_FRACTION = 0.02", "SETTLE_FRACTION = 0.03"))
    assert environment_stamp("ngspice-45", models, code_digest(package)) != before


def test_changed_fit_module_keeps_the_cache(models, package):
    before = environment_stamp("ngspice-45", models, code_digest(package))
    (package / "fit.py").write_text((package / "fit.py").read_text() + "\n# tail\n")
    assert environment_stamp("ngspice-45", models, code_digest(package)) == before


def test_missing_measure_module_fails(package):
    (package / "measure.py").unlink()
    with pytest.raises(FileNotFoundError):
        code_digest(package)


def test_stamp_follows_a_renamed_file(models):
    before = environment_stamp("ngspice-45", models)
    (models / "parameters" / "corner.spice").rename(models / "parameters" / "corners.spice")
    assert environment_stamp("ngspice-45", models) != before
