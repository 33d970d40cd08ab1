import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
GENERATOR = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTH = {"nmos": 0.45, "pmos": 0.40}  # Gat.a3, Gat.a4
WIDTH_MIN = 0.30
WIDTH_MAX = 4.00
WIDTH_GRID = 0.05


class DeviceError(ValueError):
    pass


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


@dataclass(frozen=True)
class DeviceSpec:
    kind: str
    w: float  # width of one finger, um
    nf: int = 1
    gate: str = "top"  # side of the gate contacts
    split: bool = False  # each finger keeps its own gate, so the fingers form a series chain

    @property
    def l(self):
        return LENGTH[self.kind]

    @property
    def cell(self):
        width = f"{self.w:.2f}".replace(".", "p")
        chain = "_split" if self.split else ""
        return f"{GENERATOR[self.kind]}_w{width}_nf{self.nf}_{self.gate}{chain}"

    def check(self):
        if self.kind not in GENERATOR:
            raise DeviceError(f"unknown device kind {self.kind!r}")
        if self.gate not in ("top", "bottom"):
            raise DeviceError(f"gate contacts go top or bottom, not {self.gate!r}")
        if not on_grid(self.w, WIDTH_GRID):
            raise DeviceError(f"width {self.w} um is off the {WIDTH_GRID} um grid")
        if self.w < WIDTH_MIN - 1e-9 or self.w > WIDTH_MAX + 1e-9:
            raise DeviceError(f"width {self.w} um is outside {WIDTH_MIN} to {WIDTH_MAX} um")
        if self.nf < 1:
            raise DeviceError(f"finger count {self.nf} is below 1")


def magic_tcl(specs, out_dir, kit=KIT):
    """Tcl for magic -dnull that draws each device with the kit's generator and writes it as GDS."""
    if kit != KIT:
        raise DeviceError(f"kit {kit!r} is not supported, only {KIT}")
    for spec in specs:
        spec.check()
    lines = ["# written by besize.devices", ""]
    for spec in sorted(set(specs), key=lambda s: s.cell):
        topc, botc = (1, 0) if spec.gate == "top" else (0, 1)
        params = (f"w {spec.w:.2f} l {spec.l:.2f} nf {spec.nf} m 1 topc {topc} botc {botc} "
                  f"viasrc 0 viadrn 0 viagate 0 conn_gates {1 if spec.nf > 1 and not spec.split else 0} guard 0")
        lines += [
            f"cellname create {spec.cell}",
            f"load {spec.cell}",
            "box 0 0 0 0",
            f"set params [dict merge [sg13g2::{GENERATOR[spec.kind]}_defaults] {{{params}}}]",
            f"sg13g2::{GENERATOR[spec.kind]}_draw $params",
            f"gds write {{{Path(out_dir) / (spec.cell + '.gds')}}}",
            "",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def magicrc(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise DeviceError(f"missing kit file {path}")
    return path


def generate(specs, out_dir, kit=KIT):
    """Draw every device that is not drawn yet; returns {spec: gds path}."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    wanted = {spec: out_dir / f"{spec.cell}.gds" for spec in set(specs)}
    missing = [spec for spec, path in wanted.items() if not path.is_file()]
    if missing:
        if shutil.which("magic") is None:
            raise DeviceError("magic is not on PATH")
        script = out_dir / f"draw_{os.getpid()}.tcl"
        script.write_text(magic_tcl(missing, out_dir, kit))
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(kit)), str(script)],
            cwd=out_dir, capture_output=True, text=True, timeout=300)
        (out_dir / f"draw_{os.getpid()}.log").write_text(result.stdout + result.stderr)
        bad = [spec.cell for spec in missing if not wanted[spec].is_file()]
        if result.returncode != 0 or bad:
            raise DeviceError(f"magic did not draw {', '.join(bad) or 'the devices'}; see {script}")
    return wanted
