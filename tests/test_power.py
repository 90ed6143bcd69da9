# ----------------------------------------------------------------------------
# test_power.py    supply split and cycle averages of the power bench
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import macro
import measure
import power
import spice

VDD = 0.7
CYCLE = macro.DETECTOR_PS * 1e-12

SMALL = """Nxdut.xreceiver.nin_p xdut.line_n clk_p xdut.tail 0 nmos_lvt l=20n nfin=4
Rxdut.xreceiver.rload_p vdd xdut.line_n {1.55k*res_scale}
Nxdut.xline.xstage3.np1 xdut.s3_p xdut.vbp vdd vdd pmos_lvt l=20n nfin=2
Cxdut.xline.xstage3.cwire vdd xdut.s3_p {0.15f*wire_scale}
Nxdut.xline.xbuffer3.nup tap3 xdut.s3_p vdd vdd pmos_lvt l=20n nfin=4
Nxdut.xdivider_buffer.nup xdut.divider_clock xdut.line_p vdd vdd pmos_lvt l=20n nfin=4
Nxload3.nreset_p vdd tap3 vdd vdd pmos_lvt l=20n nfin=2
Nxdut.xline.xlegs3.ntail xdut.xline.legs3 xdut.bias_n 0 0 nmos_lvt l=20n nfin=2
Nxdut.xdetector.xcompare.nclock xdut.xdetector.xcompare.top det_clk vdd vdd pmos_lvt l=20n nfin=2
Nxdut.xpump.nup vctrl xdut.xpump.gate vdd vdd pmos_lvt l=20n nfin=2
Rxdut.xbias.rref vdd xdut.bias_n {10k*res_scale}
Nxdut.xmonitor.nlatch vdd xdut.xmonitor.out vdd vdd pmos_lvt l=20n nfin=2
Nxdut.xdivider.xdivide2.nclock vdd xdut.half vdd vdd pmos_lvt l=20n nfin=2
"""
BLOCK_OF_EACH = ["receiver", "receiver", "stages", "stages", "buffers", "buffers", "buffer_loads",
                 "buffer_loads", "detector", "pump", "bias", "monitor", "divider"]


# ---------------------------------------------------------------- supply split
def test_each_device_lands_in_its_block_and_takes_its_supply():
    text, counts = power.split_supplies(SMALL)
    for device, block in zip(text.splitlines(), BLOCK_OF_EACH):
        assert power.block_of(device.split()[0][1:]) == block
        assert " vdd " not in f" {device} "
    assert counts == {name: BLOCK_OF_EACH.count(name) for name, _ in power.BLOCKS}


def test_only_supply_nodes_are_renamed():
    text, _ = power.split_supplies(SMALL)
    lines = text.splitlines()
    assert lines[1] == "Rxdut.xreceiver.rload_p vdd_receiver xdut.line_n {1.55k*res_scale}"
    assert lines[2] == "Nxdut.xline.xstage3.np1 xdut.s3_p xdut.vbp vdd_stages vdd_stages pmos_lvt l=20n nfin=2"
    assert lines[0] == SMALL.splitlines()[0]


def test_divider_and_its_buffer_are_told_apart():
    assert power.block_of("xdut.xdivider.xdivide1.nm1") == "divider"
    assert power.block_of("xdut.xdivider_buffer.nm1") == "buffers"
    assert power.block_of("xdut.xdivider_legs.nm1") == "buffer_loads"
    assert power.block_of("xdut.xline.xdummy.nm1") == "stages"
    assert power.block_of("xdut.xdetector.xdummy.nm1") == "detector"


def test_an_unmatched_device_fails():
    with pytest.raises(power.PowerError, match="no block"):
        power.split_supplies(SMALL + "Nxdut.xspare.nm1 a b vdd vdd pmos_lvt l=20n nfin=2\n")


def test_a_device_in_two_blocks_fails():
    blocks = power.BLOCKS + [("line", r"xdut\.xline\.")]
    with pytest.raises(power.PowerError, match="stages and line"):
        power.block_of("xdut.xline.xstage0.nm1", blocks)


def test_a_block_without_devices_fails():
    with pytest.raises(power.PowerError, match="no device in pump"):
        power.split_supplies("\n".join(line for line in SMALL.splitlines() if "xpump" not in line))


def test_an_unknown_element_fails():
    with pytest.raises(power.PowerError, match="unexpected element"):
        power.split_supplies(SMALL + "Lxdut.xbias.lstray vdd a 1n\n")


# ---------------------------------------------------------------- averages
def record(currents, cycles=4, offset=0.7e-9):
    """det_clk and supply currents, each a function of time, in ngspice's sign."""
    time = numpy.linspace(0, offset + cycles * CYCLE, 20001)
    phase = numpy.mod(time - offset, CYCLE)
    clock = numpy.where((time > offset) & (phase < CYCLE / 2), VDD, 0.0)
    table = dict(time=time, det_clk=clock)
    table.update({name: function(time) for name, function in currents.items()})
    return table


def clock_rises(table):
    return measure.crossings(table["time"], table["det_clk"], VDD / 2, "rise")


def square(high_ma, low_ma, period):
    return lambda time: -1e-3 * numpy.where(numpy.mod(time, period) < period / 2, high_ma, low_ma)


def test_a_supply_current_averages_to_its_mean_over_whole_cycles():
    # 3 mA for half of each 32 input periods and 1 mA for the other half: 2 mA, 1.4 mW
    table = record({"supply": square(3.0, 1.0, CYCLE / 4)})
    rises = clock_rises(table)
    start, end = power.whole_cycles(rises, 0.5e-9)
    assert start == pytest.approx(0.7e-9, abs=2e-12)
    assert end - start == pytest.approx(2 * CYCLE, rel=1e-3)
    assert power.mean_delivered(table["time"], table["supply"], start, end) == pytest.approx(2e-3, rel=2e-3)


def test_current_into_the_source_counts_as_delivered():
    time = numpy.linspace(0, 10e-9, 1001)
    assert power.mean_delivered(time, numpy.full_like(time, -1e-3), 1e-9, 7.4e-9) == pytest.approx(1e-3)
    assert power.mean_delivered(time, numpy.full_like(time, 1e-3), 1e-9, 7.4e-9) == pytest.approx(-1e-3)


def test_a_window_between_samples_is_weighted_exactly():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    current = -numpy.array([0.0, 0.0, 4.0, 4.0, 4.0])
    # from 0.5 to 2.5: 0 to 1 flat, a ramp from 0 to 4 over 1 to 2, then 4 to 2.5
    assert power.mean_delivered(time, current, 0.5, 2.5) == pytest.approx((0 + 2 + 2) / 2)


def test_block_powers_sum_and_gap():
    blocks = [("first", ""), ("second", "")]
    table = record({"first": square(2.0, 2.0, CYCLE), "second": square(0.5, 1.5, CYCLE / 8),
                    "total": square(3.0, 3.0, CYCLE)})
    figures = power.block_powers(table, VDD, 0.5e-9, blocks)
    assert figures["block_mw"]["first"] == pytest.approx(1.4, rel=1e-3)
    assert figures["block_mw"]["second"] == pytest.approx(0.7, rel=2e-3)
    assert figures["sum_mw"] == pytest.approx(2.1, rel=2e-3)
    assert figures["total_mw"] == pytest.approx(2.1, rel=1e-3)
    assert abs(figures["gap"]) < 2e-3


def test_a_load_left_on_the_bench_supply_shows_as_a_gap():
    blocks = [("first", "")]
    table = record({"first": square(2.0, 2.0, CYCLE), "total": square(2.5, 2.5, CYCLE)})
    assert power.block_powers(table, VDD, 0.5e-9, blocks)["gap"] == pytest.approx(0.2)


def test_allocation_groups_add_their_blocks():
    block_mw = {name: 0.1 * (index + 1) for index, (name, _) in enumerate(power.BLOCKS)}
    rows = {row["group"]: row["mw"] for row in power.allocation_rows(block_mw)}
    assert rows["receiver and 10 delay stages"] == pytest.approx(0.1 + 0.2)
    assert rows["divider"] == pytest.approx(0.9)
    assert sum(rows.values()) == pytest.approx(sum(block_mw.values()))


# ---------------------------------------------------------------- bad input
def test_too_few_detector_cycles_fail():
    table = record({"supply": square(1.0, 1.0, CYCLE)}, cycles=2)
    with pytest.raises(power.PowerError, match="rises"):
        power.whole_cycles(clock_rises(table), 1e-9)


def test_a_clock_at_the_wrong_rate_fails():
    rises = numpy.arange(5) * CYCLE / 2 + 1e-9
    with pytest.raises(power.PowerError, match="expected"):
        power.whole_cycles(rises, 0.5e-9)


def test_a_missing_supply_column_fails():
    table = record({"first": square(2.0, 2.0, CYCLE)})
    with pytest.raises(power.PowerError, match="lacks total"):
        power.block_powers(table, VDD, 0.5e-9, [("first", "")])


def test_a_garbled_record_fails():
    time = numpy.linspace(0, 10e-9, 101)
    current = numpy.full_like(time, -1e-3)
    with pytest.raises(power.PowerError, match="increase"):
        power.mean_delivered(time[::-1], current, 1e-9, 7e-9)
    with pytest.raises(power.PowerError, match="outside"):
        power.mean_delivered(time, current, 1e-9, 11e-9)
    with pytest.raises(power.PowerError, match="length"):
        power.mean_delivered(time, current[:-1], 1e-9, 7e-9)
    current[40] = numpy.nan
    with pytest.raises(power.PowerError, match="not finite"):
        power.mean_delivered(time, current, 1e-9, 7e-9)


def test_a_missing_record_file_fails(tmp_path):
    with pytest.raises(OSError):
        spice.read_columns(tmp_path / "power.txt", power.COLUMNS)


def test_a_record_with_the_wrong_columns_fails(tmp_path):
    path = tmp_path / "power.txt"
    numpy.savetxt(path, numpy.zeros((4, 2 * (len(power.COLUMNS) - 1))))
    with pytest.raises(spice.SimulationError):
        spice.read_columns(path, power.COLUMNS)


def test_the_table_flags_a_group_over_its_allocation():
    block_mw = {name: 0.01 for name, _ in power.BLOCKS}
    block_mw["buffers"] = 3.2
    counts = {name: 1 for name, _ in power.BLOCKS}
    figures = dict(block_mw=block_mw, sum_mw=3.28, total_mw=3.28, gap=0.0,
                   allocations=power.allocation_rows(block_mw))
    lines = power.table_lines(figures, counts)
    flagged = [line for line in lines if line.endswith("over")]
    assert len(flagged) == 1 and flagged[0].startswith("10 tap buffers")
    assert all(any(line.startswith(name) for line in lines) for name, _ in power.BLOCKS)
