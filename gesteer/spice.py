"""ngspice runs with the kit's models."""
import os
import re
import subprocess
from pathlib import Path

from . import tech

# model sections of each corner, as the specification's corners name them
SECTIONS = {
    "tt": {"hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ", "mos": "mos_tt"},
    "ss": {"hbt": "hbt_wcs", "res": "res_wcs", "cap": "cap_wcs", "mos": "mos_ss"},
}
CORNER_TEMP = {"tt": 25, "ss": 125}
CORNER_VCC = {"tt": 2.5, "ss": 2.375}

TIMEOUT_S = 600

# lines of ngspice's output that void a run
FATAL = re.compile(r"^\s*(error|fatal|.*simulation\(s\) aborted|.*no such vector|"
                   r".*could not find a valid modelname|.*unknown subckt|.*timestep too small|"
                   r".*is not available or has zero length)",
                   re.I | re.M)


class SpiceError(RuntimeError):
    pass


def models(corner: str) -> str:
    """The .lib lines of a corner's kit models."""
    if corner not in SECTIONS:
        raise SpiceError(f"unknown corner {corner!r}: tt or ss")
    folder = tech.pdk_root() / "libs.tech" / "ngspice" / "models"
    section = SECTIONS[corner]
    return "\n".join([
        f".lib {folder}/cornerHBT.lib {section['hbt']}",
        f".lib {folder}/cornerRES.lib {section['res']}",
        f".lib {folder}/cornerCAP.lib {section['cap']}",
        f".lib {folder}/cornerMOSlv.lib {section['mos']}",
    ])


def as_subcircuit_calls(netlist: str) -> str:
    """Write MOS cards as X calls: the kit's ngspice models define sg13_lv_nmos as a subcircuit."""
    return re.sub(r"^M(\S+) ", r"XM\1 ", netlist, flags=re.M)


class Runner:
    """ngspice in batch mode, one thread a run, in one folder of its own; counts its runs."""

    def __init__(self, folder: Path, timeout: float = TIMEOUT_S):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.timeout = timeout
        self.runs = 0
        init = tech.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
        # Hold every run to one thread, because ngspice's default spreads a run over the cores.
        (self.folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")

    def run(self, name: str, deck: str) -> str:
        """Run one deck; return its output. A failed, voided or timed-out run raises."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(tech.pdk_root().parent),
                   OMP_NUM_THREADS="1")
        self.runs += 1
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=env,
                                  capture_output=True, text=True, timeout=self.timeout)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{name}: ngspice ran past {self.timeout:.0f} s") from None
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None
        output = done.stdout + done.stderr
        (self.folder / f"{name}.out").write_text(output)
        if done.returncode != 0:
            raise SpiceError(f"{name}: ngspice exited {done.returncode}: {_tail(output)}")
        fatal = FATAL.search(output)
        if fatal:
            raise SpiceError(f"{name}: {fatal.group(0).strip()}")
        return output


def _tail(text: str, lines: int = 5) -> str:
    return " | ".join(text.strip().splitlines()[-lines:])
