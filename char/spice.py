# ============================================================================
# spice.py   ngspice runs of benches outside signoff
# ============================================================================

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float

    @property
    def models(self):
        return f"mos_{self.process}"


TT = Corner("tt", "tt", 1.2, 25)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def header(corner, includes):
    lines = [f".lib cornerMOSlv.lib mos_{corner.process}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}",
             ".option seed=1"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(lines) + "\n"


def bench_deck(text, includes, corner=TT):
    """A bench deck made runnable: models, corner and cells go in under its title line."""
    title, newline, body = text.partition("\n")
    if not newline or not title.strip() or title.lstrip().startswith("."):
        raise SpiceError("a bench deck must begin with a title line")
    return f"{title}\n{header(corner, includes)}{body}"


def environment():
    """The kit's .spiceinit, to be copied beside a deck, and the environment for ngspice."""
    spiceinit = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    if not spiceinit.is_file():
        raise SpiceError(f"missing {spiceinit}")

    # The machine's own PDK setting may name another kit, so it is always set here.
    return spiceinit, dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=KIT)


def run(deck, work, name="run"):
    """Runs one deck in batch mode in work/ and returns ngspice's output."""
    spiceinit, variables = environment()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, work / ".spiceinit")
    (work / f"{name}.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, env=variables,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = work / f"{name}.log"
    log.write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise SpiceError(f"ngspice failed on {name}.sp, see {log}")
    return output
