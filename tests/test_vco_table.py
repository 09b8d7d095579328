# ----------------------------------------------------------------------
# test_vco_table.py  Checked VCO presets and their readers
# ----------------------------------------------------------------------
import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import divider  # noqa: E402
import drive  # noqa: E402
import loop  # noqa: E402
import vco_table  # noqa: E402

ENVIRON = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2",
           "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_COIL_Q": "11"}
KEY     = {"process": "tt", "temp": 27.0, "vdd": 1.2, "res": "typ", "cap": "typ", "coil_q": 11.0}
BANDS   = [5.8e9 + 0.12e9 * band for band in range(8)]
TAILS   = [0.49 - 0.004 * band for band in range(8)]
SWINGS  = [0.27 + 0.002 * band for band in range(8)]
SOURCES = {"spice/vco.spice": "* vco\n", "spice/vco_bias.spice": "* bias of the vco\n"}


# ----------------------------------------------------------------------
# A table over a small source tree
# ----------------------------------------------------------------------

def record(**fields):
    found = dict(corner="tt", **KEY, band=5, vtune=0.52, tail=0.47, swing=0.2977, hz=6.4e9,
                 check_swing=0.2701, band_hz=BANDS, band_tail=TAILS, band_swing=SWINGS)
    found.update(fields)
    return found


def tree(tmp_path, *records, table=None):
    """A source tree, and a table of records fingerprinted over it; returns the table's path."""
    for path, text in SOURCES.items():
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(text)
    listed = vco_table.digests(SOURCES, tmp_path)
    content = {"generated_by": "test", "tail_state": vco_table.TAIL_MEANING, "sources": listed,
               "fingerprint": vco_table.fingerprint(listed), "corners": list(records) or [record()]}
    content.update(table or {})
    path = tmp_path / "table.json"
    path.write_text(json.dumps(content))
    return path


@pytest.fixture
def sources(monkeypatch):
    monkeypatch.setattr(vco_table, "SOURCES", tuple(SOURCES))


def test_table_finds_its_point(tmp_path, sources):
    path = tree(tmp_path, record(), record(corner="ss_hot", process="ss", temp=105.0, band=6))
    assert vco_table.preset(KEY, path, tmp_path)["band"] == 5
    found = vco_table.preset(dict(KEY, process="ss", temp=105.0), path, tmp_path)
    assert found["band"] == 6


@pytest.mark.parametrize("change", [dict(temp=-40.0), dict(vdd=1.26), dict(res="wcs"),
                                    dict(cap="bcs"), dict(coil_q=10.0)])
def test_another_point_is_not_in_the_table(tmp_path, sources, change):
    assert vco_table.preset(dict(KEY, **change), tree(tmp_path), tmp_path) is None


def test_corner_key_holds_passives_and_coil_q():
    assert vco_table.corner_key(ENVIRON) == KEY
    with pytest.raises(vco_table.TableError):
        vco_table.corner_key({name: value for name, value in ENVIRON.items() if name != "SIGNOFF_COIL_Q"})
    with pytest.raises(vco_table.TableError):
        vco_table.corner_key(dict(ENVIRON, SIGNOFF_TEMP="hot"))


# ----------------------------------------------------------------------
# Fingerprint
# ----------------------------------------------------------------------

def test_changed_source_fails_naming_it(tmp_path, sources):
    path = tree(tmp_path)
    (tmp_path / "spice/vco_bias.spice").write_text("* bias of the vco, XRT longer\n")
    with pytest.raises(vco_table.TableError, match=r"spice/vco_bias\.spice.*make vco-tuning"):
        vco_table.preset(KEY, path, tmp_path)


def test_changed_source_fails_for_a_point_off_the_table(tmp_path, sources):
    path = tree(tmp_path)
    (tmp_path / "spice/vco.spice").write_text("* vco, another varactor\n")
    with pytest.raises(vco_table.TableError, match="spice/vco.spice"):
        vco_table.preset(dict(KEY, temp=-40.0), path, tmp_path)


def test_missing_source_fails(tmp_path, sources):
    path = tree(tmp_path)
    (tmp_path / "spice/vco.spice").unlink()
    with pytest.raises(vco_table.TableError, match="spice/vco.spice"):
        vco_table.preset(KEY, path, tmp_path)


def test_source_left_out_of_the_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(vco_table, "SOURCES", tuple(SOURCES) + ("spice/div2q.spice",))
    with pytest.raises(vco_table.TableError, match="spice/div2q.spice"):
        vco_table.preset(KEY, tree(tmp_path), tmp_path)


def test_edited_digest_fails(tmp_path, sources):
    path = tree(tmp_path)
    table = json.loads(path.read_text())
    table["sources"]["spice/vco.spice"] = "0" * 64
    path.write_text(json.dumps(table))
    with pytest.raises(vco_table.TableError, match="fingerprint"):
        vco_table.preset(KEY, path, tmp_path)


def test_fingerprint_known_and_order_sensitive():
    listed = {"a": "1" * 64, "b": "2" * 64}
    assert vco_table.fingerprint(listed) == vco_table.fingerprint(dict(listed))
    assert vco_table.fingerprint(listed) != vco_table.fingerprint({"b": "2" * 64, "a": "1" * 64})
    assert len(vco_table.fingerprint(listed)) == 64


# ----------------------------------------------------------------------
# Missing or garbled table
# ----------------------------------------------------------------------

def test_missing_table_fails(tmp_path, sources):
    with pytest.raises(vco_table.TableError, match="make vco-tuning"):
        vco_table.preset(KEY, tmp_path / "none.json", tmp_path)


@pytest.mark.parametrize("text", ["", "{", '{"corners": []}', "[1, 2]"])
def test_garbled_table_fails(tmp_path, sources, text):
    path = tmp_path / "table.json"
    path.write_text(text)
    with pytest.raises(vco_table.TableError):
        vco_table.preset(KEY, path, tmp_path)


@pytest.mark.parametrize("fields", [dict(band=9), dict(band="5"), dict(tail=1.5), dict(vtune=-0.1),
                                    dict(swing=0.0), dict(hz="x"), dict(band_hz=BANDS[:7]),
                                    dict(band_tail=TAILS[:3] + [1.5] * 5), dict(band_swing=None),
                                    dict(coil_q="high")])
def test_garbled_record_fails(tmp_path, sources, fields):
    with pytest.raises(vco_table.TableError):
        vco_table.preset(KEY, tree(tmp_path, record(**fields)), tmp_path)


@pytest.mark.parametrize("table", [dict(tail_state="tail code, 0 to 15"), dict(fingerprint="abc"),
                                   dict(sources={}), dict(generated_by=None)])
def test_garbled_header_fails(tmp_path, sources, table):
    with pytest.raises(vco_table.TableError):
        vco_table.preset(KEY, tree(tmp_path, table=table), tmp_path)


def test_record_without_a_field_fails(tmp_path, sources):
    found = record()
    del found["swing"]
    with pytest.raises(vco_table.TableError):
        vco_table.preset(KEY, tree(tmp_path, found), tmp_path)


# ----------------------------------------------------------------------
# Swing and frequency against the table
# ----------------------------------------------------------------------

@pytest.mark.parametrize("measured", [0.2977, 0.2977 * 1.029, 0.2977 * 0.971])
def test_swing_within_three_percent(measured):
    vco_table.check_swing(measured, 0.2977)


@pytest.mark.parametrize("measured", [0.2977 * 1.05, 0.2977 * 0.95, 0.2977 * 2, 0.2977 / 2])
def test_swing_five_percent_off_fails(measured):
    with pytest.raises(vco_table.TableError, match="make vco-tuning"):
        vco_table.check_swing(measured, 0.2977)


@pytest.mark.parametrize("measured, listed", [(6.4e9, 6.39e9), (6.39e9, 6.4e9)])
def test_frequency_bound_both_ways(measured, listed):
    vco_table.check_hz(measured, listed, 0.003)
    with pytest.raises(vco_table.TableError):
        vco_table.check_hz(measured, listed, 0.001)


# ----------------------------------------------------------------------
# Readers: drive.py for the iq and divider benches
# ----------------------------------------------------------------------

def drive_corner(tmp_path):
    return SimpleNamespace(directory=tmp_path, vdd=1.2, name="tt")


def test_drive_reads_the_preset(tmp_path, sources, monkeypatch):
    monkeypatch.setattr(vco_table, "ROOT", tmp_path)
    monkeypatch.setattr(vco_table, "TABLE", tree(tmp_path))
    band, vtune, tail, found, source = drive.nominal_tuning(drive_corner(tmp_path), ENVIRON)
    assert (band, vtune, tail) == (5, 0.52, 0.47) and found["swing"] == 0.2977
    used = json.loads((tmp_path / drive.TUNING.name).read_text())
    assert used["band"] == 5 and used["tail"] == 0.47 and used["coil_q"] == 11.0


def test_drive_fails_on_a_changed_source(tmp_path, sources, monkeypatch):
    monkeypatch.setattr(vco_table, "ROOT", tmp_path)
    monkeypatch.setattr(vco_table, "TABLE", tree(tmp_path))
    (tmp_path / "spice/vco_bias.spice").write_text("* changed\n")
    with pytest.raises(drive.DriveError, match="vco_bias.spice.*make vco-tuning"):
        drive.nominal_tuning(drive_corner(tmp_path), ENVIRON)


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_drive_held_swing_off_fails(tmp_path, scale):
    (tmp_path / drive.TUNING.name).write_text("{}")
    with pytest.raises(drive.DriveError, match="held VCO swings.*a side"):
        drive.check_preset(drive_corner(tmp_path), record(), 6.4e9, 0.2977 * scale, 0.2701)
    drive.check_preset(drive_corner(tmp_path), record(), 6.4e9, 0.2977 * 1.01, 0.2701 * 0.99)
    used = json.loads((tmp_path / drive.TUNING.name).read_text())
    assert used["swing"] == pytest.approx(0.2977 * 1.01, abs=1e-5)
    assert used["check_swing"] == pytest.approx(0.2701 * 0.99, abs=1e-5)


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_drive_preset_check_swing_off_fails(tmp_path, scale):
    (tmp_path / drive.TUNING.name).write_text("{}")
    with pytest.raises(drive.DriveError, match="preset check swings"):
        drive.check_preset(drive_corner(tmp_path), record(), 6.4e9, 0.2977, 0.2701 * scale)


def test_drive_sample_without_preset_check(tmp_path):
    (tmp_path / drive.TUNING.name).write_text("{}")
    drive.check_preset(drive_corner(tmp_path), record(), 6.4e9, 0.2977)
    assert "check_swing" not in json.loads((tmp_path / drive.TUNING.name).read_text())


@pytest.mark.parametrize("hz", [6.3e9, 6.5e9])
def test_drive_preset_frequency_off_fails(tmp_path, hz):
    (tmp_path / drive.TUNING.name).write_text("{}")
    with pytest.raises(drive.DriveError, match="GHz"):
        drive.check_preset(drive_corner(tmp_path), record(), hz, 0.2977)


def test_drive_tuned_in_the_run_checks_the_target(tmp_path):
    (tmp_path / drive.TUNING.name).write_text("{}")
    drive.check_preset(drive_corner(tmp_path), None, 6.41e9, 0.25)
    with pytest.raises(drive.DriveError):
        drive.check_preset(drive_corner(tmp_path), None, 6.5e9, 0.25)


# ----------------------------------------------------------------------
# Readers: loop.py for the settle and cycles benches
# ----------------------------------------------------------------------

def loop_corner(tmp_path):
    return SimpleNamespace(directory=tmp_path, vdd=1.2, header=None, netlist=None, name="tt")


def test_loop_bands_from_the_table(tmp_path, sources, monkeypatch):
    monkeypatch.setattr(vco_table, "ROOT", tmp_path)
    bands, holds, swings, found, source = loop.band_calibration(loop_corner(tmp_path), ENVIRON,
                                                                tree(tmp_path))
    assert bands == BANDS and holds[7] == TAILS[7] and swings == SWINGS and found["band"] == 5
    assert source.startswith("from")
    written = json.loads((tmp_path / "vco_bands.json").read_text())
    assert written["band_hz"] == pytest.approx(BANDS) and written["band_hold"] == pytest.approx(TAILS)
    assert written["band_swing"] == pytest.approx(SWINGS)


def test_loop_off_the_table_calibrates(tmp_path, sources, monkeypatch):
    monkeypatch.setattr(vco_table, "ROOT", tmp_path)
    monkeypatch.setattr(loop.model_fit, "band_frequencies",
                        lambda corner, vpark: (BANDS, dict(enumerate(TAILS)), SWINGS))
    environ = dict(ENVIRON, SIGNOFF_COIL_Q="10")
    *_, found, source = loop.band_calibration(loop_corner(tmp_path), environ, tree(tmp_path))
    assert found is None and source == "calibrated in this run"


def test_loop_fails_on_a_changed_source(tmp_path, sources, monkeypatch):
    monkeypatch.setattr(vco_table, "ROOT", tmp_path)
    path = tree(tmp_path)
    (tmp_path / "spice/vco_bias.spice").write_text("* changed\n")
    with pytest.raises(loop.BenchError, match="vco_bias.spice"):
        loop.band_calibration(loop_corner(tmp_path), ENVIRON, path)


@pytest.mark.parametrize("listed, swept", [(6.4e9, 6.4e9), (6.4e9, 6.41e9), (6.41e9, 6.4e9)])
def test_band_within_tolerance(listed, swept):
    loop.check_band(listed, swept)


@pytest.mark.parametrize("listed, swept", [(6.4e9, 6.43e9), (6.43e9, 6.4e9), (6.4e9, 3.2e9)])
def test_band_apart_fails(listed, swept):
    with pytest.raises(loop.BenchError):
        loop.check_band(listed, swept)


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_loop_swing_off_fails(scale):
    loop.check_swing(0.2977, 0.2977 * 1.02)
    with pytest.raises(loop.BenchError, match="make vco-tuning"):
        loop.check_swing(0.2977, 0.2977 * scale)


# ----------------------------------------------------------------------
# Readers: div2q_drive.json for the div2q bench
# ----------------------------------------------------------------------

def drive_record(tmp_path, **fields):
    listed = vco_table.digests(SOURCES, tmp_path)
    content = {"written_by": "test", "run": "test", "sources": listed,
               "fingerprint": vco_table.fingerprint(listed),
               "corners": {"tt": {"vco_swing_v": 0.2977, "vco_common_v": 1.194, "source_ohm": 169.7}}}
    content.update(fields)
    path = tmp_path / "div2q_drive.json"
    path.write_text(json.dumps(content))
    return path


def test_div2q_drive_read_and_fingerprinted(tmp_path, sources):
    tree(tmp_path)
    path = drive_record(tmp_path)
    assert divider.vco_drive("tt", path, tmp_path) == pytest.approx((0.2977, 1.194, 169.7))
    (tmp_path / "spice/vco.spice").write_text("* changed\n")
    with pytest.raises(drive.DriveError, match="spice/vco.spice.*div2q_drive.py"):
        divider.vco_drive("tt", path, tmp_path)


@pytest.mark.parametrize("fields", [dict(sources=None), dict(fingerprint=None), dict(corners={})])
def test_div2q_drive_without_fingerprint_or_corner_fails(tmp_path, sources, fields):
    tree(tmp_path)
    with pytest.raises(drive.DriveError):
        divider.vco_drive("tt", drive_record(tmp_path, **fields), tmp_path)


def test_committed_div2q_drive_is_checked():
    # The committed record must carry its fingerprint; a stale one fails here first.
    divider.vco_drive("tt")


# ----------------------------------------------------------------------
# The committed table
# ----------------------------------------------------------------------

CORNER_KEYS = {
    "tt":      dict(process="tt", temp=27.0, vdd=1.2, res="typ", cap="typ", coil_q=11.0),
    "ss_hot":  dict(process="ss", temp=105.0, vdd=1.14, res="wcs", cap="wcs", coil_q=10.0),
    "ff_cold": dict(process="ff", temp=-40.0, vdd=1.26, res="bcs", cap="bcs", coil_q=12.0),
}

# two calibrations of one band, V
CALIBRATIONS_AGREE = 0.5e-3


def committed():
    table = vco_table.load()
    return {record["corner"]: record for record in table["corners"]}


def test_committed_table_is_current_and_covers_the_corners():
    for name, key in CORNER_KEYS.items():
        found = vco_table.preset(key)
        assert found is not None and found["corner"] == name


@pytest.mark.parametrize("name", sorted(CORNER_KEYS))
def test_committed_tails_fall_with_band(name):
    tails = committed()[name][f"band_{vco_table.TAIL}"]
    assert all(lower > upper for lower, upper in zip(tails[:-1], tails[1:])), tails


@pytest.mark.parametrize("name", sorted(CORNER_KEYS))
def test_committed_calibrations_of_the_preset_band_agree(name):
    found = committed()[name]
    chain = found[f"band_{vco_table.TAIL}"][found["band"]]
    assert abs(found[vco_table.TAIL] - chain) <= CALIBRATIONS_AGREE, (found[vco_table.TAIL], chain)


@pytest.mark.parametrize("name", sorted(CORNER_KEYS))
def test_committed_band_is_the_logics_choice(name, tmp_path):
    # The logic runs on the committed plant of the corner with the table's band frequencies.
    found = committed()[name]
    plant = json.loads(drive.PLANT.read_text())["corners"][name]
    params = tmp_path / "params.json"
    params.write_text(json.dumps({"corners": {name: dict(plant, band_hz=found["band_hz"])}}))
    assert vco_table.logic_band(params, name) == found["band"]


# ----------------------------------------------------------------------
# Logic entry output
# ----------------------------------------------------------------------

def test_band_entry_output_read():
    assert vco_table.parse_band(0, "note: x\nband = 5\n") == 5


@pytest.mark.parametrize("status, text", [(1, "band = 5\n"), (0, ""), (0, "band = 5\nband = 4\n"),
                                          (0, "band = 8\n"), (0, "band = five\n")])
def test_band_entry_without_one_band_fails(status, text):
    with pytest.raises(vco_table.TableError):
        vco_table.parse_band(status, text)


def test_loop_checks_the_table_before_any_deck(tmp_path, sources, monkeypatch):
    monkeypatch.setattr(vco_table, "ROOT", tmp_path)
    monkeypatch.setattr(vco_table, "TABLE", tree(tmp_path))
    loop.check_table(ENVIRON)
    (tmp_path / "spice/vco_bias.spice").write_text("* changed\n")
    with pytest.raises(loop.BenchError, match="vco_bias.spice.*make vco-tuning"):
        loop.check_table(ENVIRON)
    loop.check_table(dict(ENVIRON, KAIDEN_VCO_TUNING="measure"))
