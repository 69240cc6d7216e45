import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from simulation import stimulus

SOURCE_OHMS = 50
DECK_DONE = "deck {name} at {corner} finished in {cpu:.1f} CPU s"
DECK_DONE_LINE = re.compile(r"deck \S+ at \S+ finished in [0-9.]+ CPU s")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SpiceError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise SpiceError(f"environment variable {missing} is not set") from None


def driver_lines(name, positive, negative, points, breakpoints=True):
    """Differential bench driver, 50 ohm a side; points give the open-circuit differential voltage.

    Without breakpoints the two sides are behavioural sources of the same waveform.
    """
    half = [(time, level / 2) for time, level in points]
    opposite = [(time, -level) for time, level in half]
    if breakpoints:
        sources = [stimulus.pwl_source(f"v{name}p", f"{name}p_src", half),
                   stimulus.pwl_source(f"v{name}n", f"{name}n_src", opposite)]
    else:
        sources = [stimulus.pwl_function_source(f"b{name}p", f"{name}p_src", half),
                   stimulus.pwl_function_source(f"b{name}n", f"{name}n_src", opposite)]
    return [sources[0], f"r{name}p {name}p_src {positive} {SOURCE_OHMS}",
            sources[1], f"r{name}n {name}n_src {negative} {SOURCE_OHMS}"]


def control_lines(analysis, probes, output):
    # klu for transients only, because it breaks .noise
    options = [".options klu"] if analysis.split()[0].lower() == "tran" else []
    return options + [f".save {' '.join(probes)}", ".control", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=7", analysis, f"linearize {' '.join(probes)}",
                      f"wrdata {output} {' '.join(probes)}", "quit", ".endc", ".end", ""]


def run_ngspice(corner, name, text):
    """Runs one deck in the corner's folder; returns the CPU seconds that ngspice took."""
    folder = corner.folder
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed:
        raise SpiceError(f"ngspice failed in {name}: {failed[:3] or result.returncode}")
    # a line a finished deck, so that a long bench can be followed in its command log
    print(DECK_DONE.format(name=name, corner=corner.name, cpu=cpu), file=sys.stderr, flush=True)
    return cpu


def dfe_phase_extracted(netlist):
    """True when the corner's cells give dfe_phase flat, as extracted, rather than as the schematic with its
    strongarms.

    signoff sim --schematic passes the schematic even where the configuration names a layout, so the cells
    are read, not the configuration.
    """
    text = Path(netlist).read_text().lower()
    if ".subckt dfe_phase " not in text:
        raise SpiceError(f"{netlist} holds no dfe_phase")
    return ".subckt dfe_strongarm " not in text


class Session:
    """One ngspice process in pipe mode, driven a few commands at a time.

    A bench that picks its next stimulus from the last decision runs its whole search in one process, so the
    mismatch drawn at the start holds for every decision.
    """

    def __init__(self, corner, name, text):
        self.folder = corner.folder
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.batches = 0
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set noaskquit", "set nomoremode")

    def command(self, *lines):
        """Runs the lines and returns what ngspice printed for them."""
        self.batches += 1
        marker = f"batch {self.batches} done"
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice stopped before batch {self.batches}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise SpiceError(f"ngspice stopped in batch {self.batches}: {lines[:2]}")
            if line.strip() == marker:
                break
            output.append(line)
        self.log.write("".join(output))
        check_batch(output, lines)
        return [line.rstrip("\n") for line in output]

    def measure(self, name, text):
        """Runs one meas command and returns its value; a measure that fails raises."""
        output = self.command(f"meas tran {name} {text}")
        values = [line.split("=", 1)[1] for line in output
                  if line.split("=", 1)[0].strip().lower() == name.lower() and "=" in line]
        if len(values) != 1:
            raise SpiceError(f"measure {name} ({text}) gave no value")
        try:
            return float(values[0].split()[0])
        except (ValueError, IndexError):
            raise SpiceError(f"measure {name} ({text}) printed {values[0].strip()!r}") from None

    def close(self):
        """Ends ngspice and returns the CPU seconds that it took."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        code = self.process.wait()
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - self.before
        if code != 0:
            raise SpiceError(f"ngspice ended with code {code}")
        return cpu


def check_batch(output, lines):
    """Raises on an error line, or on an interrupt that no stop point explains.

    The first stop of a transient can repeat a note left by the operating point's gmin stepping ("too
    many iterations without convergence") in place of "pause requested", so a stop is recognised by its
    own line.
    """
    text = [line.strip().lower() for line in output]
    failed = [line for line in text if line.startswith(("error", "fatal")) or "timestep too small" in line]
    interrupts = sum("simulation interrupted" in line for line in text)
    pauses = sum("condition met: stop" in line for line in text)
    if failed or interrupts != pauses:
        raise SpiceError(f"ngspice failed on {lines[:2]}: {failed[:3] or 'interrupted without a stop point'}")
