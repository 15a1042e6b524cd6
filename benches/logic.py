#!/usr/bin/env python3
"""lep_cal testbench on the RTL and on the netlist that Yosys maps to sky130_fd_sc_hd."""
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd")
LIBERTY = os.path.join(CELLS, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
CELL_MODELS = [os.path.join(CELLS, "verilog", "primitives.v"),
               os.path.join(CELLS, "verilog", "sky130_fd_sc_hd.v")]

RTL = os.path.join(ROOT, "rtl", "lep_cal.sv")
MODEL = os.path.join(ROOT, "model", "lep_amp.sv")
TESTBENCH = os.path.join(ROOT, "benches", "logic_tb.sv")
TOP = "lep_cal_tb"

SYNTHESIS = """read_liberty -lib {liberty}
read_slang {rtl}
synth -top lep_cal -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
stat -liberty {liberty}
write_verilog -noattr -noexpr {netlist}
"""

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
COUNT = re.compile(r"^(checks|failures|unknown_outputs) = (\d+)$")
CHANNEL = re.compile(r"^channel (\d+): code (\S+), residual (\S+) uV, limit (\S+) uV, "
                     r"unsettled (\S+) uV, done (\S+) us$")
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)


class BenchError(Exception):
    pass


def work_folder():
    return os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")


def run(command, log, cwd):
    """Run a tool with its output in log, failing on a non-zero exit."""
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"cannot run {command[0]}: {error}")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} stopped with exit code {result.returncode}, see {log}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def synthesise(work):
    netlist = os.path.join(work, "lep_cal_gates.v")
    script = os.path.join(work, "synth.ys")
    with open(script, "w") as handle:
        handle.write(SYNTHESIS.format(rtl=RTL, liberty=LIBERTY, netlist=netlist))
    run(["yosys", "-q", "-l", os.path.join(work, "synth.log"), script],
        os.path.join(work, "synth.out"), work)
    if not os.path.isfile(netlist):
        raise BenchError(f"Yosys wrote no netlist at {netlist}")
    return netlist


def cal_flop(netlist):
    """Instance name of the flop whose Q drives cal."""
    with open(netlist) as handle:
        text = handle.read()
    names = [name for cell, name, pins in INSTANCE.findall(text)
             if cell.startswith("sky130_fd_sc_hd__df") and re.search(r"\.Q\(cal\)", pins)]
    if len(names) != 1:
        raise BenchError(f"{netlist} has {len(names)} flops on cal, not one")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", names[0]):
        raise BenchError(f"the cal flop '{names[0]}' in {netlist} is not a plain identifier")
    return names[0], len(INSTANCE.findall(text))


def simulate(work, name, sources, options):
    """Compile and run the testbench, returning its counts and channel results."""
    program = os.path.join(work, f"{name}.vvp")
    log = os.path.join(work, f"{name}.log")
    options = ["-g2012", "-Wall", "-s", TOP] + options
    run(["iverilog"] + options + ["-o", program] + sources,
        os.path.join(work, f"{name}_compile.log"), work)
    run(["vvp", "-n", program], log, work)
    return read_log(log)


def read_log(log):
    """Counts and channel results of one testbench log, which must end in its summary line."""
    try:
        with open(log) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {log}: {error}")
    summary = SUMMARY.match(lines[-1]) if lines else None
    if not summary:
        raise BenchError(f"{log} does not end in its summary line")

    # A channel whose code is unknown has failed its checks already, and is
    # left out of the residual and done figures.
    counts = {}
    channel_lines = 0
    channels = []
    for line in lines:
        match = COUNT.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
        match = CHANNEL.match(line)
        if match:
            channel_lines += 1
            if match.group(2).isdigit():
                try:
                    channels.append(tuple(float(match.group(index)) for index in (3, 4, 6)))
                except ValueError:
                    raise BenchError(f"{log}: cannot read '{line}'")
        elif line.startswith("channel "):
            raise BenchError(f"{log}: cannot read '{line}'")
    passed, failed = int(summary.group(1)), int(summary.group(2))
    if set(counts) != {"checks", "failures", "unknown_outputs"}:
        raise BenchError(f"{log} lacks some of its counts")
    if counts["checks"] != passed + failed or counts["failures"] != failed:
        raise BenchError(f"{log}: counts disagree with the summary line")
    if channel_lines == 0:
        raise BenchError(f"{log} has no channel results")
    return counts, channels


def main():
    work = work_folder()
    os.makedirs(work, exist_ok=True)
    results = {}
    try:
        start = cpu_seconds()
        results["rtl"] = simulate(work, "rtl", [TESTBENCH, RTL, MODEL], [])
        rtl_cpu = cpu_seconds() - start

        start = cpu_seconds()
        netlist = synthesise(work)
        flop, cells = cal_flop(netlist)
        # The netlist has no timescale of its own and takes the cell models' 1 ns
        results["gate"] = simulate(work, "gate", CELL_MODELS + [netlist, TESTBENCH, MODEL],
                                   ["-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                                    f"-DCAL_FLOP={flop}"])
        gate_cpu = cpu_seconds() - start
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"# RTL run: {rtl_cpu:.1f} s CPU; synthesis and gate run: {gate_cpu:.1f} s CPU, "
          f"{cells} cells, cal flop {flop}")
    for run_name, (counts, channels) in results.items():
        print(f"{run_name}_checks = {counts['checks']}")
        print(f"{run_name}_failures = {counts['failures']}")
        print(f"{run_name}_unknown_outputs = {counts['unknown_outputs']}")
        if channels:
            worst = max(abs(residual) / limit for residual, limit, _ in channels)
            print(f"{run_name}_residual_ratio = {worst:.4f}")
            print(f"{run_name}_done_us = {max(done for _, _, done in channels):.3f}")
    print(f"gate_cells = {cells}")
    print(f"checks = {sum(counts['checks'] for counts, _ in results.values())}")
    print(f"failures = {sum(counts['failures'] for counts, _ in results.values())}")
    print(f"unknown_outputs = {sum(counts['unknown_outputs'] for counts, _ in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
