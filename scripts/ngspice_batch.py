#!/usr/bin/env python3
# Run one ngspice deck in batch mode and read the table that its wrdata writes

import os
import re
import resource
import subprocess

import numpy as np


def run(deck, directory, log_path, data_path, error):
    """Run ngspice -b on deck in directory; raise error on a failed run.

    A non-zero exit, a line starting with 'error', or a line naming an abort or
    a time step too small fails the run. data_path is removed first, so a stale
    table is never read.
    """
    if os.path.exists(data_path):
        os.remove(data_path)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        errors = [line.strip() for line in log
                  if re.match(r"\s*error", line, re.IGNORECASE)
                  or "aborted" in line.lower() or "timestep too small" in line.lower()]
    if result.returncode != 0:
        raise error(f"ngspice exited with {result.returncode}, see {log_path}")
    if errors:
        raise error(f"ngspice reported '{errors[0]}', see {log_path}")


def child_cpu_seconds():
    """User and system CPU time of the finished child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_table(path, error, what, fewest=10):
    """Header names (lower case) and rows of a wrdata table with wr_vecnames set.

    Raises error for a missing or empty file, a repeated name, a row of another
    width, a value that is not a finite number, or fewer than fewest rows.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise error(f"no simulator output at {path}") from None
    except OSError as reason:
        raise error(f"can't read {path}: {reason}") from None
    if not rows:
        raise error(f"{path} is empty")
    names = [name.lower() for name in rows[0]]
    if len(set(names)) != len(names):
        raise error(f"{path} repeats a column name")

    values = []
    for number, tokens in enumerate(rows[1:], start=2):
        if len(tokens) != len(names):
            raise error(f"{path} line {number} has {len(tokens)} columns, not {len(names)}")
        try:
            values.append([float(token) for token in tokens])
        except ValueError:
            raise error(f"{path} line {number} is not numeric") from None
    data = np.array(values)
    if len(data) < fewest:
        raise error(f"{path} holds {len(data)} points, too few for {what}")
    if not np.all(np.isfinite(data)):
        raise error(f"{path} holds a value that is not finite")
    return names, data


def bench_environment():
    """The run folder, model header, netlist and supply that signoff hands a command bench.

    Raises KeyError for a missing variable and ValueError for a supply that is not a number.
    """
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
