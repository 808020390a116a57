"""Crossing runs"""

import argparse
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

KEY_FIGURES = {
    "bias": ("itail_ua", "start_ns", "overshoot_pct"),
    "lobuf": ("pm_deg", "ugf_ghz", "start_ns"),
    "lopath": ("rise_ps", "fall_ps", "swing_pct", "delay_skew_ps"),
    "step": ("step_min_deg", "step_max_deg", "tank_code"),
}
ROW_LINE = re.compile(r"^row (\w+), ([^:]+?)(?:: (.*?))?(?: at \S+)?$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|inf|nan)\b")

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(text, flush=True)


@dataclass
class Case:
    number: int
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass
class Result:
    case: Case
    bench: str
    code: int = None
    minutes: float = 0.0
    rows: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    problem: str = ""

    @property
    def completed(self):
        return not self.problem

    @property
    def verdict(self):
        if not self.completed:
            return "failed"
        if any(not status.startswith("met") for _, status, _ in self.rows):
            return "missed"
        return "met" if self.rows else "no row"


def read_cases(config):
    """The corners that this configuration adds, in file order."""
    with open(config, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise SystemExit(f"{config}: no [[corner]] entries")
    cases = []
    for number, corner in enumerate(corners, 1):
        passives = (corner.get("res", "typical"), corner.get("cap", "typical"))
        cases.append(Case(number, corner["name"], corner["process"], corner["vdd"], corner["temp"], *passives))
    return cases


def read_figures(folder):
    """Every name = number line of the bench's own log, the last one of a name kept."""
    figures = {}
    logs = [path for name in ("run.log", "command.log") for path in folder.glob(name)]
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def run_one(signoff, config, out, case, bench, counter, total):
    """Run one bench at one crossing through signoff sim and collect its rows and figures."""
    folder = out / case.name / bench
    log = out / case.name / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    result = Result(case, bench)
    command = [signoff, "sim", str(config), bench, "--corner", case.name, "--samples", "0", "-j", "1", "--out", str(folder)]

    with print_lock:
        counter["started"] += 1
        print(f"[{counter['started']}/{total}] start {bench} at case {case.number} ({case.name})", flush=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        result.code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    result.minutes = (time.monotonic() - start) / 60

    # read the rows as signoff judged them
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match:
            result.rows.append((match.group(1), match.group(2), match.group(3) or ""))
    result.figures = read_figures(folder / "spec" / bench / case.name)

    # flag a run that did not complete
    if result.code not in (0, 1):
        result.problem = f"signoff sim exited with {result.code}"
    elif result.code == 1 and all(status.startswith("met") for _, status, _ in result.rows):
        result.problem = "signoff sim exited with 1 and no row missed"
    elif not result.figures:
        result.problem = "no figures in the bench log"
    elif any(not status.startswith(("met", "missed")) for _, status, _ in result.rows):
        result.problem = "a row was not measured"
    if result.problem:
        errors = [line for line in text.splitlines() if "ERROR" in line or "exited" in line]
        if errors:
            result.problem += f" ({errors[-1].strip()})"

    with print_lock:
        counter["done"] += 1
        print(
            f"[{counter['done']}/{total}] done {bench} at case {case.number} ({case.name}): "
            f"{result.verdict} in {result.minutes:.1f} min",
            flush=True,
        )
        for name, status, detail in result.rows:
            print(f"    {name} {status}: {detail}", flush=True)
        if result.problem:
            print(f"    {result.problem}; see {log}", flush=True)
    return result


def number(value):
    return f"{value:.4g}"


def summary(cases, results, config, wall_minutes, cpu_minutes):
    # list the cases
    lines = ["# Wadrota crossings", ""]
    lines.append(f"Each bench was run once at each crossing by `signoff sim {config} BENCH --corner CASE --samples 0`.")
    lines.append("Every figure is from the schematic.")
    lines.append("")
    lines += ["| Case | Corner | Process | Supply | Temperature | R and C |", "|---|---|---|---|---|---|"]
    for case in cases:
        passives = case.res if case.res == case.cap else f"{case.res} R, {case.cap} C"
        lines.append(f"| {case.number} | {case.name} | {case.process} | {case.vdd:g} V | {case.temp:g} C | {passives} |")
    lines.append("")

    # list each run with its rows and key figures
    lines += ["| Case | Bench | Rows | Key figures | Verdict |", "|---|---|---|---|---|"]
    for result in results:
        rows = "<br>".join(
            f"{name} {detail}, {status.removesuffix(' on the schematic')}" for name, status, detail in result.rows
        )
        keys = KEY_FIGURES.get(result.bench, ())
        figures = ", ".join(
            f"{name} {number(result.figures[name]) if name in result.figures else 'missing'}" for name in keys
        )
        verdict = result.verdict if not result.problem else f"failed: {result.problem}"
        lines.append(f"| {result.case.number} | {result.bench} | {rows} | {figures} | {verdict} |")
    lines.append("")

    # count the outcomes
    failed = sum(1 for result in results if not result.completed)
    missed = sum(1 for result in results if result.verdict == "missed")
    lines.append(
        f"{len(results)} runs: {len(results) - failed - missed} met, {missed} missed a row, {failed} did not complete. "
        f"Wall time {wall_minutes:.1f} min, CPU time {cpu_minutes:.1f} min."
    )
    return "\n".join(lines) + "\n", failed, missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", type=Path, default=Path("crossings/crossings.toml"))
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--signoff", default="signoff")
    arguments = parser.parse_args()

    cases = read_cases(arguments.config)
    jobs = [(case, bench) for bench in arguments.benches for case in cases]
    say(f"crossings: {len(arguments.benches)} benches at {len(cases)} cases, {arguments.jobs} at a time")

    # start the long benches first, in the order given
    start = time.monotonic()
    counter = {"started": 0, "done": 0}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [
            pool.submit(run_one, arguments.signoff, arguments.config, arguments.out, case, bench, counter, len(jobs))
            for case, bench in jobs
        ]
        results = [future.result() for future in futures]
    wall_minutes = (time.monotonic() - start) / 60
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60

    # write the table by case, then by bench
    order = {bench: index for index, bench in enumerate(arguments.benches)}
    results.sort(key=lambda result: (result.case.number, order[result.bench]))
    text, failed, missed = summary(cases, results, arguments.config, wall_minutes, cpu_minutes)
    path = arguments.out / "summary.md"
    path.write_text(text)
    print()
    print(text, end="")
    print(f"crossings: summary in {path}")
    if failed or missed:
        sys.exit(1)


if __name__ == "__main__":
    main()
