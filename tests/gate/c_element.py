import itertools
import os
import re

import cocotb
from cocotb.triggers import Timer

STEP_NS = 2


class CElement:
    """Y follows A and B when they agree and holds otherwise; RESET_B low clears it."""

    def __init__(self):
        self.state = 0

    def apply(self, a, b, reset_b):
        if not reset_b:
            self.state = 0
        elif a == b:
            self.state = a
        return self.state


async def settle(dut, reference, a, b, reset_b, where):
    dut.A.value, dut.B.value, dut.RESET_B.value = a, b, reset_b
    await Timer(STEP_NS, unit="ns")
    expected = reference.apply(a, b, reset_b)
    assert dut.Y.value == expected, f"{where}: Y is {dut.Y.value}, the C-element gives {expected}"


@cocotb.test()
async def every_sequence_of_up_to_six_changes_from_reset(dut):
    count = 0
    for a, b in itertools.product((0, 1), repeat=2):
        for length in range(7):
            for moves in itertools.product("AB", repeat=length):
                reference = CElement()
                levels = {"A": a, "B": b}
                await settle(dut, reference, a, b, 0, f"reset with A={a} B={b}")
                await settle(dut, reference, a, b, 1, "release")
                for k, pin in enumerate(moves):
                    levels[pin] ^= 1
                    await settle(dut, reference, levels["A"], levels["B"], 1, f"change {k + 1} of {''.join(moves)}")
                count += 1
    assert count == 4 * 127


def recovery_ns():
    """The recovery of RESET_B against A from the model's own $recrem."""
    text = open(os.environ["PLAID_VERILOG"]).read()
    match = re.search(r"\$recrem\(posedge RESET_B, negedge A &&& \(B\), ([-\d.e]+), ([-\d.e]+)\);", text)
    assert match, "no $recrem of RESET_B against A in the model"
    return float(match.group(1))


@cocotb.test()
async def reset_release_on_both_sides_of_a_withdrawal(dut):
    recovery = recovery_ns()
    # released well before A falls, Y has risen and holds 1; released after A fell, Y stays 0
    for gap, expected in ((recovery + 0.1, 1), (2 * recovery, 1), (-0.1, 0), (-recovery, 0)):
        dut.A.value, dut.B.value, dut.RESET_B.value = 1, 1, 0
        await Timer(STEP_NS, unit="ns")
        if gap > 0:
            dut.RESET_B.value = 1
            await Timer(round(gap * 1000), unit="ps")
            dut.A.value = 0
        else:
            dut.A.value = 0
            await Timer(round(-gap * 1000), unit="ps")
            dut.RESET_B.value = 1
        await Timer(STEP_NS, unit="ns")
        assert dut.Y.value == expected, f"A falling {gap:+.3f} ns after the release: Y is {dut.Y.value}"
