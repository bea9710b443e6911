"""Running ngspice on the SG13G2 kit models, one thread, for the sizing sweeps."""

import os
import subprocess
import tempfile

CORNERS = {
    "typical": {"mos": "tt", "res": "typ", "cap": "typ", "temp": 27, "vdd": 1.2, "vh": 3.3, "vbat": 3.3},
    "slow_cold": {"mos": "ss", "res": "wcs", "cap": "wcs", "temp": -40, "vdd": 1.08, "vh": 3.0, "vbat": 3.0},
    "fast_hot": {"mos": "ff", "res": "bcs", "cap": "bcs", "temp": 85, "vdd": 1.32, "vh": 3.6, "vbat": 3.6},
}

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class KitError(RuntimeError):
    """The kit or the simulator is missing, or a run failed."""


def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    kit = os.path.join(root, "ihp-sg13g2")
    if not root or not os.path.isdir(kit):
        raise KitError(f"ihp-sg13g2 not found under PDK_ROOT={root!r}")
    return kit


def header(corner):
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}")
    c = CORNERS[corner]
    models = os.path.join(kit_root(), "libs.tech", "ngspice", "models")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{c['mos']}",
        f".lib {models}/cornerMOShv.lib mos_{c['mos']}",
        f".lib {models}/cornerRES.lib res_{c['res']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']} vh={c['vh']} vbat={c['vbat']}",
    ])


def spiceinit(source=None):
    osdi = os.path.join(kit_root(), "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    if source:
        lines.append(f"setcs sourcepath = ( $sourcepath '{source}' )")
    lines += [f"osdi {os.path.join(osdi, name)}" for name in OSDI]
    return "\n".join(lines) + "\n"


def run(deck, outputs, timeout=600, source=None):
    """Run deck in a fresh folder; return {name: text} of the files it wrote, and "log"."""
    with tempfile.TemporaryDirectory(prefix="sizing_") as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit(source))
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(deck)
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                  text=True, timeout=timeout)
        except FileNotFoundError as error:
            raise KitError("ngspice is not installed") from error
        except subprocess.TimeoutExpired as error:
            raise KitError(f"ngspice ran over {timeout} s") from error
        if done.returncode != 0:
            raise KitError(f"ngspice failed ({done.returncode}): {done.stdout[-800:]}{done.stderr[-800:]}")
        texts = {"log": done.stdout}
        for name in outputs:
            path = os.path.join(folder, name)
            if not os.path.exists(path):
                raise KitError(f"ngspice wrote no {name}: {done.stdout[-800:]}")
            with open(path) as handle:
                texts[name] = handle.read()
        return texts
