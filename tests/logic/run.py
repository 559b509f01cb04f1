#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTS = ROOT / "tests" / "logic"
# a signoff run works in its own folder, so it never shares files with make logic-test
BUILD = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
PACKAGE = ROOT / "rtl" / "zebel_pkg.sv"
SOURCES = [PACKAGE] + sorted(p for p in (ROOT / "rtl").glob("*.sv") if p != PACKAGE)
WRAPPER = ROOT / "rtl" / "zebel_cosim.v"
LIBRARY = ROOT / "build" / "logic" / "zebel_cosim.so"


def run(command, cwd=BUILD):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figures(text):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def icarus(top, bench):
    image = BUILD / f"{top}.vvp"
    code, text = run(["iverilog", "-g2012", "-o", str(image), "-s", top,
                      *map(str, SOURCES), str(WRAPPER), str(TESTS / bench)])
    if code != 0:
        return None, text
    code, text = run(["vvp", "-n", str(image)])
    return (figures(text) if code == 0 else None), text


def output_bits():
    """Bit of each line-side output in zebel_cosim's output vector, by the names of benches/lib/cosim.tcl."""
    bits = {f"th{k}": k - 1 for k in range(1, 64)}
    bits.update(mode=63, c0=64, c1=65, c2=66, en=74, es0=75, es1=76, os0=77, os1=78)
    bits.update({f"trim{k}": 67 + k for k in range(7)})
    bits.update({f"wa{k}": 78 + k for k in range(1, 9)})
    bits.update({f"wb{k}": 86 + k for k in range(1, 9)})
    return bits


def reset_masks():
    """The reset-high outputs as the loop bench's library and its bridges record them."""
    library = (ROOT / "benches" / "lib" / "zebel_loop_logic.v").read_text()
    match = re.search(r"RESET_HIGH\s*=([^;]*);", library)
    terms = re.findall(r"112'([dh])([0-9a-fA-F]+)\s*<<\s*(\d+)", match.group(1)) if match else []
    if not terms:
        raise ValueError("RESET_HIGH not found in zebel_loop_logic.v")
    mask = 0
    for base, value, shift in terms:
        mask |= int(value, 10 if base == "d" else 16) << int(shift)
    bridges = (ROOT / "benches" / "lib" / "cosim.tcl").read_text()
    match = re.search(r"variable reset_high \{([^}]*)\}", bridges)
    if not match:
        raise ValueError("reset_high not found in cosim.tcl")
    bits = output_bits()
    unknown = [name for name in match.group(1).split() if name not in bits]
    if unknown:
        raise ValueError(f"cosim.tcl's reset_high names unknown outputs: {unknown}")
    return {bit for bit in range(112) if mask >> bit & 1}, {bits[name] for name in match.group(1).split()}


def reset_test():
    values, text = icarus("reset_tb", "reset_tb.sv")
    print("\n".join(line for line in text.strip().splitlines() if not line.startswith("reset_high_bit")))
    if values is None or "reset_unknown_outputs" not in values:
        return ["reset test did not run"]
    problems = [] if values["reset_unknown_outputs"] == 0 else ["outputs unknown after reset"]

    # the line-side outputs that reset high, against the two records of them in the loop bench
    high = {int(bit) for bit in re.findall(r"^reset_high_bit (\d+)\s*$", text, re.MULTILINE)}
    high &= set(output_bits().values())
    try:
        library, bridges = reset_masks()
    except (OSError, ValueError) as error:
        return problems + [f"reset masks unreadable: {error}"]
    if not high:
        problems.append("the reset test printed no output that resets high")
    if library != high:
        problems.append(f"RESET_HIGH in zebel_loop_logic.v gives bits {sorted(library)}, reset leaves {sorted(high)} high")
    if bridges != high:
        problems.append(f"cosim.tcl's reset_high gives bits {sorted(bridges)}, reset leaves {sorted(high)} high")
    return problems


def loop_bench():
    values, text = icarus("loop_tb", "loop_tb.sv")
    print(text.strip())
    if values is None or "loop_failures" not in values:
        return ["loop bench did not run"]
    return [] if values["loop_failures"] == 0 else [f"loop bench: {int(values['loop_failures'])} failed checks"]


def writer_test():
    image = BUILD / "writer_tb.vvp"
    code, text = run(["iverilog", "-g2012", "-o", str(image), "-s", "writer_tb", *map(str, SOURCES), str(WRAPPER),
                      str(ROOT / "benches" / "lib" / "zebel_loop_logic.v"), str(TESTS / "writer_tb.sv")])
    if code == 0:
        code, text = run(["vvp", "-n", str(image)])
    print(text.strip())
    values = figures(text) if code == 0 else {}
    if "writer_failures" not in values:
        return ["writer test did not run"]
    return [] if values["writer_failures"] == 0 else ["the loop bench's preset writer no longer presets the logic"]


def synthesis():
    report = BUILD / "synth_stat.txt"
    script = (f"read_slang {' '.join(map(str, SOURCES))}; synth -top zebel_logic; "
              f"tee -q -o {report} stat")
    code, text = run(["yosys", "-q", "-l", str(BUILD / "synth.log"), "-p", script])
    if code != 0 or not report.exists():
        print(text.strip())
        return ["synthesis failed"]
    stat = report.read_text()
    latches = sum(int(m.group(1)) for m in re.finditer(r"^\s*(\d+)\s+\$_\w*LATCH\w*", stat, re.MULTILINE))
    flops = sum(int(m.group(1)) for m in re.finditer(r"^\s*(\d+)\s+\$_\w*DFF\w*", stat, re.MULTILINE))
    print(f"synth_flops = {flops}")
    print(f"synth_latches = {latches}")
    return [] if latches == 0 and flops > 0 else ["synthesis produced latches"]


def cosim():
    if not LIBRARY.exists():
        return [f"{LIBRARY.relative_to(ROOT)} is missing (make logic-build)"]
    code, text = run(["ngspice", "-b", str(TESTS / "cosim.cir")])
    values = figures(text)
    for name, value in values.items():
        if name.startswith("cosim_"):
            print(f"{name} = {value:g}")
    expected = {
        "cosim_trim_after_reset": lambda v: v == 64,
        "cosim_bias_after_reset": lambda v: v == 1,
        "cosim_mode_in_reset": lambda v: v == 0,
        "cosim_code_disabled": lambda v: v == 43,
        "cosim_code_end": lambda v: v in (30, 31),
        "cosim_lock_ns": lambda v: 390 < v < 490,
        "cosim_status_end": lambda v: v == 0x41,
        # line_ok falls at 800 ns, so lock falls on the second edge after it (824 ns) and the
        # next edge restarts at START with loss_of_lock, read back as 0x12
        "cosim_lock_fall_ns": lambda v: 820 < v < 830,
        "cosim_status_dead": lambda v: v == 0x12,
    }
    if code != 0:
        print(text.strip())
        return ["ngspice co-simulation did not run"]
    return [f"{name} out of range" for name, ok in expected.items()
            if name not in values or not ok(values[name])]


def bench_helpers():
    code, text = run([sys.executable, str(TESTS / "test_bench_helpers.py")], cwd=ROOT)
    print(text.strip().splitlines()[-1] if text.strip() else "no output")
    return [] if code == 0 else ["tests of the logic bench's helpers failed:\n" + text]


def logic_bench():
    import cocotb_tools.runner
    from cocotb_tools.runner import get_runner

    # two build jobs at most on the shared machine
    cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = 2
    build = BUILD / "cocotb"
    results = build / "logic_bench.json"
    results.unlink(missing_ok=True)
    sys.path.insert(0, str(TESTS))
    runner = get_runner("verilator")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="zebel_logic", build_dir=build,
                     build_args=["-j", "2", "-Wno-fatal"], log_file=build / "build.log")
        runner.test(test_module="logic_bench", hdl_toplevel="zebel_logic", build_dir=build,
                    test_dir=build, extra_env={"ZEBEL_RESULTS": str(results)},
                    log_file=build / "sim.log")
    except (SystemExit, Exception) as error:
        print(f"logic bench did not run: {error!r}")
    if not results.exists():
        return ["logic bench wrote no results"]
    from logic_bench import judge

    lines, problems = judge(json.loads(results.read_text()))
    print("\n".join(lines))
    return problems


STEPS = {step.__name__: step for step in (reset_test, loop_bench, writer_test, synthesis, cosim, bench_helpers, logic_bench)}


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    problems = []
    unknown = [name for name in sys.argv[1:] if name not in STEPS]
    if unknown:
        print(f"unknown step: {' '.join(unknown)}; steps are {' '.join(STEPS)}")
        return 2
    for step in [STEPS[name] for name in sys.argv[1:]] or STEPS.values():
        print(f"-- {step.__name__}")
        problems += step()
    for problem in problems:
        print(f"FAIL: {problem}")
    print(f"logic_test_failures = {len(problems)}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
