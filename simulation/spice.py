import os
import resource
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from simulation import stimulus

SOURCE_OHMS = 50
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
    return cpu


def layout_given(configuration, cell):
    """True once the configuration gives the cell a layout, so that signoff simulates its extraction."""
    with open(configuration, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return any(entry.get("name") == cell and entry.get("layout") for entry in cells)
