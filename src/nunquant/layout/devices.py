import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

OPTIONS = "topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 guard 0 doports 0"


@dataclass(frozen=True, order=True)
class Size:
    kind: str
    width: float
    length: float
    fingers: int

    @property
    def finger_width(self):
        return round(self.width / self.fingers, 3)

    def cell_name(self, prefix):
        width = round(self.finger_width * 1000)
        length = round(self.length * 1000)
        return f"{prefix}_{self.kind}_w{width}_l{length}_f{self.fingers}"


def magic_command():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    rcfile = kit / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def generate(sizes, prefix, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on the path")

    names = {}
    lines = []
    for size in sorted(set(sizes)):
        name = size.cell_name(prefix)
        names[size] = name
        lines += [
            f"load {name}",
            "box 0 0 0 0",
            f"magic::gencell sg13g2::{MODELS[size.kind]} {name}_core "
            f"w {size.finger_width} l {size.length} nf {size.fingers} {OPTIONS}",
        ]

    # one holder cell so that a single gds write carries every device
    holder = f"{prefix}_devices"
    lines += [f"load {holder}"]
    for index, name in enumerate(names.values()):
        lines += [f"box {index * 20}um 0 {index * 20}um 0", f"getcell {name}"]
    lines += ["gds write devices.gds", "quit -noprompt"]
    (folder / "devices.tcl").write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(
        magic_command() + ["devices.tcl"],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=300,
    )
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    gds = folder / "devices.gds"
    if result.returncode != 0 or not gds.exists():
        raise RuntimeError(f"magic failed, see {folder / 'magic.log'}")
    return gds, names
