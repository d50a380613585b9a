# ------------------------------------------------------------------------------
#  count_bench.py   cocotb bench of troq_count against the count model
# ------------------------------------------------------------------------------

import cocotb
from cocotb.triggers import First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from troq.count_model import SETTLE_CYCLES, SYNC_STAGES, Clock, predict

DIVIDER_DELAY_PS = 3000     # the chain starts a few ns after TEST


def now():
    return get_sim_time("ps")


def half_period(frequency_mhz):
    return round(1e6 / frequency_mhz / 2)


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.passed = 0
        self.missed = []
        self.reference = None

    # ==========================================================================
    #  Bookkeeping
    # ==========================================================================

    def judge(self, name, ok, detail):
        if ok:
            self.passed += 1
            self.dut._log.info(f"pass  {name:44s} {detail}")
        else:
            self.missed.append(name)
            self.dut._log.info(f"MISS  {name:44s} {detail}")

    def outputs(self):
        dut = self.dut
        values = (dut.COUNT.value, dut.DONE.value, dut.ERR.value)
        if not all(value.is_resolvable for value in values):
            return None
        return tuple(int(value) for value in values)

    # ==========================================================================
    #  Stimulus
    # ==========================================================================

    async def reference_at(self, frequency_mhz):
        """Set REF_CLK and take the time of one of its rising edges."""
        dut = self.dut
        dut.ref_half_ps.value = half_period(frequency_mhz)
        dut.ref_on.value = 1
        for _ in range(3):
            await RisingEdge(dut.REF_CLK)
        self.reference = Clock(now(), 2 * half_period(frequency_mhz))

    async def test_off(self):
        dut = self.dut
        dut.TEST.value = 0
        dut.div4_on.value = 0
        dut.div4_stuck.value = 0
        await Timer(2 * int(dut.div4_half_ps.value) + 4 * int(dut.ref_half_ps.value) + 10, unit="ps")

    async def test_on(self, win, divider_mhz, divider_delay=DIVIDER_DELAY_PS):
        """Raise TEST a third of a period after a reference edge and start DIV4."""
        dut = self.dut
        dut.WIN.value = win
        await RisingEdge(dut.REF_CLK)
        await Timer(self.reference.period // 3, unit="ps")
        dut.TEST.value = 1
        start = now()
        divider = None
        if divider_mhz:
            dut.div4_half_ps.value = half_period(divider_mhz)
            await Timer(divider_delay, unit="ps")
            dut.div4_on.value = 1
            await RisingEdge(dut.DIV4)
            divider = Clock(now(), 2 * half_period(divider_mhz))
        return start, divider

    # ==========================================================================
    #  Checks
    # ==========================================================================

    async def done_time(self, limit):
        """Time of DONE's rise, or None if it has not risen by limit."""
        dut = self.dut
        if dut.DONE.value == 1:
            return None
        await First(RisingEdge(dut.DONE), Timer(max(1, round(limit - now())), unit="ps"))
        if dut.DONE.value != 1:
            return None

        # COUNT and ERR change in the same time step as DONE, after the trigger
        seen_at = now()
        await Timer(1, unit="ps")
        return seen_at

    def check_result(self, name, expected, seen_at):
        outputs = self.outputs()
        if outputs is None:
            self.judge(name, False, "unknown output")
            return
        count, done, error = outputs
        if expected.close_call:
            outcome_ok = done == 1 and (error == 1 and count == 0 or error == 0)
        else:
            outcome_ok = done == 1 and error == int(expected.error)
        count_ok = count == 0 if error else abs(count - expected.counted) <= 1
        late = seen_at is None or abs(seen_at - expected.done_time) > self.reference.period
        time_ok = not late or expected.close_call and seen_at is not None
        detail = (f"COUNT {count} (model {expected.count}, {expected.edges} edges), DONE {done} "
                  f"ERR {error} (model {int(expected.error)})")
        if seen_at is not None:
            detail += f", DONE at {(seen_at - expected.done_time) / 1e3:+.1f} ns from the model"
        if expected.close_call:
            detail += ", close call"
        self.judge(name, outcome_ok and count_ok and time_ok, detail)

    async def judge_measurement(self, name, expected):
        """Wait for DONE up to two reference periods past the model's time, and judge it."""
        seen_at = await self.done_time(expected.done_time + 2 * self.reference.period)
        self.check_result(name, expected, seen_at)

    async def measure(self, name, win, reference_mhz, divider_mhz, preload=0):
        """One measurement from TEST's rise to DONE, judged against the model."""
        if self.reference is None or self.reference.period != 2 * half_period(reference_mhz):
            await self.reference_at(reference_mhz)
        await self.test_off()
        start, divider = await self.test_on(win, divider_mhz)
        expected = predict(self.reference, divider, start, win, preload)
        if preload:
            await self.load_counter(preload, expected.window_open)
        await self.judge_measurement(name, expected)
        return expected

    async def load_counter(self, value, window_open):
        """Write the counter's sections before the window opens.

        The load stands in for the 2^24 DIV4 edges that a natural top count
        needs, so the top bit is reached within a WIN 15 window at 100 MHz.
        """
        dut = self.dut
        await Timer(round(window_open - now() - self.reference.period), unit="ps")
        for index in range(6):
            dut.counter.section[index].value = (value >> (4 * index)) & 0xF
        dut.counter.top.value = (value >> 24) & 1


# ==============================================================================
#  Cases
# ==============================================================================

@cocotb.test()
async def count_cases(dut):
    bench = Bench(dut)
    dut.ref_on.value = 0
    dut.div4_on.value = 0
    dut.div4_stuck.value = 0
    dut.ref_half_ps.value = half_period(100)
    dut.div4_half_ps.value = half_period(600)
    dut.WIN.value = 0
    await Timer(1, unit="ns")
    dut.RST_N.value = 0
    dut.TEST.value = 0
    await Timer(10, unit="ns")
    await bench.reference_at(100)
    dut.RST_N.value = 1

    # Every window length
    # Short windows at 1 and 10 MHz, long ones at 100 MHz to keep the run short.
    divider_by_win = [590, 610, 625, 600, 595, 620, 605, 615, 600, 590, 625, 610, 600, 620, 595, 700]
    for win in range(16):
        reference_mhz = 1 if win < 6 else 10 if win < 10 else 100
        await bench.measure(f"WIN {win}, REF {reference_mhz} MHz, DIV4 {divider_by_win[win]} MHz",
                            win, reference_mhz, divider_by_win[win])

    # DIV4 against REF_CLK
    for reference_mhz in (1, 10, 100):
        for divider_mhz in (1, 10, 100, 700):
            await bench.measure(f"WIN 3, REF {reference_mhz} MHz, DIV4 {divider_mhz} MHz",
                                3, reference_mhz, divider_mhz)

    # Top count
    preload = (1 << 24) - 100_000
    expected = await bench.measure("WIN 15 top count, REF 100 MHz, DIV4 700 MHz", 15, 100, 700, preload)
    outputs = bench.outputs()
    bench.judge("WIN 15 top count reaches COUNT[24]",
                outputs is not None and outputs[0] >> 24 == 1 and expected.count >> 24 == 1,
                f"COUNT {outputs[0] if outputs else 'unknown'} from a load of {preload}")

    # DIV4 never runs
    await bench.measure("DIV4 never runs", 4, 100, 0)

    # DIV4 stuck high from TEST on
    await bench.test_off()
    start, _ = await bench.test_on(4, 0)
    await Timer(DIVIDER_DELAY_PS, unit="ps")
    dut.div4_stuck.value = 1
    expected = predict(bench.reference, Clock(now(), None), start, 4)
    await bench.judge_measurement("DIV4 stuck high", expected)

    # DIV4 stops inside the window
    await bench.test_off()
    start, divider = await bench.test_on(4, 600)
    window_open = bench.reference.after(start, SYNC_STAGES + SETTLE_CYCLES)
    await Timer(round(window_open - now() + 5.3 * bench.reference.period), unit="ps")
    dut.div4_on.value = 0
    divider.stop = now()
    expected = predict(bench.reference, divider, start, 4)
    await bench.judge_measurement("DIV4 stops inside the window", expected)

    # DIV4 starts inside the window
    await bench.test_off()
    start, divider = await bench.test_on(4, 600, divider_delay=20 * bench.reference.period)
    expected = predict(bench.reference, divider, start, 4)
    await bench.judge_measurement("DIV4 starts inside the window", expected)

    # TEST falls inside the window
    await bench.test_off()
    start, divider = await bench.test_on(6, 600)
    window_open = bench.reference.after(start, SYNC_STAGES + SETTLE_CYCLES)
    await Timer(round(window_open - now() + 10.5 * bench.reference.period), unit="ps")
    dut.TEST.value = 0
    await Timer(1, unit="ns")
    bench.judge("TEST falls inside the window", bench.outputs() == (0, 0, 0),
                f"COUNT, DONE, ERR {bench.outputs()}")
    await bench.measure("measurement after TEST fell", 6, 100, 600)

    # RST_N inside the window
    await bench.test_off()
    start, divider = await bench.test_on(6, 600)
    window_open = bench.reference.after(start, SYNC_STAGES + SETTLE_CYCLES)
    await Timer(round(window_open - now() + 20.5 * bench.reference.period), unit="ps")
    dut.RST_N.value = 0
    await Timer(1, unit="ns")
    bench.judge("RST_N falls inside the window", bench.outputs() == (0, 0, 0),
                f"COUNT, DONE, ERR {bench.outputs()}")
    await Timer(3 * bench.reference.period, unit="ps")
    dut.RST_N.value = 1
    start = now()
    expected = predict(bench.reference, divider, start, 6)
    await bench.judge_measurement("measurement after RST_N rose", expected)

    # Summary
    missed = len(bench.missed)
    dut._log.info(f"checks {bench.passed + missed}, failed checks {missed}")
    for name in bench.missed:
        dut._log.info(f"missed: {name}")
    assert missed == 0, f"{missed} checks missed"
