"""ngspice run on in steps."""

import itertools
import os
import subprocess
from pathlib import Path

import numpy as np

import rawfile
from decks import failed_lines, spice_slot


class SpiceSession:
    """One deck in one ngspice process in pipe mode, its transient run on in steps with commands between them.

    A run chained from a saved state starts the body nodes of the kit's transistors at 0 V, since .ic cannot
    name them. At tt sample 6 of the quad bench that moved the duties by up to 0.2 % after the restart and
    still by 0.03 % 2 ns later, so the steps of one start run on in the same process instead.
    """

    def __init__(self, folder, text, step, stop):
        self.folder, self.step, self.stop = folder, step, stop
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / "session.sp"
        deck.write_text(text)
        self.log = open(self.folder / "session.log", "w")
        self.slot = spice_slot()
        self.slot.__enter__()
        self.child = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.time, self.running, self.marks, self.cpu_s = 0.0, False, itertools.count(), None
        self.send("set num_threads=1", "set filetype=binary")

    def send(self, *commands):
        """Send commands and return their output lines; an error line stops the bench."""
        if self.child is None:
            raise SystemExit(f"blocks: the session in {self.folder} is closed")
        mark = f"done{next(self.marks)}"
        self.child.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
        self.child.stdin.flush()
        lines = []
        for line in self.child.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.close()
            raise SystemExit(f"blocks: ngspice ended in {self.folder} during {commands[-1]!r}")
        bad = failed_lines("".join(lines))
        if bad:
            self.close()
            raise SystemExit(f"blocks: ngspice failed in {self.folder}: {bad[0]}")
        return lines

    def run_to(self, time):
        """Run on to time from the start of the transient."""
        if not time > self.time:
            raise ValueError(f"cannot run on to {time:.4g} s from {self.time:.4g} s")
        if not time < self.stop:
            raise ValueError(f"the session's transient ends at {self.stop:.4g} s, before {time:.4g} s")
        first = f"tran {self.step:.6e} {self.stop:.6e} 0 {self.step:.6e}"
        self.send(f"stop when time = {time:.6e}", "resume" if self.running else first)
        self.running, self.time = True, time

    def write(self, name):
        """Write every saved vector up to now to a binary raw file, and return its path."""
        path = self.folder / f"{name}.raw"
        self.send(f"write {path.name}")
        return path

    def close(self):
        """End ngspice and return its CPU seconds."""
        if self.child is not None:
            self.child.stdin.close()
            self.log.write(self.child.stdout.read())
            _, status, usage = os.wait4(self.child.pid, 0)
            self.child, self.cpu_s = None, usage.ru_utime + usage.ru_stime
            self.slot.__exit__(None, None, None)
            self.log.close()
            if status != 0:
                raise SystemExit(f"blocks: ngspice ended with status {status} in {self.folder}")
        return self.cpu_s


def raw_columns(path, names):
    """Time and the named vectors of every point of a real binary raw file."""
    all_names, points, offset = rawfile.read_header(path)
    missing = [name for name in names if name not in all_names]
    if missing or all_names[0] != "time":
        raise ValueError(f"{path}: lacks {', '.join(missing) or 'time as its first vector'}")
    size = Path(path).stat().st_size
    if points < 2 or size < offset + points * len(all_names) * 8:
        raise ValueError(f"{path}: {size - offset} data bytes for {points} points of {len(all_names)} vectors")
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, len(all_names)))
    columns = {"time": np.array(data[:, 0])}
    for name in names:
        columns[name] = np.array(data[:, all_names.index(name)])
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise ValueError(f"{path}: NaN or infinity in the data")
    return columns
