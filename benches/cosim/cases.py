# ----------------------------------------------------------------------------
# cases.py    closed-loop cases of the logic bench
# ----------------------------------------------------------------------------
import numpy

from harness import CaseFailure, Harness
from model import blocks, measure

LOCK_LIMIT_NS   = 8000      # lock from reset, bias wait, auto-zero and band search included
FIGURE_LIMIT_NS = 16000     # twice the bar, so a late lock still reads as a time
RETRY_LIMIT_NS  = 20000
HOLD_CYCLES     = 64
LOCK_ERROR_PS   = 2.0
GUARD_DEPTH     = 0.02      # lock point inside the vctrl_low guard, share of vdd
DRIFT_PS        = 0.1       # line drift a detector cycle
STOP_NS         = 6000      # beyond the default clock_timeout of 1024 host cycles
REFRESHES       = 17
REFRESH_CYCLES  = 300       # refresh interval of 256 cycles and the refresh itself
SLOWEST_PS      = 400.0
DETECT_CYCLES   = 3 * 64    # three heartbeats for the logic to see a rate change
BIAS_WAIT       = 320       # detector cycles from reset to auto-zero, the reset default
AUTO_ZERO_NS    = 2000      # from the end of the bias wait to the end of auto-zero at 5 GHz

REGISTERS = {1: ("lock_window", 6, 0x3f), 2: ("unlock_window", 12, 0x3f), 3: ("unlock_count", 4, 0xf),
             4: ("band_end_hold", 8, 0x3f), 5: ("band_end_votes", 24, 0x3f), 6: ("settle_cycles", 1, 0xf),
             7: ("retry_interval", 1024, 0xffff), 8: ("clock_timeout", 1024, 0xffff),
             9: ("refresh_interval", 256, 0xffff), 13: ("control", 0, 0x1), 14: ("rate_tolerance", 3, 0x7),
             15: ("bias_wait", BIAS_WAIT, 0x3ff)}
ADDRESS_CONTROL   = 13
ADDRESS_BIAS_WAIT = 15

CASES = {}
FIGURE_CASES = ("lock_figure_2g5", "lock_figure_5g", "refresh")


def case(name, corner="tt"):
    def register(function):
        CASES[name] = (function, corner)
        return function
    return register


# ---------------------------------------------------------------- periods from the fit
def window_volts(params):
    return params["monitor"]["low_threshold_v"], params["monitor"]["high_threshold_v"]


def reach(harness, band, vctrl):
    return harness.loop.curves[band](vctrl)


def guard_period(harness):
    """A period whose lock point lies in a band's vctrl_low guard and inside the next band."""
    low, high = window_volts(harness.params)
    for band in range(3):
        period = reach(harness, band, low - GUARD_DEPTH * harness.params["vdd"])
        if reach(harness, band + 1, high) < period < reach(harness, band + 1, low):
            return band, period
    raise CaseFailure("no band has its guard inside the next band")


def auto_zero_limit_ns(harness):
    """Time from reset to the end of auto-zero with the bias wait at its reset default."""
    return BIAS_WAIT * harness.loop.detector_ps / 1000 + AUTO_ZERO_NS


# ---------------------------------------------------------------- checks
async def lock(harness, limit_ns=LOCK_LIMIT_NS):
    await harness.run_until(lambda row: row["locked"], limit_ns, "locked")
    await harness.run(HOLD_CYCLES)
    return true_lock(harness)


def true_lock(harness, cycles=HOLD_CYCLES):
    """locked held over the last cycles with the mean error near zero, not at a harmonic."""
    rows = harness.record[-cycles:]
    if not all(row["locked"] for row in rows):
        raise CaseFailure("locked did not hold")
    if any(row["no_lock"] or row["az_fail"] for row in rows):
        raise CaseFailure("no_lock or az_fail is set in lock")
    mean = float(numpy.mean([row["error_ps"] for row in rows]))
    tolerance = LOCK_ERROR_PS + abs(harness.loop.fine_step_ps())
    if abs(mean) > tolerance:
        raise CaseFailure(f"locked with tap 8 {mean:.1f} ps from the reference edge")
    guard = "high" if rows[-1]["vctrl_high"] else "low" if rows[-1]["vctrl_low"] else "none"
    return dict(band=rows[-1]["band"], trim=rows[-1]["trim"], mean_error_ps=round(mean, 3),
                vctrl=round(rows[-1]["vctrl"], 4), guard=guard)


def held_lock(rows, band):
    if not all(row["locked"] for row in rows):
        raise CaseFailure("locked fell")
    if any(row["band"] != band for row in rows):
        raise CaseFailure("the band changed")


def last_static_error(harness, start):
    autozero = harness.column("autozero", start)
    spans = measure.tracking_spans(autozero)
    if not spans:
        raise CaseFailure("no tracking span between refreshes")
    first, last = spans[-1]
    return measure.static_error(harness.column("error_ps", start)[first:last],
                                harness.column("decision", start)[first:last])


def lock_us(harness, since_ns=0.0):
    """Time from since_ns after reset to the last rise of locked, in us."""
    return round((measure.lock_time(harness.column("time_ns"), harness.column("locked")) - since_ns) / 1000, 3)


def since_reset_ns(harness):
    return harness.now_ns() - harness.reset_time_ns


async def reset_lock(dut, params, period_ps):
    harness = Harness(dut, params, period_ps)
    await harness.start()
    details = await lock(harness)
    details["lock_us"] = lock_us(harness)
    return harness, details


# ---------------------------------------------------------------- lock from reset
@case("lock_2g5")
async def lock_2g5(dut, params):
    return (await reset_lock(dut, params, 400.0))[1]


@case("lock_5g")
async def lock_5g(dut, params):
    return (await reset_lock(dut, params, 200.0))[1]


def band_3_period(harness):
    """A period that band 3 alone covers, with the reaches of bands 2 and 3 at vctrl_low.

    The period lies midway between band 2's reach and the nearer of band 3's
    reach and the slowest input, so a band 3 that falls short of 2.5 GHz still
    gets a period inside its window.
    """
    low, _ = window_volts(harness.params)
    band_2_reach, band_3_reach = reach(harness, 2, low), reach(harness, 3, low)
    slowest = min(SLOWEST_PS, band_3_reach)
    if not band_2_reach < slowest:
        raise CaseFailure(f"band 2 reaches {band_2_reach:.1f} ps, beyond the {slowest:.1f} ps "
                          f"that band 3 and the slowest input allow")
    return (band_2_reach + slowest) / 2, band_2_reach, band_3_reach


@case("band_3_only", "ff")
async def band_3_only(dut, params):
    """An input that band 3 alone covers, at the corner where band 2 stops short of 2.5 GHz."""
    period, band_2_reach, band_3_reach = band_3_period(Harness(dut, params, SLOWEST_PS))
    harness, details = await reset_lock(dut, params, period)
    if details["band"] != 3:
        raise CaseFailure(f"locked in band {details['band']} at {period:.1f} ps")
    return dict(details, period_ps=round(period, 1), band_2_reach_ps=round(band_2_reach, 1),
                band_3_reach_ps=round(band_3_reach, 1))


async def guard(dut, params):
    probe = Harness(dut, params, 400.0)
    band, period = guard_period(probe)
    harness, details = await reset_lock(dut, params, period)
    if details["band"] != band + 1:
        raise CaseFailure(f"locked in band {details['band']}, not {band + 1}, at {period:.1f} ps")
    return dict(details, period_ps=round(period, 1))


@case("guard_ss", "ss")
async def guard_ss(dut, params):
    return await guard(dut, params)


@case("guard_ff", "ff")
async def guard_ff(dut, params):
    return await guard(dut, params)


@case("guard_last_band", "ff")
async def guard_last_band(dut, params):
    """An input whose lock point lies inside band 3's vctrl_low guard, where no band lies beyond."""
    probe = Harness(dut, params, SLOWEST_PS)
    low, _ = window_volts(params)
    period = reach(probe, 3, low - GUARD_DEPTH * params["vdd"])
    harness, details = await reset_lock(dut, params, period)
    if details["band"] != 3:
        raise CaseFailure(f"locked in band {details['band']}, not 3, at {period:.1f} ps")
    return dict(details, period_ps=round(period, 1))


# ---------------------------------------------------------------- tracking disturbances
@case("step_10ps")
async def step_10ps(dut, params):
    harness, details = await reset_lock(dut, params, 200.0)
    band, start = details["band"], len(harness.record)
    harness.loop.delay_offset_ps += 10.0
    await harness.run(256)
    rows = harness.record[start:]
    held_lock(rows, band)
    if any(row["vctrl_high"] or row["vctrl_low"] for row in rows):
        raise CaseFailure("vctrl reached a guard")
    return dict(true_lock(harness), peak_error_ps=round(max(row["error_ps"] for row in rows), 2))


async def drift(dut, params, direction):
    harness, details = await reset_lock(dut, params, 300.0)
    band = details["band"]
    target = band + 1 if direction < 0 else band - 1
    limit = harness.now_ns() + 40000
    while harness.record[-1]["band"] == band:
        if harness.now_ns() > limit:
            raise CaseFailure("the drift never left the band")
        harness.loop.delay_offset_ps += direction * DRIFT_PS
        await harness.cycle()
    if harness.record[-1]["band"] != target:
        raise CaseFailure(f"drift took band {band} to {harness.record[-1]['band']}")
    details = await lock(harness)
    if details["band"] != target:
        raise CaseFailure(f"relocked in band {details['band']}, not {target}")
    return dict(details, drift_ps=round(harness.loop.delay_offset_ps, 1))


@case("drift_to_slow_end")
async def drift_to_slow_end(dut, params):
    return await drift(dut, params, -1)


@case("drift_to_fast_end")
async def drift_to_fast_end(dut, params):
    return await drift(dut, params, +1)


@case("offset_drift_3mv")
async def offset_drift_3mv(dut, params):
    harness, details = await reset_lock(dut, params, 200.0)
    band, start = details["band"], len(harness.record)
    harness.loop.offset_drift_mv = 3.0
    await harness.run(4 * REFRESH_CYCLES)
    rows = harness.record[start:]
    held_lock(rows, band)
    static = last_static_error(harness, start)
    if abs(static) > LOCK_ERROR_PS:
        raise CaseFailure(f"static error {static:.2f} ps after the refreshes")
    residual = harness.loop.offset_mv()
    if abs(residual) > abs(params["detector"]["trim_step_mv"]):
        raise CaseFailure(f"the refreshes left trim {rows[-1]['trim']} with {residual:.2f} mV of offset, "
                          f"over one step, static error {static:.2f} ps")
    return dict(trim_before=details["trim"], trim_after=rows[-1]["trim"], residual_mv=round(residual, 3),
                static_error_ps=round(static, 3))


@case("pump_mismatch_5pct")
async def pump_mismatch_5pct(dut, params):
    harness, details = await reset_lock(dut, params, 200.0)
    band, start = details["band"], len(harness.record)
    harness.loop.pump_mismatch = 1.05
    await harness.run(round(20e6 / harness.loop.detector_ps))
    rows = harness.record[start:]
    held_lock(rows, band)
    if any(row["vctrl_high"] or row["vctrl_low"] for row in rows):
        raise CaseFailure("vctrl reached a guard")
    static = last_static_error(harness, start)
    if abs(static) > LOCK_ERROR_PS:
        raise CaseFailure(f"static error {static:.2f} ps with the mismatch")
    return dict(static_error_ps=round(static, 3))


# ---------------------------------------------------------------- no lock and calibration failure
async def no_lock(dut, params, period_ps, return_ps):
    harness = Harness(dut, params, period_ps)
    await harness.start()
    raised = await harness.run_until(lambda row: row["no_lock"], RETRY_LIMIT_NS, "no_lock")
    if any(row["locked"] for row in harness.record):
        raise CaseFailure("locked rose at a period no band covers")
    harness.set_period(return_ps)
    details = await lock(harness, RETRY_LIMIT_NS)
    return dict(details, period_ps=round(period_ps, 1), no_lock_us=round(raised["time_ns"] / 1000, 3),
                lock_us=lock_us(harness))


@case("no_lock_too_slow")
async def no_lock_too_slow(dut, params):
    """An input beyond band 3's reach with vctrl at the floor, as too fast is beyond band 0's at reset."""
    probe = Harness(dut, params, 400.0)
    return await no_lock(dut, params, 1.15 * reach(probe, 3, 0.0), 400.0)


@case("no_lock_too_fast")
async def no_lock_too_fast(dut, params):
    probe = Harness(dut, params, 200.0)
    return await no_lock(dut, params, 0.85 * reach(probe, 0, params["pump"]["reset_v"]), 200.0)


@case("retry_after_no_lock")
async def retry_after_no_lock(dut, params):
    """A line held slow by a disturbance sets no_lock, and the retry timer must bring lock once it clears.

    The input keeps its rate, so no heartbeat check can restart the logic.
    """
    harness = Harness(dut, params, 200.0)
    fastest = reach(harness, 0, params["pump"]["reset_v"])
    harness.loop.delay_offset_ps = 200.0 - fastest + 20.0
    await harness.start()
    raised = await harness.run_until(lambda row: row["no_lock"], RETRY_LIMIT_NS, "no_lock")
    flagged = len(harness.record)
    harness.loop.delay_offset_ps = 0.0
    details = await lock(harness, RETRY_LIMIT_NS)
    waited = next(index for index in range(flagged, len(harness.record)) if harness.record[index]["locked"]) - flagged
    if waited < REGISTERS[7][1]:
        raise CaseFailure(f"locked {waited} cycles after no_lock, before the retry interval")
    return dict(details, cycles_to_lock=waited, no_lock_us=round(raised["time_ns"] / 1000, 3),
                lock_us=lock_us(harness))


def saturated_end(detector):
    """The trim end nearest balance, where auto-zero must stop for an offset beyond its range."""
    return min((0, blocks.TRIM_CODES - 1), key=lambda code: abs(blocks.trim_offset(code, detector)))


async def trim_beyond_range(dut, params, offset_mv):
    detector = dict(params["detector"], offset_mv=params["detector"]["offset_mv"] + offset_mv)
    expected = saturated_end(detector)
    harness = Harness(dut, dict(params, detector=detector), 200.0)
    await harness.start()
    await harness.run_until(lambda row: row["az_fail"], auto_zero_limit_ns(harness), "az_fail")
    code = harness.record[-1]["trim"]
    if code != expected:
        raise CaseFailure(f"az_fail with trim {code}, not at {expected}, the end nearest balance")
    return dict(trim=code)


async def auto_zero_residual(dut, params, shift_lsb):
    """Balance shift_lsb of a step away from a code, so the closing vote must pick the nearer code."""
    detector = params["detector"]
    start = Harness(dut, params, 200.0).loop.balance_code()
    delta = blocks.trim_offset(start + 1, detector) - blocks.trim_offset(start, detector)
    step = abs(delta)
    offset = detector["offset_mv"] - blocks.trim_offset(start, detector) - shift_lsb * delta
    shifted = dict(detector, offset_mv=offset)
    harness = Harness(dut, dict(params, detector=shifted), 200.0)
    await harness.start()
    await harness.run_until(lambda row: not row["autozero"], auto_zero_limit_ns(harness), "the end of auto-zero")
    residual = harness.loop.offset_mv()
    allowed = step / 2 + detector["hysteresis_mv"] / 2
    if abs(residual) > allowed:
        raise CaseFailure(f"auto-zero ended at code {harness.record[-1]['trim']} with {residual:.2f} mV "
                          f"left, over {allowed:.2f} mV")
    return dict(trim=harness.record[-1]["trim"], residual_mv=round(residual, 3))


@case("auto_zero_up_0p95_lsb")
async def auto_zero_up(dut, params):
    return await auto_zero_residual(dut, params, 0.95)


@case("auto_zero_down_0p95_lsb")
async def auto_zero_down(dut, params):
    return await auto_zero_residual(dut, params, -0.95)


async def first_code(dut, params, bias_wait=None, settled=False):
    """Runs from reset to the end of the first auto-zero at 5 GHz, and returns the harness and that row's index.

    settled starts the model with its bias reference settled. A bias_wait
    value is written under the hold bit before det_clk starts.
    """
    harness = Harness(dut, params, 200.0)
    if settled:
        harness.loop.powered_ps = params["reference"]["time_ps"][-1]
    await harness.start()
    if bias_wait is not None:
        if await harness.read_register(ADDRESS_BIAS_WAIT) != BIAS_WAIT:
            raise CaseFailure(f"bias_wait does not reset to {BIAS_WAIT}")
        await harness.write_register(ADDRESS_CONTROL, 1)
        await harness.write_register(ADDRESS_BIAS_WAIT, bias_wait)
        await harness.write_register(ADDRESS_CONTROL, 0)
    await harness.run_until(lambda row: not row["autozero"], auto_zero_limit_ns(harness), "the end of auto-zero")
    return harness, len(harness.record) - 1


def search_start(harness):
    """Index of the first row whose trim leaves mid-scale, the binary search's first step."""
    return next(index for index, row in enumerate(harness.record) if row["trim"] != blocks.TRIM_MIDDLE)


# At ss the reference settles slowest and the detector offset is the largest of the three
# fitted sets (11.7 mV, almost nine trim steps), so an auto-zero taken on the rising current
# lands codes away from the settled balance.
@case("bias_wait_first_code", "ss")
async def bias_wait_first_code(dut, params):
    """The first auto-zero after the bias wait gives the settled reference's code, and without the wait another."""
    settled, settled_end = await first_code(dut, params, settled=True)
    waited, waited_end = await first_code(dut, params)
    hurried, hurried_end = await first_code(dut, params, bias_wait=0)
    codes = [harness.record[end]["trim"] for harness, end in ((settled, settled_end), (waited, waited_end),
                                                             (hurried, hurried_end))]

    before = waited.record[:search_start(waited)]
    if len(before) < BIAS_WAIT:
        raise CaseFailure(f"the search began {len(before)} cycles after reset, inside the bias wait")
    if any(row["pump_enable"] or not row["vctrl_reset"] or not row["autozero"] for row in before):
        raise CaseFailure("the outputs moved during the bias wait")
    if search_start(hurried) >= BIAS_WAIT:
        raise CaseFailure("bias_wait written to 0 still waited")
    if codes[1] != codes[0]:
        raise CaseFailure(f"auto-zero after the bias wait ended at code {codes[1]}, the settled reference at {codes[0]}")
    if codes[2] == codes[0]:
        raise CaseFailure(f"auto-zero without the bias wait also ended at code {codes[0]}")
    return dict(settled_trim=codes[0], trim=codes[1], no_wait_trim=codes[2],
                fraction=round(waited.loop.reference_fraction(), 4),
                no_wait_fraction=round(hurried.loop.reference_fraction(), 4),
                search_cycle=search_start(waited), no_wait_search_cycle=search_start(hurried))


@case("az_fail_high")
async def az_fail_high(dut, params):
    return await trim_beyond_range(dut, params, +250.0)


@case("az_fail_low")
async def az_fail_low(dut, params):
    return await trim_beyond_range(dut, params, -250.0)


# ---------------------------------------------------------------- clock stops and rate changes
@case("stop_and_double")
async def stop_and_double(dut, params):
    harness, _ = await reset_lock(dut, params, 400.0)
    await harness.stop_clock(STOP_NS)
    harness.set_period(200.0)
    returned = since_reset_ns(harness)
    await harness.run(DETECT_CYCLES)
    details = await lock(harness, LOCK_LIMIT_NS)
    return dict(details, relock_us=lock_us(harness, returned))


async def rate_change(dut, params, start_ps, end_ps, gap_ns, after_lock):
    harness = Harness(dut, params, start_ps)
    await harness.start()
    if after_lock:
        await lock(harness)
    else:
        await harness.run_until(lambda row: row["pump_enable"] and not row["autozero"], LOCK_LIMIT_NS,
                                "the band search")
        await harness.run(20)
        if harness.record[-1]["locked"]:
            raise CaseFailure("locked before the change")
    if gap_ns:
        await harness.stop_clock(gap_ns)
    harness.set_period(end_ps)
    changed = since_reset_ns(harness)
    await harness.run(DETECT_CYCLES)
    details = await lock(harness, LOCK_LIMIT_NS)
    return dict(details, relock_us=lock_us(harness, changed))


def rate_cases():
    for start, end, label in ((400.0, 200.0, "2g5_to_5g"), (200.0, 250.0, "5g_to_4g")):
        for gap in (0, 100):
            for after in (False, True):
                name = f"{'gapless' if gap == 0 else 'gap_100ns'}_{label}_{'after' if after else 'before'}_lock"

                async def function(dut, params, start=start, end=end, gap=gap, after=after):
                    return await rate_change(dut, params, start, end, gap, after)

                CASES[name] = (function, "tt")


rate_cases()


# ---------------------------------------------------------------- registers
@case("register_access")
async def register_access(dut, params):
    harness = Harness(dut, params, 200.0)
    await harness.start()
    for address, (name, default, mask) in REGISTERS.items():
        value = await harness.read_register(address)
        if value != default:
            raise CaseFailure(f"{name} resets to {value}, not {default}")
    for address, (name, default, mask) in REGISTERS.items():
        pattern = (0xa5a5 ^ (address * 0x1111)) & mask
        await harness.write_register(address, pattern)
        value = await harness.read_register(address)
        if value != pattern:
            raise CaseFailure(f"{name} reads {value:#x} after writing {pattern:#x}")
        await harness.write_register(address, default)
    status = await harness.read_register(0)
    await harness.write_register(0, 0xffff)
    if await harness.read_register(0) != status:
        raise CaseFailure("a write changed the status register")
    return dict(registers=len(REGISTERS))


# ---------------------------------------------------------------- model figures
async def lock_figure(dut, params, period_ps):
    """Lock from reset, or the whole run length and the last reason when no true lock holds.

    A lock that fails its hold check does not end the run, so the figure of a
    false or lost lock is never shorter than the run.
    """
    harness = Harness(dut, params, period_ps)
    await harness.start()
    stop = harness.now_ns() + FIGURE_LIMIT_NS
    reason = "locked never rose"
    while harness.now_ns() < stop:
        await harness.cycle()
        if not harness.record[-1]["locked"]:
            continue
        await harness.run(HOLD_CYCLES)
        try:
            details = true_lock(harness)
        except CaseFailure as failure:
            reason = str(failure)
            continue
        details["lock_us"] = round(measure.lock_time(harness.column("time_ns"), harness.column("locked")) / 1000, 3)
        return dict(details, locked=True)
    return dict(locked=False, run_us=round(harness.now_ns() - harness.reset_time_ns) / 1000, reason=reason)


@case("lock_figure_2g5")
async def lock_figure_2g5(dut, params):
    return await lock_figure(dut, params, 400.0)


@case("lock_figure_5g")
async def lock_figure_5g(dut, params):
    return await lock_figure(dut, params, 200.0)


@case("refresh")
async def refresh(dut, params):
    """Tracking at 5 GHz until REFRESHES refreshes have ended and one more has begun."""
    harness, details = await reset_lock(dut, params, 200.0)
    start = len(harness.record)
    limit = harness.now_ns() + 2 * REFRESHES * REFRESH_CYCLES * harness.loop.detector_ps / 1000
    while len(measure.tracking_spans(harness.column("autozero", start))) < REFRESHES - 1:
        if harness.now_ns() > limit:
            raise CaseFailure("the refreshes did not come every refresh interval")
        await harness.run(64)
    worst, values = measure.worst_refresh_error(harness.column("error_ps", start),
                                                harness.column("decision", start),
                                                harness.column("autozero", start))
    return dict(details, refresh_worst_spe_ps=worst, refresh_spe_ps=values,
                trims=sorted(set(harness.column("trim", start))))
