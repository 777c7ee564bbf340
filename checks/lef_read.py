#!/usr/bin/env python3
# LEF read in OpenROAD

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

TIMEOUT_SECONDS = 120
MARK = "lef_read-tcl:"

# The LEF paths reach Tcl through the environment, so that no path is ever parsed as Tcl
SCRIPT = """\
set database [ord::get_db]
read_lef $::env(LEF_READ_TECH)
for {set index 0} {$index < $::env(LEF_READ_COUNT)} {incr index} {
    set known [llength [$database getLibs]]
    read_lef $::env(LEF_READ_$index)
    set masters {}
    foreach library [lrange [$database getLibs] $known end] {
        foreach master [$library getMasters] {
            lappend masters [$master getName]
        }
    }
    puts "lef_read-tcl: masters $index [llength $masters] [join $masters { }]"
}
puts "lef_read-tcl: finished"
"""

READ = re.compile(r"^\[INFO ODB-0227\] LEF file: (.*?)(?:, created (.*))?$")
MASTERS = re.compile(rf"^{re.escape(MARK)} masters (\d+) (\d+)((?: \S+)*)$")
COUNT = re.compile(r"^(\d+) (.+)$")


def created_counts(text):
    """{'layers': 19, 'vias': 70} from the tail of an ODB-0227 line, {} when it has none."""
    counts = {}
    if text is None:
        return counts
    for part in text.split(", "):
        match = COUNT.match(part)
        if not match:
            return None
        counts[match.group(2)] = int(match.group(1))
    return counts


def times(count):
    return "not read" if count == 0 else f"read {count} times"


def run_openroad(tech, lefs):
    """(status, output lines, failure) of one openroad run that reads tech and then every LEF."""
    if shutil.which("openroad") is None:
        return None, [], "openroad is not on PATH"

    environment = dict(os.environ, LEF_READ_TECH=str(tech), LEF_READ_COUNT=str(len(lefs)))
    for index, lef in enumerate(lefs):
        environment[f"LEF_READ_{index}"] = str(lef)

    with tempfile.TemporaryDirectory(prefix="lef_read_") as folder:
        script = Path(folder) / "read.tcl"
        script.write_text(SCRIPT)
        command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]

        # Start openroad in its own session, so that a time-out kills all of it
        process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace", start_new_session=True)
        try:
            output, _ = process.communicate(timeout=TIMEOUT_SECONDS)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            output, _ = process.communicate()
            return None, output.splitlines(), f"openroad timed out after {TIMEOUT_SECONDS} s"

    return process.returncode, output.splitlines(), None


def judge(tech, lefs, status, lines, names):
    """(report lines, problems) of an openroad run, naming each file as in names."""
    problems = []
    reads = {}
    masters = {}
    finished = False

    # Sort every line of the output
    for line in lines:
        line = line.rstrip()
        if not line:
            continue
        read = READ.match(line)
        listed = MASTERS.match(line)
        if read:
            counts = created_counts(read.group(2))
            if counts is None:
                problems.append(f"unparsed line: {line}")
            reads.setdefault(read.group(1), []).append(counts or {})
        elif listed and int(listed.group(2)) == len(listed.group(3).split()):
            masters[int(listed.group(1))] = listed.group(3).split()
        elif line == f"{MARK} finished":
            finished = True
        else:
            problems.append(f"openroad: {line}")

    # Judge the exit
    if status is not None and status < 0:
        problems.append(f"openroad was killed by {signal.Signals(-status).name}")
    elif status:
        problems.append(f"openroad exited with status {status}")
    if not lines:
        problems.append("openroad printed nothing")
    elif not finished:
        problems.append("openroad stopped before the end of its script")

    # Check the technology LEF
    report = []
    counts = reads.get(str(tech), [])
    if len(counts) != 1:
        problems.append(f"{names[tech]}: {times(len(counts))}")
    elif not counts[0].get("layers"):
        problems.append(f"{names[tech]}: openroad created no layers")
    else:
        summary = ", ".join(f"{number} {kind}" for kind, number in counts[0].items())
        report.append(f"{names[tech]}: read, {summary}")

    # Check each cell LEF for the one macro named by its file
    for index, lef in enumerate(lefs):
        counts = reads.get(str(lef), [])
        if len(counts) != 1:
            problems.append(f"{names[lef]}: {times(len(counts))}")
            continue
        cells = counts[0].get("library cells", 0)
        found = masters.get(index)
        if cells != 1:
            problems.append(f"{names[lef]}: openroad created {cells} library cells, expected 1 ({lef.stem})")
        if found is None:
            problems.append(f"{names[lef]}: no list of the macros read")
        elif found != [lef.stem]:
            problems.append(f"{names[lef]}: macros {' '.join(found) or 'none'}, expected {lef.stem}")
        elif cells == 1:
            report.append(f"{names[lef]}: read, 1 macro ({lef.stem})")

    return report, problems


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Read a technology LEF and then cell LEFs in OpenROAD. Each CELL.lef must hold "
                    "exactly one macro, named CELL, and be read with no warning or error.")
    parser.add_argument("tech", type=Path, help="the kit's technology LEF")
    parser.add_argument("lefs", type=Path, nargs="+", metavar="lef", help="a cell LEF")
    options = parser.parse_args(arguments)

    tech = options.tech.resolve()
    lefs = [lef.resolve() for lef in options.lefs]
    names = {tech: options.tech, **dict(zip(lefs, options.lefs))}
    if len(names) != len(lefs) + 1:
        parser.error("a LEF is named twice")

    print(f"lef_read: openroad reads {options.tech} and {len(lefs)} cell LEF{'s' if len(lefs) > 1 else ''}", flush=True)
    status, lines, failure = run_openroad(tech, lefs)
    if failure:
        for line in lines:
            print(f"lef_read: output: {line}")
        print(f"lef_read: {failure}")
        print("lef_read: fail")
        return 1

    report, problems = judge(tech, lefs, status, lines, names)
    for line in report + problems:
        print(f"lef_read: {line}")
    if problems:
        print(f"lef_read: fail, {len(problems)} problem{'s' if len(problems) > 1 else ''}")
        return 1
    print("lef_read: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
