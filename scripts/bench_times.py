#!/usr/bin/env python3
import argparse
import os
import sys


def run_times(spec_dir):
    if not os.path.isdir(spec_dir):
        raise ValueError("no spec folder at %s" % spec_dir)
    times = {}
    not_started = []
    for bench in sorted(os.listdir(spec_dir)):
        bench_dir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bench_dir):
            continue
        for run in sorted(os.listdir(bench_dir)):
            run_dir = os.path.join(bench_dir, run)
            if not os.path.isdir(run_dir):
                continue
            # signoff makes the folder of a run that it then leaves out, such as a row on an
            # extraction that failed; a folder with only part of a run is still an error.
            if not os.listdir(run_dir):
                not_started.append("%s/%s" % (bench, run))
                continue
            # A deck's run starts with run.sp; a command bench's with the command line it logs.
            for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
                first = os.path.join(run_dir, start)
                last = os.path.join(run_dir, end)
                if os.path.isfile(first) and os.path.isfile(last):
                    break
            else:
                raise ValueError("run %s has neither run.sp and run.log nor command.log.cmd and command.log" % run_dir)
            seconds = os.path.getmtime(last) - os.path.getmtime(first)
            if seconds < 0:
                raise ValueError("run %s: its log is older than its deck" % run_dir)
            times.setdefault(bench, []).append(seconds)
    if not times and not not_started:
        raise ValueError("no runs under %s" % spec_dir)
    return times, not_started


def main(argv):
    parser = argparse.ArgumentParser(description="Wall time of each run of a signoff run, summed by bench.")
    parser.add_argument("out", help="signoff's folder for one configuration, such as build/signoff/fienrx")
    args = parser.parse_args(argv)
    try:
        times, not_started = run_times(os.path.join(args.out, "spec"))
    except ValueError as error:
        print("bench_times: %s" % error, file=sys.stderr)
        return 1

    print("%-12s %5s %10s %10s" % ("bench", "runs", "total s", "longest s"))
    for bench, seconds in times.items():
        print("%-12s %5d %10.1f %10.1f" % (bench, len(seconds), sum(seconds), max(seconds)))
    print("Wall time from deck or command to last log line, one ngspice thread a run; runs overlap, so this is not the elapsed time of the check.")
    for run in not_started:
        print("not started by signoff: %s" % run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
