import re
import shutil
import subprocess
import sys
from pathlib import Path

from kawddr import training

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
CASES = ROOT / "tests" / "cases" / "logic"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESET_BENCH = ROOT / "benches" / "logic" / "tb_reset.sv"
RESULT = re.compile(r"^result (\S+) checks=(\d+) failures=(\d+) zq_timeouts=(\d+)$", re.M)


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def run(command, log):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    return done


def build():
    try:
        return training.build(BUILD)
    except training.TrainingError as error:
        raise BenchError(str(error)) from None


def run_case(simulator, case):
    """Checks, failed checks and expected time-outs of one case; a run without its result line is a failure."""
    log = BUILD / f"{case.stem}.log"
    done = run([str(simulator), f"+case={case.relative_to(ROOT)}"], log)
    for line in done.stdout.splitlines():
        if line.startswith("check FAIL"):
            print(f"  {case.stem}: {line}")
    found = RESULT.search(done.stdout)
    if done.returncode != 0 or found is None:
        print(f"  {case.stem}: no result (exit {done.returncode}), see {log}")
        return 0, 1, 0
    return int(found.group(2)), int(found.group(3)), int(found.group(4))


def reject_case(simulator, case):
    """A broken parameter file must stop the simulation with the loader's message."""
    log = BUILD / f"reject_{case.stem}.log"
    done = run([str(simulator), f"+case={case.relative_to(ROOT)}"], log)
    stopped = done.returncode != 0 and f"case {case.relative_to(ROOT)} rejected" in done.stdout + done.stderr
    if not stopped:
        print(f"  reject_{case.stem}: the loader did not stop the bench (exit {done.returncode}), see {log}")
    return stopped


def reset_test():
    """Outputs of phy_ctrl that Icarus finds unknown during and after reset."""
    image = BUILD / "reset.vvp"
    done = run([tool("iverilog"), "-g2012", "-o", str(image), str(RESET_BENCH)] + [str(p) for p in RTL],
               BUILD / "reset_build.log")
    if done.returncode != 0:
        raise BenchError(f"Icarus build of the reset test failed, see {BUILD / 'reset_build.log'}")
    done = run([tool("vvp"), "-n", str(image)], BUILD / "reset.log")
    found = re.search(r"^unknown_outputs = (\d+)$", done.stdout, re.M)
    looked = re.search(r"^reset test: (\d+) outputs looked at", done.stdout, re.M)
    if done.returncode != 0 or found is None or looked is None or int(looked.group(1)) == 0:
        raise BenchError(f"the reset test gave no count, see {BUILD / 'reset.log'}")
    for line in done.stdout.splitlines():
        if line.startswith("unknown output"):
            print(f"  reset: {line}")
    return int(found.group(1))


def main():
    simulator = build()
    cases = sorted(CASES.glob("*.txt"))
    rejects = sorted((CASES / "reject").glob("*.txt"))
    if not cases or not rejects:
        raise BenchError(f"no case files under {CASES}")

    run_count = failures = timeouts = crashed = 0
    for case in cases:
        checks, failed, raised = run_case(simulator, case)
        crashed += checks == 0
        run_count += 1
        failures += failed
        timeouts += raised
        print(f"case {case.stem}: {'pass' if failed == 0 else 'FAIL'}, {checks} checks, {failed} failed")
    for case in rejects:
        stopped = reject_case(simulator, case)
        run_count += 1
        failures += 0 if stopped else 1
        print(f"case reject_{case.stem}: {'pass' if stopped else 'FAIL'}, loader stopped the bench: {stopped}")

    unknown = reset_test()
    run_count += 1
    print(f"case reset: {'pass' if unknown == 0 else 'FAIL'}, {unknown} unknown outputs")

    print(f"failures = {failures}")
    print(f"cases = {run_count}")
    print(f"zq_timeouts = {timeouts}")
    print(f"unknown_outputs = {unknown}")
    if crashed:
        raise BenchError(f"{crashed} cases ended without their result line")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
