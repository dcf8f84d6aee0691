import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LEVELS = [ROOT / "spice" / name for name in ("rhcam_tile.sp", "rhcam_timing.sp", "rhcam_array.sp", "pemtagcam.sp")]
CELLS = ["rhcam_cell", "rhcam_tcell", "bl_eqwd", "bl_bias", "sl_driver", "search_timing", "ml_precharge",
         "sense_latch", "ref_ladder"]
MACRO_PORTS = ("vdd vss " + " ".join(f"wl{word}" for word in range(17)) + " wen "
               + " ".join(f"wdata{bit}" for bit in range(16)) + " " + " ".join(f"key{bit}" for bit in range(16))
               + " search trim0 trim1 trim2 trim3 " + " ".join(f"match{word}" for word in range(17)))

# The kit's devices are replaced by stubs whose body terminal shows in the expansion, so that the test needs no
# model load. Each stub names its body resistor after the supply that the body must reach.
STUBS = """
.subckt sky130_fd_pr__nfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
rchannel d s 1e6
rbodyvss b 0 1e12
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
rchannel d s 1e6
rbodyvdd b 0 1e12
.ends
.subckt sky130_fd_pr__res_high_po a b body w=0.35 l=1 mult=1
rbody a b 1e3
rbodyvss body 0 1e12
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 top bottom w=1 l=1 mult=1
rplate top bottom 1e12
.ends
"""

BODY = re.compile(r"^\s*\d+\s*:\s*r\.(\S+)\.rbody(vdd|vss)\s+(\S+)\s+0\s", re.MULTILINE)
DEVICE = re.compile(r"^\s*\d+\s*:\s*[a-z]\.\S+\s+(.*)$", re.MULTILINE)


def expand(deck, folder):
    """ngspice's expanded netlist of a deck, with the vdd parameter set as the sign-off sets it."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    path = folder / "expand.sp"
    path.write_text(f"supply test\n.param vdd=1.8\n{STUBS}\n{deck}\n.control\nlisting e\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120)
    listing = done.stdout + done.stderr
    if not re.search(r"^\s*\d+\s*:\s*\.end\s*$", listing, re.MULTILINE):
        pytest.fail(f"ngspice gave no expanded netlist:\n{listing[-2000:]}")
    return listing


def supply_faults(listing, vdd, vss):
    """Node names in braces, and device bodies that reach a node other than the supply they need."""
    faults = []
    for line in DEVICE.findall(listing):
        if "{" in line or "}" in line:
            faults.append(f"node in braces: {line.strip()}")
    bodies = BODY.findall(listing)
    if not bodies:
        faults.append("no device body in the expansion")
    for device, supply, node in bodies:
        want = vdd if supply == "vdd" else vss
        if node != want:
            faults.append(f"{device} has its body on {node}, not {want}")
    return faults


def macro_deck():
    missing = [cell for cell in CELLS if not (ROOT / "build" / "xschem" / f"{cell}.spice").exists()]
    if missing:
        pytest.fail(f"no netlist for {', '.join(missing)}; run make netlists")
    includes = [*(ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS), *LEVELS]
    lines = [f".include {path}" for path in includes]
    lines.append(f"xmacro {MACRO_PORTS.replace('vdd vss', 'supply ground', 1)} pemtagcam")
    lines.append("vsupply supply 0 1.8")
    return "\n".join(lines)


def test_every_device_of_the_macro_reaches_its_supply(tmp_path):
    listing = expand(macro_deck(), tmp_path)
    faults = supply_faults(listing, "supply", "ground")
    assert not faults, "\n".join(faults[:10])
    assert len(BODY.findall(listing)) > 5000


def test_a_supply_at_the_hundredth_node_is_found(tmp_path):
    listing = expand((CASES / "supply_at_hundredth_node.sp").read_text(), tmp_path)
    faults = supply_faults(listing, "supply", "ground")
    assert any("braces" in fault for fault in faults)
    assert any("body on" in fault for fault in faults)


def test_a_body_on_a_signal_is_found():
    listing = "  12 : r.xm.xa.rbodyvdd xm.n5 0 1e12\n  13 : r.xm.xb.rbodyvss ground 0 1e12\n  20 : .end\n"
    assert supply_faults(listing, "supply", "ground") == ["xm.xa has its body on xm.n5, not supply"]


def test_a_listing_without_devices_fails():
    assert supply_faults("  1 : title\n  2 : .end\n", "supply", "ground") == ["no device body in the expansion"]
