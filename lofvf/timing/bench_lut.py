import os
import re
import subprocess
import sys
import time
from pathlib import Path

from lofvf.kit import ngspice
from lofvf.tables.lut import LutError, parse_jobs

# the fallback meter runs the command under a fresh python, whose children are only that command
METER = (
    "import resource, subprocess, sys; status = subprocess.call(sys.argv[1:]); "
    "print(f'Maximum resident set size (kbytes): {resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss}', "
    "file=sys.stderr); sys.exit(status)"
)


def benchmark(command, jobs_values, record, scratch=Path("build") / "bench-lut"):
    # the runs happen in a scratch folder, so the tables that make lut built stay as they are
    scratch = Path(scratch).resolve()
    scratch.mkdir(parents=True, exist_ok=True)
    program = Path(command[0])
    runnable = [os.path.abspath(program) if program.parent != Path(".") and program.exists() else command[0], *command[1:]]
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(part for part in (os.getcwd(), environment.get("PYTHONPATH")) if part)

    timer = "/usr/bin/time" if os.access("/usr/bin/time", os.X_OK) else None
    meter = [timer, "-v"] if timer else [sys.executable, "-c", METER]
    source = "/usr/bin/time -v" if timer else "Python's resource module"

    rows = []
    for jobs in jobs_values:
        started = time.perf_counter()
        result = subprocess.run(
            [*meter, *runnable, "--jobs", str(jobs)], cwd=scratch, env=environment, capture_output=True, text=True
        )
        wall = time.perf_counter() - started
        peak = re.search(r"Maximum resident set size \(kbytes\): (\d+)", result.stderr)
        made = re.search(r"lofvf lut: (\S+) \((.+)\)", result.stdout)
        if result.returncode != 0 or not peak or not made:
            said = [line for line in result.stderr.splitlines() if line.strip() and not line.startswith(("\t", "Command "))]
            message = (said or ["no output"])[-1].strip()
            raise LutError(f"the benchmark run with --jobs {jobs} failed: {message}")
        rows.append((jobs, wall, int(peak[1])))

    processor = "unknown"
    if Path("/proc/cpuinfo").is_file():
        found = re.search(r"model name\s*:\s*(.+)", Path("/proc/cpuinfo").read_text())
        processor = found[1].strip() if found else processor
    size = (scratch / made[1]).stat().st_size / 1e6
    lines = [
        "# gm/ID table benchmark",
        "",
        "This record is written by `make bench-lut`, which runs the command below with "
        f"{' and '.join(f'--jobs {jobs}' for jobs, _, _ in rows)} in a scratch folder and measures its wall time "
        f"and the peak resident memory of its largest process (by {source}). The machine has {os.cpu_count()} "
        f"cores ({processor}), and ngspice is {ngspice.version()}. The table holds {made[2]} points per quantity "
        f"and takes {size:.0f} MB on disk.",
        "",
        f"Command: `{' '.join(command)} --jobs N`",
        "",
        "| jobs | wall time (s) | peak memory (MB) |",
        "|---|---|---|",
    ]
    lines += [f"| {jobs} | {wall:.1f} | {peak / 1024:.0f} |" for jobs, wall, peak in rows]
    lines.append("")
    Path(record).write_text("\n".join(lines))
    return rows


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) < 2 or "--" not in arguments[2:]:
        print("usage: python -m lofvf.timing.bench_lut RECORD JOBS[,JOBS...] -- COMMAND...", file=sys.stderr)
        return 2
    split_at = arguments.index("--")
    record, jobs_text = arguments[0], arguments[1]
    try:
        jobs_values = [parse_jobs(part) for part in jobs_text.split(",")]
        benchmark(arguments[split_at + 1:], jobs_values, record)
    except LutError as error:
        print(f"lofvf bench-lut: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
