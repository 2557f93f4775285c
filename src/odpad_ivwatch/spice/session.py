"""libngspice session"""

import os
import re
from pathlib import Path

import numpy as np

FATAL = re.compile(
    r"\berror\b|aborted|could not find|can't find|cannot find|not found|no such|"
    r"singular matrix|unknown (?:subckt|model|device|parameter|command)|too many|"
    r"timestep too small|iteration limit reached|simulation interrupted",
    re.IGNORECASE)
GMIN_FAILED = re.compile(r"gmin stepping failed", re.IGNORECASE)
RECOVERED = re.compile(r"source stepping completed|stepping completed|converged", re.IGNORECASE)

# When gmin and source stepping fail, ngspice finds the operating point by a transient instead and
# carries on, so a floating node would otherwise pass unseen.
TRANSIENT_OP = re.compile(r"transient op started", re.IGNORECASE)
UNKNOWN_TYPE = re.compile(r"unknown model type\s+(\S+)", re.IGNORECASE)
SINGULAR_NODE = re.compile(r"singular matrix:\s*check node\s+(\S+)", re.IGNORECASE)


class SimulationError(Exception):
    pass


def refusal(lines):
    """The first line that voids a run, or a note that gmin stepping failed with nothing recovered.

    A singular matrix names its node. Where ngspice then falls back to a transient operating point,
    the refusal says so and quotes the node of the last singular matrix before it.
    """
    lines = list(lines)
    fallback = next((index for index, line in enumerate(lines) if TRANSIENT_OP.search(line)), None)
    if fallback is not None:
        nodes = [found.group(1) for found in map(SINGULAR_NODE.search, lines[:fallback]) if found]
        cause = f" after a singular matrix at node {nodes[-1]}" if nodes else ""
        return f"ngspice fell back to a transient operating point{cause} ({lines[fallback].strip()})"
    pending_gmin = False
    for line in lines:
        if GMIN_FAILED.search(line):
            pending_gmin = True
            continue
        if pending_gmin and RECOVERED.search(line):
            pending_gmin = False
        if FATAL.search(line):
            unknown = UNKNOWN_TYPE.search(line)
            if unknown:
                return (f"ngspice printed: {line.strip()} (no loaded OSDI file or model library defines the model "
                        f"type {unknown.group(1)})")
            return f"ngspice printed: {line.strip()}"
    if pending_gmin:
        return "gmin stepping failed and no point converged"
    return None


def limit_threads():
    """Pin OpenMP and BLAS to one thread; call before libngspice is loaded."""
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"


class Session:
    """One libngspice instance working in its own run folder."""

    def __init__(self, run_dir, label):
        limit_threads()
        import logging

        from InSpice.Spice.NgSpice.Shared import NgSpiceShared

        # ngspice's own lines go to the run folder's log, not to the terminal
        logging.getLogger("InSpice").setLevel(logging.CRITICAL)

        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.label = label
        self.log_path = self.run_dir / "ngspice.log"
        self.log = open(self.log_path, "w")
        self.lines = []

        # Run from the run folder with HOME there too, so no .spiceinit of a user is read
        os.chdir(self.run_dir)
        os.environ["HOME"] = str(self.run_dir)

        session = self

        class Shared(NgSpiceShared):
            def send_char(self, message, ngspice_id):
                prefix, _, content = message.partition(" ")
                session.lines.append(content)
                session.log.write(f"{prefix}: {content}\n")
                return 0

        self.after_transient = False
        self.ngspice = Shared(ngspice_id=0, send_data=False)
        self.version = self.query_version()
        self.osdi = []

    def load_osdi(self, paths):
        """Load compiled Verilog-A models before any deck; a missing or unloadable file stops the run."""
        for path in paths:
            path = Path(path)
            if str(path) in self.osdi:
                continue
            if not path.is_file():
                raise SimulationError(f"{self.label}: the OSDI file {path} does not exist")
            start = len(self.lines)
            self.command(f"osdi {path}", check=False)
            problem = refusal(self.lines[start:])
            printed = [line.strip() for line in self.lines[start:] if line.strip()]
            if problem or any(re.search(r"fail|unable|invalid|cannot", line, re.IGNORECASE) for line in printed):
                raise SimulationError(f"{self.label}: the OSDI file {path} did not load: "
                                      f"{problem or printed[-1]}")
            self.osdi.append(str(path))

    def query_version(self):
        text = self.command("version -s", check=False)
        match = re.search(r"ngspice-\S+", text)
        if not match:
            raise SimulationError(f"{self.label}: ngspice printed no version")
        return match.group(0)

    def check(self, what, start):
        problem = refusal(self.lines[start:])
        if problem:
            raise SimulationError(f"{self.label}: {what}: {problem}")

    def command(self, text, check=True):
        from InSpice.Spice.NgSpice.Shared import NgSpiceCommandError

        start = len(self.lines)
        self.log.write(f"command: {text}\n")
        try:
            self.ngspice.exec_command(text)
        except NgSpiceCommandError:
            pass
        except Exception as error:
            raise SimulationError(f"{self.label}: command '{text}' failed: {error}") from error
        if check:
            self.check(f"command '{text}'", start)
        return "\n".join(self.lines[start:])

    def load(self, deck_text):
        start = len(self.lines)
        self.log.write("load\n")
        try:
            self.ngspice.load_circuit(deck_text)
        except Exception as error:
            raise SimulationError(f"{self.label}: the deck did not load: {error}") from error
        self.check("load", start)

    def vector(self, name, points, what):
        plot = self.ngspice.plot(None, self.ngspice.last_plot)
        if name not in plot:
            raise SimulationError(f"{self.label}: {what}: ngspice has no vector {name}")
        values = np.real(np.asarray(plot[name].to_waveform(), dtype=complex))
        if len(values) != points:
            raise SimulationError(
                f"{self.label}: {what}: vector {name} has {len(values)} points, {points} planned")
        if not np.all(np.isfinite(values)):
            bad = int(np.flatnonzero(~np.isfinite(values))[0])
            raise SimulationError(f"{self.label}: {what}: {name} is not finite at point {bad}")
        return values

    def dc(self, source, start_mv, stop_mv, step_mv, what, vectors):
        """Sweep a source from start to stop in millivolts and return the vectors."""
        points = (stop_mv - start_mv) // step_mv + 1
        return self.run_dc(f"dc {source} {start_mv / 1000:.4f} {stop_mv / 1000:.4f} {step_mv / 1000:.4f}",
                           points, what, vectors)

    def index_sweep(self, first, last, what, vectors):
        """Step the index source from first to last."""
        return self.run_dc(f"dc vindex {first} {last} 1", last - first + 1, what, vectors)

    def run_dc(self, text, points, what, vectors):
        # A DC sweep that follows a transient in the same session carries a conductance of about
        # C/dt of the last time step into every point (seen with a linear capacitor on the pad).
        if self.after_transient:
            raise SimulationError(f"{self.label}: {what}: a DC sweep after a transient in the same session is "
                                  f"refused, because ngspice carries the transient's capacitor state into it")
        before = self.ngspice.last_plot
        self.command(text)
        if self.ngspice.last_plot == before:
            raise SimulationError(f"{self.label}: {what}: the sweep made no new plot")
        return {name: self.vector(name, points, what) for name in vectors}

    def run_analysis(self, text, what, vectors):
        """Run an analysis whose point count ngspice chooses, and return its vectors."""
        before = self.ngspice.last_plot
        if text.split()[0].lower() == "tran":
            self.after_transient = True
        self.command(text)
        if self.ngspice.last_plot == before:
            raise SimulationError(f"{self.label}: {what}: the analysis made no new plot")
        plot = self.ngspice.plot(None, self.ngspice.last_plot)
        missing = [name for name in vectors if name not in plot]
        if missing:
            raise SimulationError(f"{self.label}: {what}: ngspice has no vector {', '.join(missing)}")
        points = len(plot[vectors[0]].to_waveform())
        return {name: self.vector(name, points, what) for name in vectors}

    def close(self):
        self.log.close()
