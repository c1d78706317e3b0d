"""gmin: every DC deck (an `op` or `dc` analysis) sets ngspice's gmin well below the smallest current it
measures (dc.GMIN_LIMIT, judged by dc.gmin_ok), from the one place it is written (bench_base.spice.j2);
transient decks keep ngspice's default and are not counted among the DC decks."""
import re

import pytest

from latchmargin import PKG, runner, sweep
from latchmargin.benches import dc, leakage, mismatch, oppoint, read_disturb

BENCHES = PKG / "benches"
MARK = '{% set analysis = "dc" %}'
# an analysis command of a template's control block (`meas dc`, `alter V dc =` and `.option` lines are none)
ANALYSIS = re.compile(r"^\s*(op|dc|tran)(?:\s|$)", re.M)
GMIN_OPTION = re.compile(r"^\s*\.?options?\b.*\bgmin\s*=", re.M | re.I)
SINGLE = ("cell8t", "twin_a", "twin_b", "cell6t_p3", "cell10t", "cell10t_colmate", "cell10t_rowmate")
# The DC step's benches (sweep.DC) but the write trip, a quasi-static transient (1 us bitline ramps) that keeps
# the default gmin (test_transient_decks_keep_the_default_gmin); plus the 6T's read butterfly.
DC_STEP_DC_DECKS = ["hold_snm", "half_select", "ncurve", "leakage", "retention", "read_snm"]


def templates() -> dict:
    """{name: source} of every bench template."""
    return {p.name: p.read_text() for p in sorted(BENCHES.glob("*.spice.j2"))}


def dc_decks(tmp_path) -> dict:
    """{(bench, template, block, vdd): rendered deck} of every DC deck the kit runs: the DC step's benches
    (sweep.DC) on every block they take, the 6T's read butterfly, the hand analysis's benches and the
    library-load probe, at 1.8 V and at the 1.2 V mode's supply."""
    jobs = []
    for vdd in (1.8, 1.2):
        for name in DC_STEP_DC_DECKS:
            mod = sweep.bench(name)
            blocks = {"leakage": ("cell8t", "twin_cell", "cell6t_p3", "cell10t"),
                      "read_snm": ("cell6t_p3",)}.get(name, SINGLE)
            if name == "half_select":
                blocks = ("cell8t", "twin_a", "twin_b", "cell10t_rowmate")
            jobs += mod.jobs(blocks=blocks, vdd=vdd)
    jobs += mismatch.jobs() + oppoint.jobs() + read_disturb.jobs()
    jobs.append(runner.Job("bench_load", "library_load.spice.j2"))
    return {(j.bench, j.template, j.params.get("block"), j.vdd): runner.render(j, tmp_path) for j in jobs}


def test_the_dc_step_is_covered_but_for_the_write_trip():
    assert set(sweep.DC) - set(DC_STEP_DC_DECKS) == {"write_trip"}


def test_a_template_is_marked_dc_exactly_when_it_runs_op_or_dc():
    """A template that runs op or dc sets analysis = "dc" (so bench_base gives it the DC gmin); a
    template that runs only tran is not marked, so no transient deck is counted silently."""
    srcs = templates()
    marked = {n for n, s in srcs.items() if MARK in s}
    runs_dc = {n for n, s in srcs.items() if {"op", "dc"} & set(ANALYSIS.findall(s))}
    assert marked == runs_dc, (sorted(marked ^ runs_dc))
    assert {"leakage.spice.j2", "hold_snm.spice.j2", "ncurve.spice.j2", "mismatch.spice.j2",
            "oppoint.spice.j2", "read_disturb.spice.j2"} <= marked
    transient = {n for n, s in srcs.items() if set(ANALYSIS.findall(s)) == {"tran"}}
    assert "write_trip.spice.j2" in transient and not transient & marked


def test_gmin_is_written_in_one_place():
    srcs = templates()
    assert [n for n, s in srcs.items() if GMIN_OPTION.search(s)] == ["bench_base.spice.j2"]
    for folder in (PKG / "cells",):
        for p in folder.glob("*.j2"):
            assert not GMIN_OPTION.search(p.read_text()), p


def test_every_dc_deck_sets_gmin_within_the_limit(tmp_path):
    decks = dc_decks(tmp_path)
    rendered = {t for (_, t, _, _) in decks}
    dc_templates = {n for n, s in templates().items() if MARK in s}
    assert dc_templates <= rendered, f"DC templates never rendered here: {sorted(dc_templates - rendered)}"
    for key, deck in decks.items():
        assert {"op", "dc"} & dc.analyses(deck), key
        assert dc.gmin_ok(deck), (key, dc.gmins(deck))
        assert dc.gmins(deck)[0] <= dc.GMIN_LIMIT < 1e-12
    # the whole 8T and twin DC set of the corner sweep, at a cold and a hot corner
    for corner, temp in (("ss", -40), ("ff", 125)):
        for j in [j for name in sweep.DC for j in sweep.bench(name).jobs(corner=corner, temp=temp)]:
            deck = runner.render(j, tmp_path)
            assert dc.gmin_ok(deck) == (j.bench != "write_trip"), (j.bench, corner, temp)


def test_transient_decks_keep_the_default_gmin(tmp_path):
    """The write trip (a quasi-static transient in the DC step) and the transient step's benches run tran
    only and carry no gmin option: they are not counted as DC decks."""
    jobs = [j for b in ("cell8t", "twin_a", "cell6t_p3", "cell10t", "cell10t_noassist")
            for j in sweep.bench("write_trip").jobs(blocks=(b,))]
    jobs += [j for name in sweep.TRAN for j in sweep.bench(name).jobs()]
    for j in jobs:
        deck = runner.render(j, tmp_path)
        assert dc.analyses(deck) == {"tran"}, (j.bench, dc.analyses(deck))
        assert dc.gmins(deck) == [] and not dc.gmin_ok(deck), j.bench


def _leakage_deck(tmp_path):
    return runner.render(leakage.jobs(blocks=("cell8t",))[0], tmp_path)


def test_gmin_judge_at_the_limit_and_one_decade_above(tmp_path):
    deck = _leakage_deck(tmp_path)
    assert dc.gmin_ok(deck)
    line = re.compile(r"^\.option gmin=.*$", re.M)
    assert len(line.findall(deck)) == 1
    at = line.sub(f".option gmin={dc.GMIN_LIMIT:g}", deck)
    above = line.sub(f".option gmin={10 * dc.GMIN_LIMIT:g}", deck)
    assert dc.gmins(at) == [dc.GMIN_LIMIT] and dc.gmin_ok(at)
    assert dc.gmins(above) == [pytest.approx(10 * dc.GMIN_LIMIT)] and not dc.gmin_ok(above)
    assert not dc.gmin_ok(line.sub("", deck))                                   # ngspice's default 1e-12 S
    assert not dc.gmin_ok(line.sub(".option gmin=0", deck))
    assert not dc.gmin_ok(line.sub(".option gmin=1e-15\n.option gmin=1e-12", deck))   # set twice: ambiguous
    assert not dc.gmin_ok(deck.replace(".endc", "option gmin=1e-12\n.endc"))  # reset in the control block
    assert dc.gmin_ok(line.sub(".options reltol=1e-4 gmin=1e-16", deck))


def test_analyses_of_a_deck():
    deck = ".option noinit\n.control\nalter Vdd dc = 1\n  dc Vfq 0 1 0.01\nmeas dc x find v(a) at=1\nop\n" \
           "tran 1p 1n\n.endc\n.end\n"
    assert dc.analyses(deck) == {"dc", "op", "tran"}
    assert dc.analyses(".control\nmeas tran t when v(a)=1 rise=1\ntran 1p 1n\n.endc\n") == {"tran"}
