import re
import subprocess
from pathlib import Path

import pytest
from cocotb_tools.runner import get_results, get_runner

from plaid import characterise, verilog
from plaid.spice import environment, prepare_folder

ROOT = Path(__file__).resolve().parent.parent
GATE = Path(__file__).resolve().parent / "gate"
MODELS = ROOT / "verilog" / "plaid.v"
ROUTED = ROOT / "build" / "block" / "ring_routed.v"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")


def simulate(build, sources, top, module, env, tests, testcase=None):
    runner = get_runner("icarus")
    runner.build(sources=[str(s) for s in sources], hdl_toplevel=top, build_dir=build, timescale=("1ns", "1ps"),
                 build_args=["-gspecify"], always=True)
    results = runner.test(hdl_toplevel=top, test_module=module, test_dir=GATE, build_dir=build, extra_env=env,
                          results_xml=str(Path(build) / "results.xml"), testcase=testcase)
    count, failed = get_results(results)
    assert (count, failed) == (tests, 0), f"{failed} of {count} cocotb tests failed in {module}"


def test_c2r_model_against_the_c_element(tmp_path):
    simulate(tmp_path, [MODELS], "C2R", "c_element", {"PLAID_VERILOG": str(MODELS)}, 2,
             ["every_sequence_of_up_to_six_changes_from_reset", "reset_release_on_both_sides_of_a_withdrawal"])


@pytest.mark.xfail(strict=True, reason="design review K2: the primitive gives Y = 1 where the transistors keep 0")
def test_c2r_model_releases_inside_the_removal_as_the_transistors_do(tmp_path):
    simulate(tmp_path, [MODELS], "C2R", "c_element", {"PLAID_VERILOG": str(MODELS)}, 1,
             ["release_inside_the_removal_leaves_y_at_zero"])


@pytest.mark.parametrize("cell", ["C3", "C2P"])
def test_model_against_plaid_logic(tmp_path, cell):
    simulate(tmp_path, [MODELS], cell, "logic_reference", {"PLAID_CELL": cell}, 1)


def test_c2p_model_with_a_and_p_swapped_fails_the_reference(tmp_path):
    models = MODELS.read_text()
    swapped = models.replace("C2P_state state (Y, A, P, RESET_B);", "C2P_state state (Y, P, A, RESET_B);")
    assert swapped != models, "no C2P primitive instance in the models"
    (tmp_path / "swapped.v").write_text(swapped)
    # the runner exits when a cocotb test fails, so the verdict is read from its results
    with pytest.raises(SystemExit):
        simulate(tmp_path, [tmp_path / "swapped.v"], "C2P", "logic_reference", {"PLAID_CELL": "C2P"}, 1)
    results = tmp_path / "results.xml"
    assert get_results(results) == (1, 1)
    assert "plaid.logic gives" in results.read_text()


def ngspice_ring_period(folder, corner_name):
    """The ring bench's deck on the extracted cells, at one corner."""
    folder = prepare_folder(folder)
    corner = characterise.corners()[corner_name]
    cells = "\n".join((ROOT / "build" / "extracted" / f"{name}.spice").read_text()
                      for name in ("BUF_X4", "C2R", "C3", "C2P", "INV_X1", "TIE"))
    body = (ROOT / "benches" / "ring_row.sp").read_text().split("\n", 1)[1]
    (folder / "ring.sp").write_text(f"ring at {corner_name}\n{characterise.header(corner)}\n{cells}\n{body}")
    done = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, env=environment(), capture_output=True,
                          text=True, timeout=600)
    match = re.search(r"^period_ns = (\S+)", done.stdout, re.M)
    assert done.returncode == 0 and match, f"no ring period from ngspice at {corner_name}"
    return float(match.group(1))


@pytest.mark.parametrize("corner", CORNERS)
def test_routed_ring_runs_in_order_and_keeps_the_ngspice_period(tmp_path, corner, capsys):
    assert ROUTED.is_file(), "run make row first"
    models = tmp_path / "plaid.v"
    models.write_text(verilog.verilog(ROOT / "lib" / f"plaid_{corner}.lib"))
    period_file = tmp_path / "period.txt"
    simulate(tmp_path / "build", [models, ROUTED], "ring", "ring", {"PLAID_PERIOD_FILE": str(period_file)}, 1)
    by_verilog = float(period_file.read_text())
    by_ngspice = ngspice_ring_period(tmp_path / "ngspice", corner)
    with capsys.disabled():
        print(f"\nring period at {corner}: {by_ngspice:.3f} ns in ngspice, {by_verilog:.3f} ns from the Liberty delays")
    assert by_verilog == pytest.approx(by_ngspice, rel=0.20)
