# ----------------------------------------------------------------------------
# test_reference.py    reference bench figures and the settled start
# ----------------------------------------------------------------------------
import math
import re
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure
import reference
import spice

SUPPLY = numpy.arange(0.665, 0.7351, 0.005)


# ---------------------------------------------------------------- supply sensitivity
def test_a_current_that_rises_half_a_percent_a_10_mv_step_reads_half_a_percent():
    current = 50e-6 * (1 + 0.5 * (SUPPLY - 0.7))
    assert reference.supply_sensitivity(SUPPLY, current) == pytest.approx(0.5, rel=0.02)


def test_a_falling_current_reads_the_same_size():
    current = 50e-6 * (1 - 0.5 * (SUPPLY - 0.7))
    assert reference.supply_sensitivity(SUPPLY, current) == pytest.approx(0.5, rel=0.02)


@pytest.mark.parametrize("steep_end", ["low", "high"])
def test_the_steepest_10_mv_is_found_at_either_end(steep_end):
    slope = numpy.where(SUPPLY < 0.7, 1.0, 0.1) if steep_end == "low" else numpy.where(SUPPLY < 0.7, 0.1, 1.0)
    current = 50e-6 * (1 + numpy.concatenate([[0], numpy.cumsum(slope[:-1] * 0.005)]))
    assert reference.supply_sensitivity(SUPPLY, current) == pytest.approx(1.0, rel=0.05)


@pytest.mark.parametrize("supply, current", [
    (SUPPLY, numpy.full(SUPPLY.size, numpy.nan)),
    (SUPPLY[::-1], numpy.full(SUPPLY.size, 50e-6)),
    (SUPPLY, numpy.zeros(SUPPLY.size)),
    (SUPPLY[:2], numpy.full(2, 50e-6)),
    (SUPPLY, numpy.full(3, 50e-6)),
])
def test_a_garbled_sweep_fails(supply, current):
    with pytest.raises(measure.MeasurementError):
        reference.supply_sensitivity(supply, current)


# ---------------------------------------------------------------- settling
TIME = numpy.linspace(0, 3e-6, 30001)


@pytest.mark.parametrize("start", [0.0, 2.0])
def test_an_exponential_settles_at_its_time_constant_times_the_log_of_a_hundred(start):
    tau = 150e-9
    current = 50e-6 * (1 + (start - 1) * numpy.exp(-TIME / tau))
    assert reference.settle_time(TIME, current, 50e-6, 0.0) == pytest.approx(tau * math.log(100), rel=0.01)


def test_the_settling_counts_from_the_ramp_end():
    current = 50e-6 * (1 - numpy.exp(-numpy.clip(TIME - 1e-6, 0, None) / 100e-9))
    assert reference.settle_time(TIME, current, 50e-6, 1e-6) == pytest.approx(100e-9 * math.log(100), rel=0.01)


def test_a_current_that_never_leaves_the_band_settles_at_once():
    assert reference.settle_time(TIME, numpy.full(TIME.size, 50.2e-6), 50e-6, 0.0) == 0.0


def test_a_current_that_ends_outside_the_band_fails():
    with pytest.raises(measure.MeasurementError):
        reference.settle_time(TIME, 50e-6 * (1 - numpy.exp(-TIME / 1e-6)), 50e-6, 0.0)


@pytest.mark.parametrize("time, current, settled, start", [
    (TIME, numpy.full(TIME.size, numpy.nan), 50e-6, 0.0),
    (TIME[::-1], numpy.full(TIME.size, 50e-6), 50e-6, 0.0),
    (TIME, numpy.full(TIME.size, 50e-6), 0.0, 0.0),
    (TIME, numpy.full(TIME.size, 50e-6), 50e-6, 4e-6),
    (TIME, numpy.full(10, 50e-6), 50e-6, 0.0),
])
def test_a_garbled_power_up_run_fails(time, current, settled, start):
    with pytest.raises(measure.MeasurementError):
        reference.settle_time(time, current, settled, start)


def test_a_reference_left_at_a_tenth_of_its_current_has_not_started():
    assert not reference.started([0.0, 5e-6], 50e-6)
    assert reference.started([0.0, 49e-6], 50e-6)
    with pytest.raises(measure.MeasurementError):
        reference.started([], 50e-6)


# ---------------------------------------------------------------- temperature
def test_a_current_that_doubles_from_cold_to_hot_reads_its_rise_over_the_25_c_current():
    temperature = numpy.arange(-40, 126, 5.0)
    current = 40e-6 + 40e-6 * (temperature + 40) / 165
    rising_at_25 = 40e-6 + 40e-6 * 65 / 165
    falling_at_25 = 40e-6 + 40e-6 * 100 / 165
    assert reference.temperature_change(temperature, current) == pytest.approx(100 * 40e-6 / rising_at_25)
    assert reference.temperature_change(temperature, current[::-1]) == pytest.approx(-100 * 40e-6 / falling_at_25)


def test_a_temperature_sweep_that_misses_25_c_fails():
    with pytest.raises(measure.MeasurementError):
        reference.temperature_change([30.0, 125.0], [1e-6, 2e-6])


# ---------------------------------------------------------------- settled start
RAMPED = """* reference from a ramped supply
.param vdd={vdd}
.param res_scale=1 cap_scale=1 wire_scale=1
.include {models}
.include {cell}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
xreference vdd 0 bias_n bias_reference
vmirror vdd mirror 0
Nmirror mirror bias_n 0 0 nmos_lvt l=20n nfin=80
rfree free 0 1meg
cfree free 0 1f
.ic v(free)=0.1
.control
tran 1p 2n 0 5p uic
wrdata start.txt v(bias_n) v(xreference.gate_filtered)
.endc
.end
"""


def ramped(vdd=0.7):
    cell = spice.NETLISTS / "bias_reference.spice"
    if not cell.is_file():
        pytest.fail("the bias_reference netlist is missing: run make netlist first")
    return RAMPED.format(vdd=vdd, models=spice.PDK / "ngspice" / "7nm_TT.pm", cell=cell)


def test_a_ramped_deck_starts_the_reference_at_its_operating_point(tmp_path):
    spice.run(ramped(), tmp_path, "start")
    table = spice.read_columns(tmp_path / "start.txt", ["bias_n", "gate"])
    settled = spice.read_state(tmp_path / "reference.ic")["bias_n"]
    assert 0.15 < settled < 0.35
    assert numpy.ptp(table["gate"]) < 1e-5
    assert abs(table["bias_n"][-1] - settled) < 1e-4
    deck = (tmp_path / "start.sp").read_text()
    assert " uic" not in deck and "pwl(0 0 50p" not in deck
    assert ".ic v(free)=1.000000000e-01" in deck
    assert ".ic v(vdd)=7.000000000e-01" in deck and ".ic v(mirror)=" not in deck


def test_a_reference_that_cannot_start_fails_the_run(tmp_path):
    with pytest.raises(spice.SimulationError, match="zero-current"):
        spice.run(ramped(vdd=0.1), tmp_path, "start")


def test_the_bench_power_up_keeps_uic(tmp_path):
    deck = ramped().replace("tran 1p 2n 0 5p uic", "tran 1p 0.2n 0 5p uic").replace(
        "wrdata start.txt v(bias_n) v(xreference.gate_filtered)", "wrdata start.txt v(bias_n)")
    spice.run(deck, tmp_path, "start", settled_reference=False)
    ran = (tmp_path / "start.sp").read_text()
    assert " uic" in ran and "pwl(0 0 50p" in ran and "xreference.diode" not in ran
    assert not (tmp_path / "reference.ic").exists()


def test_reference_paths_are_found_flat_and_as_instances():
    deck = ("xreference vdd 0 bias_n bias_reference\n"
            "Nxdut.xreference.ndiode xdut.xreference.diode xdut.xreference.diode 0 0 nmos_lvt l=20n nfin=320\n"
            "Rxdut.xreference.rset xdut.xreference.set 0 1k\n"
            "Nxdut.xbias.nfix xdut.xbias.sum bias_n 0 0 nmos_lvt l=20n nfin=64\n")
    assert spice.reference_prefixes(deck) == ["xreference", "xdut.xreference"]


def test_initial_conditions_read_every_pair_and_refuse_a_garbled_value():
    deck = ".ic v(vctrl)=0.3 v(xdut.vbp) = 0.41\n.ic v(a)=1e-3\n"
    assert spice.initial_conditions(deck) == {"vctrl": 0.3, "xdut.vbp": 0.41, "a": 1e-3}
    with pytest.raises(spice.SimulationError):
        spice.initial_conditions(".ic v(a)=high\n")


def test_a_deck_without_uic_or_without_a_reference_is_left_alone():
    assert spice.powers_up_reference(ramped())
    assert not spice.powers_up_reference(ramped().replace(" uic\n", "\n"))
    assert not spice.powers_up_reference(ramped().replace("xreference vdd 0 bias_n bias_reference\n", ""))


# ---------------------------------------------------------------- stalled held start
def test_halved_step_halves_only_the_longest_step():
    assert "tran 1p 4158.0p 3.542n 1p\n" in spice.halved_step(".control\ntran 1p 4158.0p 3.542n 2p\n.endc\n")
    assert "tran 1p 40n 30n 0.025n\n" in spice.halved_step(".control\ntran 1p 40n 30n 0.05n\n.endc\n")
    with pytest.raises(spice.SimulationError):
        spice.halved_step(".control\ntran 1p 40n\n.endc\n")


def stalling(monkeypatch, failures):
    decks = []

    def simulate(deck, folder, name, timeout, spent):
        decks.append(deck)
        if failures:
            raise spice.SimulationError(failures.pop(0))
        return "log"

    monkeypatch.setattr(spice, "simulate", simulate)
    monkeypatch.setattr(spice, "settled_reference_start", lambda deck, *args: deck.replace(" uic", ""))
    return decks


def test_a_held_start_that_stalls_runs_again_at_half_its_step(monkeypatch):
    decks = stalling(monkeypatch, ["x.sp: Timestep too small; time = 5.6e-10"])
    assert spice.run(ramped(), "x", "start") == "log"
    assert [re.search(r"^tran .*$", deck, re.MULTILINE).group(0) for deck in decks] == ["tran 1p 2n 0 5p",
                                                                                       "tran 1p 2n 0 2.5p"]


def test_a_held_start_that_stalls_twice_fails(monkeypatch):
    stalling(monkeypatch, ["Timestep too small", "Timestep too small"])
    with pytest.raises(spice.SimulationError):
        spice.run(ramped(), "x", "start")


def test_a_deck_without_the_held_start_is_not_run_again(monkeypatch):
    decks = stalling(monkeypatch, ["Timestep too small"])
    with pytest.raises(spice.SimulationError):
        spice.run(ramped(), "x", "start", settled_reference=False)
    assert len(decks) == 1


def test_a_restart_from_a_held_state_that_stalls_runs_again(monkeypatch):
    decks = stalling(monkeypatch, ["Timestep too small"])
    restart = ramped().replace(" uic", "").replace("pwl(0 0 50p {vdd})", "{vdd}")
    assert spice.run(restart, "x", "start", settled_reference=False) == "log"
    assert len(decks) == 2 and "tran 1p 2n 0 2.5p" in decks[1]


def test_every_supply_ramp_to_vdd_is_held_on():
    deck = ramped().replace("vsupply vdd 0 pwl(0 0 50p {vdd})",
                            "vsupply supply 0 pwl(0 0 500p {vdd})\nrgrid supply vdd 0.2")
    assert spice.SUPPLY_RAMP.sub(lambda found: found.group(1) + "{vdd}", deck).count("vsupply supply 0 {vdd}") == 1
