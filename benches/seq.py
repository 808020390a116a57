"""Sequencer bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "wadrota_seq.sv"
MODEL = ROOT / "model" / "wadrota_adler.sv"

# testbench top, its sources and the figure it prints
RUNS = (
    ("wadrota_seq_tb", (ROOT / "rtl" / "wadrota_seq_tb.sv", SEQUENCER, MODEL), "failures"),
    ("wadrota_seq_reset_tb", (ROOT / "rtl" / "wadrota_seq_reset_tb.sv", SEQUENCER), "x_outputs"),
)
# a run takes about 5 s, so a hang is caught long before this
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, workdir, log):
    """Run one tool in the run folder, keep its output in a log, and fail on a non-zero exit."""
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{Path(command[0]).name} timed out after {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode} (see {log})\n{output}")
    return output


def simulate(top, sources, figure, workdir):
    """Compile one testbench from source, run it, and return the figure that it prints."""
    image = workdir / f"{top}.vvp"
    if image.exists():
        image.unlink()

    # compile
    print(f"compiling {top}", flush=True)
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(path) for path in sources]
    for line in run(command, workdir, workdir / f"{top}.compile.log").splitlines():
        print(f"  {line}", flush=True)

    # simulate and echo its report
    print(f"running {top}", flush=True)
    output = run([tool("vvp"), "-n", str(image)], workdir, workdir / f"{top}.log")
    values = []
    for line in output.splitlines():
        match = re.fullmatch(rf"\s*{figure}\s*=\s*(\S+)\s*", line)
        if match:
            values.append(match.group(1))
        else:
            print(f"  {line}", flush=True)

    # exactly one count, as the testbench's last word
    if len(values) != 1 or not values[0].isdigit():
        raise BenchError(f"{top} printed {len(values)} '{figure} =' lines ({values}), expected one count")
    return int(values[0])


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR is not set; run this bench through signoff")
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        figures = {figure: simulate(top, sources, figure, workdir) for top, sources, figure in RUNS}
    except BenchError as error:
        print(f"seq: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    main()
