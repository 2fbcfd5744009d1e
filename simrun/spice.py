"""Prepare ngspice decks from the committed benches and run them."""
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LIMITS = ROOT / "signoff/abitone.limits.toml"

LEAVES = ["delay_cell", "replica_bias", "tail_dac", "ptat_bias", "vctrl_monitor", "tap_select", "tap_dummy",
          "pulse_gate", "cml_to_cmos", "pfd", "charge_pump", "loop_filter", "output_buffer", "cml_divider",
          "tspc_stage"]
LEVELS = ["vcdl", "ring", "pulse_generator", "monitor_divider", "reference_divider", "abitone"]

# The tail DAC's VCDL line current goes as BAND_BASE + band in band steps (BAND DAC of tail_dac). The ring's goes
# as about one unit less (RING BAND BASE), so a ring law from this base is a first guess only.
BAND_BASE = 6

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimError(RuntimeError):
    pass


class Corner:
    """Models, supplies and temperature of one corner, from signoff or from the limits file."""

    def __init__(self, name, header, vdd, vcc, temp):
        self.name, self.header, self.vdd, self.vcc, self.temp = name, header, vdd, vcc, temp

    @classmethod
    def from_signoff(cls):
        env = os.environ
        for key in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_TEMP"):
            if not env.get(key):
                raise SimError(f"{key} is not set")
        header = Path(env["SIGNOFF_HEADER"]).read_text()
        return cls(env["SIGNOFF_CORNER"], header, float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VCC"]),
                   float(env["SIGNOFF_TEMP"]))

    @classmethod
    def named(cls, name):
        """A corner of the limits file, with the header that signoff would write for it."""
        table = tomllib.loads(LIMITS.read_text())
        for corner in table["corner"]:
            if corner["name"] == name:
                break
        else:
            raise SimError(f"no corner {name} in {LIMITS}")
        mos = corner["process"]
        res = corner.get("res", "typ")
        cap = corner.get("cap", "typ")
        hbt = corner.get("hbt", "typ")
        lines = [f"* {name}",
                 f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
                 f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
                 f".lib {MODELS}/cornerRES.lib res_{res}",
                 f".lib {MODELS}/cornerCAP.lib cap_{cap}",
                 f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
                 f".lib {MODELS}/cornerDIO.lib dio_{mos}",
                 f".temp {corner['temp']}",
                 f".param vdd={corner['vdd']}",
                 f".param vcc={corner['params']['vcc']}"]
        return cls(name, "\n".join(lines) + "\n", corner["vdd"], corner["params"]["vcc"], corner["temp"])


def without_self_heating(netlist):
    """npn13G2 instances with selft=0 (see doc/design_notes.rst, operating point)."""
    lines = []
    for line in netlist.splitlines():
        if re.match(r"^\s*x", line, re.I) and re.search(r"\bnpn13G2\b", line, re.I):
            line = line.split(";")[0].rstrip() + " selft=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def bits(name, value, width, vdd):
    """A digital code as sources through 1 kOhm, one a bit."""
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0.0
        lines.append(f"V{name}{bit} {name}{bit}_s 0 {level}")
        lines.append(f"R{name}{bit} {name}{bit}_s {name}{bit} 1k")
    return lines


def leaf_netlist(cells=None):
    """The leaf blocks: signoff's netlist when it gives one, else the committed files."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    return "".join((ROOT / "blocks" / f"{cell}.sp").read_text() for cell in (cells or LEAVES))


def mixed_netlist(transistor_blocks):
    """Development only: the named leaves as transistors, every other leaf behavioural."""
    parts = []
    for cell in LEAVES:
        folder = ROOT / "blocks" if cell in transistor_blocks else ROOT / "benches/behavioural"
        parts.append((folder / f"{cell}.sp").read_text())
    return "".join(parts)


def levels_netlist(levels=None):
    return "".join((ROOT / "blocks" / f"{level}.sp").read_text() for level in (levels or LEVELS))


def prepare(run_dir, title, corner, body, netlist, levels=(), stdcells=False):
    """Write a runnable deck: title, corner header, blocks, bench body."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")
    parts = [title, corner.header]
    if stdcells:
        parts.append(f".include {STDCELLS}")
    parts.append(netlist)
    if levels:
        parts.append(levels_netlist(levels))
    parts.append(body)
    deck = run_dir / "deck.sp"
    deck.write_text("\n".join(parts) + "\n.end\n")
    return deck


def prepare_committed(run_dir, deck_path, corner, stdcells=False, params=()):
    """A committed bench deck with its '* MODELS' marker replaced and includes made absolute."""
    text = (ROOT / deck_path).read_text().splitlines()
    if len(text) < 2 or text[1].strip() != "* MODELS":
        raise SimError(f"{deck_path}: the second line must be '* MODELS'")
    header = corner.header + (f".include {STDCELLS}\n" if stdcells else "")
    header += "".join(f".param {param}\n" for param in params)
    out = [text[0], header]
    for line in text[2:]:
        # the corner's supplies win over the deck's defaults
        if re.match(r"^\.param\s+(vdd|vcc)\s*=", line, re.I):
            continue
        match = re.match(r"^\.include\s+(\S+)", line, re.I)
        # project files by their path from the root; the kit's by its own search path
        if match and not os.path.isabs(match.group(1)) and (ROOT / match.group(1)).exists():
            line = f".include {ROOT / match.group(1)}"
        out.append(line)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")
    deck = run_dir / "deck.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck


def run(deck, log_name="ngspice.log"):
    """Run ngspice in batch mode in the deck's folder; fail on any error."""
    deck = Path(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (deck.parent / log_name).write_text(log)
    # gmin and source stepping warnings are normal for npn13G2 above 60 C; only a final failure counts
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*error|fatal|aborted|timestep too small|no simulations run|simulation\(s\) aborted"
                        r"|operating point could not|transient solution failed", line, re.I)]
    if proc.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {deck} (exit {proc.returncode}): {'; '.join(bad[:5])}")
    return log


def figures(log):
    """The 'name = number' lines that a deck printed."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
