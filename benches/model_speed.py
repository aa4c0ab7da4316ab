#!/usr/bin/env python3
import argparse
import json
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from panhold import harness, model  # noqa: E402

BENCHES = ROOT / "benches"
RTL = ["regs.sv", "sequencer.sv", "band_search.sv", "schedule.sv", "trim.sv", "monitor.sv", "panhold_logic.sv"]
CYCLES = 20_000
CHANNEL = 20
CORNER = "tt"
REPEAT = 3


def main():
    parser = argparse.ArgumentParser(description="Reference cycles a second of the logic on the loop model")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--channel", type=int, default=CHANNEL)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--repeat", type=int, default=REPEAT)
    parser.add_argument("--build", default=str(ROOT / "build" / "model_speed"))
    parser.add_argument("--profile", help="write cProfile statistics of the timed cycles here")
    parser.add_argument("--plain", action="store_true", help="run on panhold_logic itself, as the logic bench does")
    arguments = parser.parse_args()
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        from cocotb.runner import get_runner

    build = Path(arguments.build)
    build.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    sources = [ROOT / "rtl" / name for name in RTL]
    toplevel = "panhold_logic" if arguments.plain else "model_top"
    if not arguments.plain:
        sources.append(harness.write_packed_top(build))
    runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=build, timescale=("1ps", "1ps"), always=True,
                 log_file=build / "build.log")

    # The machine is shared, so the best of a few runs stands for the code and the spread for the load
    rates = []
    for repeat in range(arguments.repeat):
        results = build / "speed.json"
        results.unlink(missing_ok=True)
        runner.test(hdl_toplevel=toplevel, test_module="model_logic", testcase="model_speed", test_dir=BENCHES,
                    build_dir=build, results_xml=str(build / "speed.xml"), seed=1, log_file=build / f"speed{repeat}.log",
                    extra_env={"PYTHONPATH": f"{ROOT}:{BENCHES}",
                               "MODEL_PARAMS": str(model.PARAMS / f"{arguments.corner}.json"),
                               "MODEL_SPEED_CYCLES": str(arguments.cycles), "MODEL_SPEED_CHANNEL": str(arguments.channel),
                               "MODEL_RESULTS": str(results), "MODEL_PROFILE": arguments.profile or ""})
        if not results.exists():
            print(f"model_speed: the run left no results; see {build / f'speed{repeat}.log'}", file=sys.stderr)
            return 1
        run = json.loads(results.read_text())
        if run["error"] or abs(run["cycles"] - arguments.cycles) > 1:
            print(f"model_speed: the run stopped early ({run['error'] or run['cycles']})", file=sys.stderr)
            return 1
        rates.append((run["cycles"] / run["cpu_seconds"], run["plant_seconds"] / run["seconds"]))

    print(f"corner = {arguments.corner}, N = {arguments.channel}, {arguments.cycles} cycles of a cold start "
          f"calibrating one channel, {'panhold_logic' if arguments.plain else 'packed'} top")
    for rate, share in rates:
        print(f"run: {rate:.0f} cycles a CPU second, model {share:.0%} of the time")
    print(f"cycles_per_s_best = {max(rate for rate, _ in rates):.0f}")
    print(f"cycles_per_s_median = {statistics.median(rate for rate, _ in rates):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
