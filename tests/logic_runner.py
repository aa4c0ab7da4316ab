import shutil
from pathlib import Path

try:
    from cocotb_tools.runner import get_results, get_runner
except ImportError:
    from cocotb.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]


def run_cocotb(tmp_path, sources, toplevel, module, tests, parameters=None):
    """Builds the RTL in Icarus and runs one test module; every listed test must pass."""
    assert shutil.which("iverilog") and shutil.which("vvp"), f"{module} needs Icarus Verilog (iverilog, vvp)"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in sources], hdl_toplevel=toplevel, build_dir=tmp_path,
                 parameters=parameters or {}, timescale=("1ps", "1ps"))
    results = runner.test(hdl_toplevel=toplevel, test_module=module, test_dir=Path(__file__).parent,
                          build_dir=tmp_path, results_xml=str(tmp_path / "results.xml"), seed=1,
                          extra_env={"PYTHONPATH": f"{ROOT}:{Path(__file__).parent}"})
    total, failed = get_results(Path(results))
    assert total == len(tests) and failed == 0, f"{failed} of {total} cocotb tests failed"
