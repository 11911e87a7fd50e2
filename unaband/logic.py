"""Run the TUNE register's reset test in Icarus and its self-checking bench around the model.

    python3 -m unaband.logic

The RTL and the model are compiled into the run folder, $SIGNOFF_DIR when set, else build/logic.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
TOOLS = ("iverilog", "vvp", "openvaf", "ngspice")
PLANNED_CHECKS = 18
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class LogicError(Exception):
    pass


def run(command, folder, log_name):
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = open(log_path).read()
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}; see {log_path}")
    return text


def figure(text, name, source):
    values = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.M)
    if len(values) != 1:
        raise LogicError(f"{source}: expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def compile_all(folder):
    rtl = os.path.join(ROOT, "rtl", "unaband_tune.sv")
    benches = os.path.join(ROOT, "benches")
    run(["iverilog", "-g2012", "-s", "unaband_tune_reset", "-o", "unaband_tune_reset.vvp", rtl,
         os.path.join(benches, "unaband_tune_reset.sv")], folder, "iverilog_reset.log")
    run(["iverilog", "-g2012", "-s", "unaband_tune_cosim", "-o", "unaband_tune.vvp", rtl,
         os.path.join(benches, "unaband_tune_cosim.sv")], folder, "iverilog_cosim.log")
    run(["openvaf", os.path.join(ROOT, "model", "unaband.va"), "-o", "unaband.osdi"], folder,
        "openvaf.log")


def reset_test(folder):
    text = run(["vvp", "-n", "unaband_tune_reset.vvp"], folder, "reset.log")
    source = os.path.join(folder, "reset.log")
    checked = figure(text, "checked_bits", source)
    wrong = figure(text, "wrong_bits", source)
    unknown = figure(text, "unknown_outputs", source)
    if checked <= 0:
        raise LogicError(f"{source}: the reset test checked no output bit")
    return checked, wrong, unknown


def logic_bench(folder):
    deck = open(os.path.join(ROOT, "benches", "logic.sp")).read()
    deck, count = re.subn(r"^\.lib\s+\S+", ".lib " + os.path.join(KIT, "sky130.lib.spice"), deck,
                          flags=re.M)
    if count != 1:
        raise LogicError(f"benches/logic.sp: expected one .lib line, found {count}")
    with open(os.path.join(folder, "logic.sp"), "w") as fh:
        fh.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT.format(root=ROOT))

    text = run(["ngspice", "-b", "logic.sp"], folder, "logic.log")
    source = os.path.join(folder, "logic.log")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*error\b", line, re.I) or "logic bench error" in line]
    if errors:
        raise LogicError(f"{source}: {errors[0].strip()}")
    failures = figure(text, "failures", source)
    checks = figure(text, "checks", source)
    if checks != PLANNED_CHECKS:
        raise LogicError(f"{source}: {checks} checks made, {PLANNED_CHECKS} planned")
    failed = [line.strip() for line in text.splitlines() if line.startswith("failed check")]
    return failures, checks, failed


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print("logic: missing tool " + ", ".join(missing), file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)

    try:
        compile_all(folder)
        checked, wrong, unknown = reset_test(folder)
        failures, checks, failed = logic_bench(folder)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"# reset test in Icarus: {checked} output bits checked, {wrong} known bits off the reset code")
    print(f"# logic bench around the model (d_cosim): {checks} checks, runs in {folder}")
    for line in failed:
        print("# " + line)
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
