"""ngspice runs of the command benches."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from lysdelta.measure import MeasureError

FAILURE = re.compile(r"^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted)", re.M)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench through signoff")
    return value


def prepare(workdir):
    """Make a run folder with the kit's ngspice start-up file."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, workdir / ".spiceinit")
    os.environ.setdefault("PDK", "ihp-sg13g2")
    return workdir


class Run:
    """One ngspice process on a deck written into its run folder."""

    def __init__(self, deck, workdir, name):
        self.path = Path(workdir) / name
        self.path.write_text(deck)
        self.log = self.path.with_suffix(".log")
        self.handle = self.log.open("w")
        self.process = subprocess.Popen(["ngspice", "-b", self.path.name], cwd=self.path.parent,
                                        stdout=self.handle, stderr=subprocess.STDOUT, text=True)

    def wait(self):
        """Wait for the run and return its output, or raise if ngspice failed."""
        code = self.process.wait()
        self.handle.close()
        output = self.log.read_text()
        if code != 0 or FAILURE.search(output):
            raise MeasureError(f"ngspice failed on {self.path}, see {self.log.name}")
        return output

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.handle.close()


def ngspice(deck, workdir, name):
    """Run one deck to its end and return ngspice's output."""
    return Run(deck, workdir, name).wait()
