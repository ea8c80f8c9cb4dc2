import os
import pathlib
import resource
import subprocess
import sys
import time


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv):
    if len(argv) < 2 or not argv[0].strip():
        print("timed: usage: timed.py STEP COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    step, command = argv[0], argv[1:]
    cpu, start = children_cpu(), time.monotonic()
    try:
        status = subprocess.call(command)
        if status < 0:
            status = 128 - status    # killed by a signal, reported as the shell does
    except OSError as error:
        print(f"timed: {step}: cannot run {command[0]}: {error.strerror}", file=sys.stderr)
        status = 127
    wall = time.monotonic() - start
    cpu = children_cpu() - cpu
    folder = pathlib.Path("build")
    folder.mkdir(exist_ok=True)
    # the first step of a new make run starts the table afresh
    run, marker = os.environ.get("KUMO_RUN", ""), folder / "times.run"
    mode = "a"
    if run and (not marker.is_file() or marker.read_text().strip() != run):
        marker.write_text(run + "\n")
        mode = "w"
    with open(folder / "times.tsv", mode) as record:
        record.write(f"{step}\t{wall:.2f}\t{cpu:.2f}\t{status}\n")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
