# ------------------------------------------------------------------------------
#  count_model.py   Timing model of the test-mode counter
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

SYNC_STAGES      = 2
SETTLE_CYCLES    = 16
TIMEOUT_CYCLES   = 32
HANDBACK_EDGES   = 9     # DIV4 edges from the window's close to the hand-back toggle
HANDBACK_SAMPLES = 3     # reference edges from the toggle to DONE
COUNT_BITS       = 25


@dataclass
class Clock:
    """Rising edges at first + k * period, as the bench's sources make them.

    A source stopped at time stop finishes the cycle it has begun, so an edge
    exists while its preceding falling edge came before stop. A period of None
    is a single edge, as DIV4 stuck high gives.
    """
    first: float
    period: float | None
    stop: float = math.inf

    def _exists(self, index):
        if self.period is None:
            return index == 0
        return self.first + (index - 0.5) * self.period < self.stop or index == 0

    def edge(self, index):
        return self.first + index * (self.period or 0.0)

    def after(self, time, number=1):
        """Time of the number-th rising edge strictly after time, or None."""
        if self.period is None:
            return self.first if number == 1 and self.first > time else None
        index = max(0, math.floor((time - self.first) / self.period) + 1)
        while self.edge(index) <= time:
            index += 1
        index += number - 1
        return self.edge(index) if self._exists(index) else None

    def count(self, start, stop):
        """Number of rising edges in (start, stop]."""
        if self.period is None:
            return int(start < self.first <= stop)
        first = self.after(start)
        if first is None or first > stop:
            return 0
        index = round((first - self.first) / self.period)
        last = math.floor((stop - self.first) / self.period)
        while last >= index and not self._exists(last):
            last -= 1
        return max(0, last - index + 1)


@dataclass
class Prediction:
    window_open: float
    window_close: float
    done_time: float
    count: int              # COUNT as read when DONE rises
    counted: int            # the counter's word, handed back or not
    error: bool
    edges: int              # DIV4 edges inside the window
    close_call: bool        # the outcome hangs on a single edge


def predict(reference, divider, start, win, preload=0):
    """Outcome of one measurement with run_n (TEST and RST_N) rising at start.

    COUNT is the number of DIV4 rising edges inside the window, open at the
    18th reference edge after start and closed 2^WIN reference periods later.
    The window edges are asynchronous to DIV4, so the hardware may count one
    edge more or less than this. preload stands for a count already in the
    counter when the window opens.

    A synchroniser can only release one edge late, never early, so the outcome
    is a close call when one late edge in the DIV4 domain's reset release or in
    the hand-back would change it. Either outcome is then correct.
    """
    if not 0 <= win <= 15:
        raise ValueError(f"WIN {win} is outside 0 to 15")
    period = reference.period
    window_open = reference.after(start, SYNC_STAGES + SETTLE_CYCLES)
    window_close = window_open + (1 << win) * period
    timeout = window_close + TIMEOUT_CYCLES * period

    # DIV4 domain released and armed before the window
    armed_edge = divider.after(start, SYNC_STAGES + 1) if divider else None
    armed = armed_edge is not None and armed_edge <= window_open
    close_call = armed and window_open - armed_edge < (divider.period or math.inf)

    edges = divider.count(window_open, window_close) if armed else 0

    # Hand-back against the time-out
    toggle = divider.after(window_close, HANDBACK_EDGES) if armed and edges else None
    done_time = reference.after(toggle, HANDBACK_SAMPLES) if toggle is not None else None
    if done_time is not None and 0 <= timeout - done_time < period + divider.period:
        close_call = True
    counted = (preload + edges) % (1 << COUNT_BITS)
    if done_time is None or done_time > timeout:
        return Prediction(window_open, window_close, timeout, 0, counted, True, edges, close_call)
    return Prediction(window_open, window_close, done_time, counted, counted, False, edges, close_call)
