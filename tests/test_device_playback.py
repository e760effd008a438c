import json
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from jigstack import cli, leakage, pool, spec
from jigstack import device as dev
from jigstack import device_playback as dp
from jigstack.kit import Kit
from transistors import NMOS, PAIR, PMOS, stack_model, whole_box

CASES = Path(__file__).parent / "cases" / "fit"


@pytest.fixture(scope="module")
def kit():
    return Kit()


def write_models(folder, kit, cell, process="tt"):
    found = {}
    for device in kit.subcircuit(cell).devices:
        found.setdefault(device.geometry.key, stack_model(device.geometry, usable=whole_box()))
    document = {"process": process, "devices": [model.to_json() for model in found.values()]}
    dev.model_path(process, folder).write_text(json.dumps(document))
    return found


def figures(model_name, voltages, opvars, shunt=0.0):
    # the deck's figures for operating-point currents given in the NMOS frame
    # and in PSP's own drain and source order
    values = {name: 0.0 for name in dp.OPVARS}
    values.update(opvars)
    sign = 1.0 if model_name == NMOS else -1.0
    idb = values["igidl"] + values["iavl"] - values["ijd"]
    isb = values["igisl"] - values["ijs"]
    values.update(idb=idb, isb=isb)
    channel = values["ids"] + values["idedge"] + shunt
    high = channel - values["igd"] + idb
    low = -channel - values["igs"] + isb
    forward = sign * (voltages[0] - voltages[2]) >= 0
    drain, source = (high, low) if forward else (low, high)
    values.update(
        drain=sign * drain,
        source=sign * source,
        gate=sign * (values["igs"] + values["igd"] + values["igb"]),
        bulk=sign * (-idb - isb - values["igb"]),
    )
    return values


# deck

def test_deck_has_its_title_first_and_the_four_voltages():
    job = dp.device_job(PAIR, (1.2, 0.05, 0.0, -0.25), "ss", 125.0, "pair")
    lines = job.deck.splitlines()

    assert lines[0].startswith("single sg13_lv_nmos w=7.4e-07 l=1.3e-07 ng=1 at vd=1.2")
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".temp 125" in lines
    assert ".option abstol=1e-15 vntol=1e-9 itl1=2000" in lines
    assert {"vd d 0 1.2", "vg g 0 0.050000000000000003", "vs s 0 0", "vb b 0 -0.25"} <= set(lines)
    assert "let x = @n.xdut.nsg13_lv_nmos[igidl]" in lines
    assert job.figures == dp.FIGURES
    assert job.forbidden == pool.STEPPED


def test_deck_voltages_read_back_as_the_same_floats():
    voltages = (1.0386420913265183, 1.08, 1.08, 1.08)
    job = dp.device_job(replace(PAIR, geometry=replace(PAIR.geometry, model=PMOS)), voltages, "tt", 25.0, "x")
    sources = {m.group(1): float(m.group(2)) for m in re.finditer(r"^v([dgsb]) \w+ 0 (\S+)$", job.deck, re.M)}

    assert tuple(sources[name] for name in "dgsb") == voltages


# ngspice terms

def test_forward_nmos_terms_come_from_the_operating_point():
    voltages = (1.2, 0.0, 0.0, 0.0)
    opvars = {"ids": 1.5e-11, "igd": -8e-13, "igs": -2e-20, "ijd": -7e-16, "igidl": 2.5e-15, "iavl": 7e-17}
    values = dp.ngspice_terms(NMOS, voltages, figures(NMOS, voltages, opvars, shunt=1.2e-15), "here")

    assert values["channel"] == pytest.approx(1.5e-11 + 1.2e-15, rel=1e-12, abs=0.0)
    assert values["gate drain"] == pytest.approx(-8e-13, rel=1e-12, abs=0.0)
    assert values["gate source"] == pytest.approx(-2e-20, rel=1e-12, abs=0.0)
    assert values["diode drain"] == pytest.approx(7e-16, rel=1e-12, abs=0.0)
    assert values["tunnelling drain"] == pytest.approx(2.57e-15, rel=1e-12, abs=0.0)
    assert values["diode source"] == 0.0
    assert values["tunnelling source"] == 0.0


def test_reversed_nmos_takes_psp_drain_as_its_source():
    voltages = (0.0, 1.0, 1.2, 0.0)
    opvars = {"ids": 1.7e-4, "igd": 9e-13, "igs": 1.8e-12, "ijd": -7.7e-16, "iavl": 2.6e-10}
    values = dp.ngspice_terms(NMOS, voltages, figures(NMOS, voltages, opvars), "here")

    assert values["channel"] == pytest.approx(-1.7e-4, rel=1e-12, abs=0.0)
    assert values["gate source"] == pytest.approx(9e-13, rel=1e-12, abs=0.0)
    assert values["gate drain"] == pytest.approx(1.8e-12, rel=1e-12, abs=0.0)
    assert values["diode source"] == pytest.approx(7.7e-16, rel=1e-12, abs=0.0)
    assert values["tunnelling source"] == pytest.approx(2.6e-10, rel=1e-12, abs=0.0)
    assert values["diode drain"] == 0.0


def test_pmos_terms_are_turned_into_the_physical_frame():
    voltages = (0.6, 1.35, 1.35, 1.35)
    opvars = {"ids": 1.3e-9, "igd": -4.4e-13, "ijd": -7.7e-10, "igidl": 6e-16}
    values = dp.ngspice_terms(PMOS, voltages, figures(PMOS, voltages, opvars), "here")

    assert values["channel"] == pytest.approx(-1.3e-9, rel=1e-12, abs=0.0)
    assert values["gate drain"] == pytest.approx(4.4e-13, rel=1e-12, abs=0.0)
    assert values["diode drain"] == pytest.approx(-7.7e-10, rel=1e-12, abs=0.0)


def test_a_drain_current_that_its_terms_do_not_make_fails():
    voltages = (1.2, 0.0, 0.0, 0.0)
    values = figures(NMOS, voltages, {"ids": 1e-11, "igd": -8e-13})
    values["drain"] *= 1.01

    with pytest.raises(dp.DevicePlaybackError, match="here: the drain current"):
        dp.ngspice_terms(NMOS, voltages, values, "here")


def test_a_missing_figure_fails_naming_the_run():
    values = figures(NMOS, (1.2, 0.0, 0.0, 0.0), {"ids": 1e-11})
    del values["igidl"]

    with pytest.raises(dp.DevicePlaybackError, match="sg13g2_nor2_2 A&B XP1 at ss 1.08 V 150 C: figure igidl missing"):
        dp.ngspice_terms(NMOS, (1.2, 0.0, 0.0, 0.0), values, "sg13g2_nor2_2 A&B XP1 at ss 1.08 V 150 C")


@pytest.mark.parametrize("value", ["1.2.3", None, math.nan])
def test_a_garbled_figure_fails_naming_the_run(value):
    values = figures(NMOS, (1.2, 0.0, 0.0, 0.0), {"ids": 1e-11})
    values["ids"] = value

    with pytest.raises(dp.DevicePlaybackError, match="XP1 at ss 1.08 V 150 C: figure ids is not"):
        dp.ngspice_terms(NMOS, (1.2, 0.0, 0.0, 0.0), values, "sg13g2_nor2_2 A&B XP1 at ss 1.08 V 150 C")


@pytest.mark.parametrize("line", ["igidl = 1.2E-15.3", "igidl = nan"])
def test_a_garbled_line_of_the_deck_output_fails(line):
    text = "\n".join(f"{name} = 1e-15" for name in dp.FIGURES if name != "igidl") + "\n" + line

    with pytest.raises(pool.FigureError, match="igidl"):
        pool.parse_figures(text, dp.FIGURES)


def test_a_line_missing_from_the_deck_output_fails():
    text = "\n".join(f"{name} = 1e-15" for name in dp.FIGURES if name != "iavl")

    with pytest.raises(pool.FigureError, match="not printed: iavl"):
        pool.parse_figures(text, dp.FIGURES)


# rows from a model whose currents are known

class Replay:
    # stands in for the pool: each deck's figures are the model's own terms,
    # with the channel scaled
    def __init__(self, models, scale=1.0):
        self.models = models
        self.scale = scale
        self.jobs = []

    def run(self, jobs, stage=None):
        self.jobs += jobs
        return [self.figures(job) for job in jobs]

    def figures(self, job):
        volts = {m.group(1): float(m.group(2)) for m in re.finditer(r"^v([dgsb]) \w+ 0 (\S+)$", job.deck, re.M)}
        voltages = tuple(volts[name] for name in "dgsb")
        name = re.search(r"^xdut d g s b (\S+) w=(\S+) l=(\S+) ng=(\d+)", job.deck, re.M)
        model = next(m for m in self.models.values()
                     if m.geometry.model == name.group(1) and math.isclose(m.geometry.w, float(name.group(2)))
                     and math.isclose(m.geometry.l, float(name.group(3))) and m.geometry.ng == int(name.group(4)))
        values, _ = dp.model_terms(model, voltages, 25.0)
        sign = 1.0 if model.geometry.model == NMOS else -1.0
        forward = sign * (voltages[0] - voltages[2]) >= 0
        high, low = ("drain", "source") if forward else ("source", "drain")
        frame = {key: sign * value for key, value in values.items()}
        channel = frame["channel"] if forward else -frame["channel"]
        opvars = {
            "ids": self.scale * channel,
            "igd": frame[f"gate {high}"],
            "igs": frame[f"gate {low}"],
            "ijd": -frame[f"diode {high}"],
            "ijs": -frame[f"diode {low}"],
            "igidl": frame[f"tunnelling {high}"],
            "igisl": frame[f"tunnelling {low}"],
        }
        return figures(model.geometry.model, voltages, opvars)


def test_a_known_model_gives_one_row_per_device_and_state(tmp_path, kit):
    models = write_models(tmp_path, kit, "sg13g2_inv_8")
    replay = Replay(models)

    rows = dp.play_points([("sg13g2_inv_8", "tt", 1.2, 25.0)], tmp_path, replay, kit)[0]

    states = dict(leakage.solve_states("sg13g2_inv_8", "tt", 1.2, 25.0, dev.load("tt", tmp_path), kit))
    assert [(row.state, row.device) for row in rows] == [(when, name) for when in states for name in ("XN0", "XP0")]
    assert len(replay.jobs) == 4
    for row in rows:
        solution = states[row.state]
        known = {"VDD": 1.2, "VSS": 0.0, "A": 1.2 if row.state.startswith("A") else 0.0, **solution.voltages}
        instance = next(d for d in kit.subcircuit("sg13g2_inv_8").devices if d.name == row.device)
        assert row.voltages == tuple(known[node] for node in (instance.drain, instance.gate, instance.source,
                                                              instance.bulk))
        assert row.key == instance.geometry.key
        assert [term.label for term in row.terms][0] == "channel"
        assert len(row.terms) == 7
        for term in row.terms:
            assert term.negligible or term.error_pct == pytest.approx(0.0, abs=1e-6)

    # the NMOS is off with its input low
    off = next(row for row in rows if row.device == "XN0" and not row.conducting)
    model = models[off.key]
    channel = float(model.channel_current(off.voltages[1] - off.voltages[2], off.voltages[0] - off.voltages[2],
                                          off.voltages[2] - off.voltages[3], 25.0))
    assert off.terms[0].model_a == pytest.approx(channel, rel=1e-12, abs=0.0)
    assert off.terms[1].label == "edge at drain"


def test_a_channel_read_at_half_gives_plus_100_percent(tmp_path, kit):
    models = write_models(tmp_path, kit, "sg13g2_inv_8")

    rows = dp.play_points([("sg13g2_inv_8", "tt", 1.2, 25.0)], tmp_path, Replay(models, scale=0.5), kit)[0]

    off = [row for row in rows if not row.conducting]
    assert len(off) == 2
    for row in off:
        assert row.terms[0].error_pct == pytest.approx(100.0, rel=1e-3)
        assert dp.worst(off)[1].label == "channel"


def test_a_state_without_a_solution_fails_naming_it(tmp_path, kit, monkeypatch):
    write_models(tmp_path, kit, "sg13g2_inv_8")

    monkeypatch.setattr(leakage.stacks, "MAX_ITERATIONS", 1)
    with pytest.raises(dp.DevicePlaybackError, match=r"sg13g2_inv_8 \S+ at tt 1.2 V 25 C: no solution"):
        dp.play_points([("sg13g2_inv_8", "tt", 1.2, 25.0)], tmp_path, Replay({}), kit)


def test_a_stepped_run_fails_naming_the_device(tmp_path, kit):
    write_models(tmp_path, kit, "sg13g2_inv_8")

    class Stepping:
        def run(self, jobs, stage=None):
            raise pool.SteppedError(f"job {jobs[0].name} failed: stepping", "deck", "log", ["gmin stepping"])

    with pytest.raises(dp.DevicePlaybackError, match=r"job sg13g2_inv_8 \S+ XN0 at tt 1.2 V 25 C failed"):
        dp.play_points([("sg13g2_inv_8", "tt", 1.2, 25.0)], tmp_path, Stepping(), kit)


# picks

def row(device, terms, conducting=False):
    return dp.Row("cell", "A", "tt", 1.2, 25.0, device, "key", (0.0, 0.0, 0.0, 0.0), conducting, tuple(terms))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_term_is_the_largest_relative_error_in_either_order(order):
    small = row("XN0", [dp.Term("channel", "", 1.1e-12, 1e-12)])
    large = row("XP0", [dp.Term("diode", "drain", -0.7e-9, -1e-9)])

    found_row, term = dp.worst([small, large][::order])

    assert (found_row.device, term.label) == ("XP0", "diode at drain")
    assert term.error_pct == pytest.approx(-30.0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_is_in_amperes_in_either_order(order):
    relative = row("XN0", [dp.Term("tunnelling", "drain", 3e-14, 1e-14)])
    absolute = row("XP1", [dp.Term("diode", "drain", -0.95e-9, -1.34e-9)])

    found_row, term = dp.largest_difference([relative, absolute][::order])

    assert (found_row.device, term.label) == ("XP1", "diode at drain")
    assert dp.worst([relative, absolute][::order])[0].device == "XN0"


def test_floor_terms_and_conducting_channels_are_marked_and_not_ranked():
    quiet = dp.Term("diode", "source", 5e-19, 9e-20)
    on = row("XN0", [dp.Term("channel", "", 5e-9, 8e-10), dp.Term("gate on", "drain", 2.0e-11, 2.1e-11)],
             conducting=True)
    off = row("XP0", [quiet, dp.Term("channel", "", 1e-9, 1.1e-9)])

    assert quiet.negligible and quiet.error_pct is None
    assert dp.percent(quiet) == "below floor"
    assert dp.worst([on, off])[1].label == "channel"
    assert dp.worst([on, off])[0].device == "XP0"
    assert dp.largest_difference([on, off])[0].device == "XP0"


# ngspice

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return pool.Pool(root=tmp_path_factory.mktemp("device_playback"))


def test_single_device_run_matches_the_subthreshold_pair_and_mirrors(runs):
    pair = runs.run([pool.Job((CASES / "subthreshold_pair.sp").read_text(), ("source_low", "source_high"))])[0]
    forward = (1.2, 0.05, 0.0, 0.0)
    mirrored = (0.0, 0.05, 1.2, 0.0)
    first, second = runs.run([dp.device_job(PAIR, forward, "tt", 25.0, "forward"),
                              dp.device_job(PAIR, mirrored, "tt", 25.0, "mirrored")])

    ahead = dp.ngspice_terms(NMOS, forward, first, "forward")
    behind = dp.ngspice_terms(NMOS, mirrored, second, "mirrored")

    # the pair reads the current out of the source, which at this gate is the channel
    assert ahead["channel"] == pytest.approx(pair["source_low"], rel=1e-3, abs=0.0)
    assert behind["channel"] == pytest.approx(-pair["source_low"], rel=1e-3, abs=0.0)
    assert behind["gate source"] == pytest.approx(ahead["gate drain"], rel=1e-3, abs=0.0)
    assert behind["diode source"] == pytest.approx(ahead["diode drain"], rel=1e-3, abs=0.0)
    assert ahead["gate drain"] < 0 < ahead["diode drain"]


# command line

def test_device_playback_gets_the_global_options(monkeypatch):
    seen = []
    monkeypatch.setattr(dp, "command", lambda args: seen.append(args) or 0)
    cli.main(["--jobs", "3", "--models", "elsewhere", "device-playback", "--cell", "sg13g2_nor2_2"])
    (args,) = seen
    assert (args.jobs, args.models, args.build, args.cells) == (3, "elsewhere", None, ["sg13g2_nor2_2"])


def test_a_partial_point_is_refused(tmp_path, capsys):
    status = cli.main(["device-playback", "--process", "ss", "--vdd", "1.08", "--report",
                       str(tmp_path / "report.md")])

    assert status == 1
    assert "--process, --vdd and --temperature together" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_the_default_run_covers_each_written_cell_at_each_process():
    class Empty:
        process = vdd = temperature = cells = None

    requests, details = dp.requests_of(Empty())

    assert requests == [(cell, *point) for point in dp.POINTS for cell in spec.written_cells()]
    assert details == []
