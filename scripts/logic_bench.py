import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "logic")]

from checks import BenchError, read_reset_count, read_results  # noqa: E402

RTL = ROOT / "rtl" / "mostrel_ctrl.sv"
RESET_TB = ROOT / "logic" / "reset_tb.sv"
TIMESCALE = ("1ns", "1fs")


def reset_test(out):
    binary = out / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RESET_TB), str(RTL)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    (out / "reset.log").write_text(run.stdout + run.stderr)
    return read_reset_count(run.stdout)


def closed_loop_cases(out):
    from cocotb_tools.runner import get_runner

    build = out / "cocotb"
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="mostrel_ctrl", build_dir=build, always=True,
                 timescale=TIMESCALE, log_file=out / "cocotb_build.log")
    results = runner.test(test_module="test_mostrel_ctrl", hdl_toplevel="mostrel_ctrl",
                          build_dir=build, test_dir=build, results_xml=str(build / "results.xml"),
                          extra_env={"MOSTREL_ROOT": str(ROOT)}, seed=1,
                          log_file=out / "cocotb.log")
    return read_results(results)


def cpu_s():
    """CPU seconds of this script and of the simulators it has run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_work").resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        unknowns = reset_test(out)
        cases = closed_loop_cases(out)
    except subprocess.CalledProcessError as error:
        sys.stderr.write(f"{' '.join(error.cmd)} failed:\n{error.stdout}{error.stderr}\n")
        return 1
    except (BenchError, OSError) as error:
        sys.stderr.write(f"logic bench: {error}\n")
        return 1
    except SystemExit as error:
        sys.stderr.write(f"logic bench: the simulator stopped ({error.code})\n")
        return 1

    for name, passed in cases:
        print(f"case {name} {'PASS' if passed else 'FAIL'}")
    print(f"cases = {len(cases)}")
    print(f"failures = {sum(not passed for _, passed in cases)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
