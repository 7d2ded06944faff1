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


def limits_ns(related):
    """Recovery and removal of RESET_B against `related` from the model's own $recrem."""
    text = open(os.environ["PLAID_VERILOG"]).read()
    other = "B" if related == "A" else "A"
    match = re.search(rf"\$recrem\(posedge RESET_B, negedge {related} &&& \({other}\), ([-\d.e]+), ([-\d.e]+)\);", text)
    assert match, f"no $recrem of RESET_B against {related} in the model"
    return float(match.group(1)), float(match.group(2))


async def release_against(dut, related, gap):
    """From reset with A and B high, release RESET_B and withdraw `related`, the release
    leading by `gap` ns; Y after both has settled."""
    dut.A.value, dut.B.value, dut.RESET_B.value = 1, 1, 0
    await Timer(STEP_NS, unit="ns")
    withdrawn = getattr(dut, related)
    first, second, wait = (dut.RESET_B, withdrawn, gap) if gap > 0 else (withdrawn, dut.RESET_B, -gap)
    first.value = 1 if first is dut.RESET_B else 0
    await Timer(round(wait * 1000), unit="ps")
    second.value = 1 if second is dut.RESET_B else 0
    await Timer(STEP_NS, unit="ns")
    return int(dut.Y.value)


@cocotb.test()
async def reset_release_on_both_sides_of_a_withdrawal(dut):
    # past the recovery Y has risen and holds 1; with the withdrawal first, Y stays 0
    for related in ("A", "B"):
        recovery, _ = limits_ns(related)
        for gap, expected in ((recovery + 0.05, 1), (2 * recovery, 1), (-0.05, 0), (-recovery, 0)):
            found = await release_against(dut, related, gap)
            assert found == expected, f"{related} withdrawn {gap:+.3f} ns after the release: Y is {found}"


@cocotb.test()
async def release_inside_the_removal_leaves_y_at_zero(dut):
    # the transistors keep Y at 0 while the release leads by less than minus the removal;
    # the primitive moves on the order of events alone and gives 1
    for related in ("A", "B"):
        _, removal = limits_ns(related)
        found = await release_against(dut, related, -removal / 2)
        assert found == 0, f"{related} withdrawn {-removal / 2:.3f} ns after the release: Y is {found}"
