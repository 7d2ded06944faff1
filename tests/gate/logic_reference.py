import itertools
import os

import cocotb
from cocotb.triggers import Timer

from plaid import logic

STEP_NS = 2
# codes after the release: two reach every state that the cell can hold and then leave it by every code
LENGTH = 2


async def settle(dut, levels, expected, where):
    for pin, level in levels.items():
        getattr(dut, pin).value = level
    await Timer(STEP_NS, unit="ns")
    assert dut.Y.value == expected, f"{where}: Y is {dut.Y.value}, plaid.logic gives {expected}"


async def move_to(dut, cell, levels, code, y, where):
    """One pin at a time in port order, Y checked after each move, so that no order of
    simultaneous changes is left to the simulator."""
    for pin in logic.inputs(cell):
        if levels[pin] != code[pin]:
            levels[pin] = code[pin]
            y = logic.next_y(cell, levels, y)
            await settle(dut, {pin: code[pin]}, y, f"{where}, {pin} to {code[pin]}")
    return y


@cocotb.test()
async def every_code_sequence_from_reset(dut):
    cell = os.environ["PLAID_CELL"]
    codes = logic.codes(cell)
    count = 0
    for first in codes:
        for following in itertools.product(codes, repeat=LENGTH):
            path = " ".join(logic.code_name(cell, code) for code in (first,) + following)
            levels = dict(first)
            await settle(dut, dict(levels, RESET_B=0), 0, f"{path}: reset")
            y = logic.next_y(cell, levels, 0)
            await settle(dut, {"RESET_B": 1}, y, f"{path}: release")
            for k, code in enumerate(following):
                y = await move_to(dut, cell, levels, code, y, f"{path}: code {k + 1}")
            await settle(dut, {"RESET_B": 0}, 0, f"{path}: clear")
            count += 1
    assert count == len(codes) ** (LENGTH + 1)
    dut._log.info(f"{cell}: {count} sequences")
