#!/usr/bin/env python3
"""Seconds per bench of a sign-off run"""
# report.json gives only the whole spec check's time, so each run's time is taken
# from its folder: from run.sp or header.spice (written at the start) to the last
# file written.
import os
import sys

root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/safefold/spec"
for bench in sorted(os.listdir(root)):
    folder = os.path.join(root, bench)
    if not os.path.isdir(folder):
        continue
    total, runs = 0.0, 0
    for run in os.listdir(folder):
        path = os.path.join(folder, run)
        names = [os.path.join(path, name) for name in os.listdir(path)]
        if not names:
            continue
        # signoff writes run.sp, or header.spice for a command bench, before the run starts
        first = [name for name in names if name.endswith(("run.sp", "header.spice", "cells.spice"))] or names
        start = min(os.path.getmtime(name) for name in first)
        end = max(os.path.getmtime(name) for name in names)
        total += end - start
        runs += 1
    print(f"{bench:24s} {runs:3d} runs {total:8.0f} s")
