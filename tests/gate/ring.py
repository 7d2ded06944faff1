import os

import cocotb
from cocotb.triggers import Edge, First, Timer
from cocotb.utils import get_sim_time

TOGGLES = 100
ORDER = (("Y1", 1), ("Y2", 1), ("Y3", 1), ("Y1", 0), ("Y2", 0), ("Y3", 0))


@cocotb.test()
async def ring_runs_free_in_four_phase_order(dut):
    dut.reset_b.value = 0
    await Timer(5, unit="ns")
    assert all(getattr(dut, name).value == 0 for name in ("Y1", "Y2", "Y3"))
    dut.reset_b.value = 1

    # every transition must be the next of the cycle, which puts each handshake in 4-phase order
    toggles = {"Y1": 0, "Y2": 0, "Y3": 0}
    rising = []
    position = 0
    while min(toggles.values()) < TOGGLES:
        signals = [getattr(dut, name) for name in toggles]
        fired = await First(*(Edge(signal) for signal in signals), Timer(100, unit="ns"))
        assert isinstance(fired, Edge), f"the ring stopped after {toggles}"
        changed = [(name, int(getattr(dut, name).value)) for name in toggles
                   if toggles[name] % 2 != int(getattr(dut, name).value)]
        assert len(changed) == 1, f"{changed} changed at once"
        event = changed[0]
        assert event == ORDER[position % 6], f"{event} came where {ORDER[position % 6]} was due"
        toggles[event[0]] += 1
        position += 1
        if event == ("Y3", 1):
            rising.append(get_sim_time(unit="ps"))
    periods = [b - a for a, b in zip(rising, rising[1:])]
    period = sum(periods) / len(periods) / 1000
    with open(os.environ["PLAID_PERIOD_FILE"], "w") as handle:
        handle.write(f"{period}\n")
