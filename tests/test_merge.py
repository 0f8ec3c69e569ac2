# ---------------------------------------------------------------------------
# test_merge.py   parallel devices of an extraction merged
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge

CASE = (ROOT / "tests" / "cases" / "extracted_parallel.spice").read_text()


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# ---------------------------------------------------------------------------
# Grouping
# ---------------------------------------------------------------------------
def test_fingers_in_either_order_merge():
    text, before, after = merge.merged(CASE)
    assert (before, after) == (7, 4)
    fingers = [fields for fields in instances(text) if "l=0.5" in fields and "pd=4.58" in fields]
    assert len(fingers) == 1 and fingers[0][-2:] == ["mult=3", "m=3"]
    assert fingers[0][1:5] == ["out", "in", "VSS", "VSS"]


def test_source_on_the_rail():
    text, _, _ = merge.merged(CASE)
    for fields in instances(text):
        if "fet" in fields[5]:
            assert fields[3] == fields[4] and fields[1] != fields[4]
    fingers = [fields for fields in instances(text) if "mult=3" in fields][0]
    assert "ad=0.58" in fingers and "as=0.29" in fingers and "pd=4.58" in fingers


def test_unequal_area_stays_apart():
    text, _, _ = merge.merged(CASE)
    lone = [fields for fields in instances(text) if "pd=8.58" in fields or "ps=8.58" in fields]
    assert len(lone) == 1 and lone[0][-1] == "m=1"


def test_resistors_and_continuations():
    text, _, _ = merge.merged(CASE)
    resistors = [fields for fields in instances(text) if "sky130_fd_pr__res_high_po_0p35" in fields]
    assert len(resistors) == 2
    assert not any(field.startswith(("m=", "mult=")) for fields in resistors for field in fields)
    pmos = [fields for fields in instances(text) if "sky130_fd_pr__pfet_01v8" in fields]
    assert len(pmos) == 1 and "l=1" in pmos[0] and "w=2" in pmos[0]


def test_capacitors_kept():
    text, _, _ = merge.merged(CASE)
    assert "Cw0 out VSS 1.5e-15" in text and "Cw1 in out 2.5e-16" in text


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("broken", [
    CASE.replace(".ends pair", ""),
    CASE.replace("X0 out in VSS VSS", "X0 out in VSS"),
    CASE.replace("l=20\nX6", "l=\nX6"),
    CASE.replace("X5 bias VSS VSS sky130_fd_pr__res_high_po_0p35 l=20",
                 "X5 bias VSS VSS sky130_fd_pr__res_high_po_0p35 l=20 m=2"),
    CASE.replace(".subckt pair VDD VSS in out bias\n", ""),
    "* nothing\n.subckt empty a b\n.ends\n",
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(merge.NetlistError):
        merge.merged(broken)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])


# ---------------------------------------------------------------------------
# Same circuit in ngspice
# ---------------------------------------------------------------------------
def currents(tmp_path, netlists, models="ngspice"):
    """Supply and bias currents of each named copy of the pair, in one run."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    library = kit / "libs.tech" / models / "sky130.lib.spice"
    if shutil.which("ngspice") is None or not library.is_file():
        pytest.fail("ngspice or the kit's ngspice library is missing")
    copies = []
    for name, netlist in netlists.items():
        (tmp_path / f"{name}.inc").write_text(netlist.replace("pair", name))
        copies.append(f""".include {name}.inc
vout_{name} out_{name} 0 0.9
vbias_{name} bias_{name} 0 1.0
x{name} VDD 0 in out_{name} bias_{name} {name}""")
    deck = tmp_path / "merge.sp"
    deck.write_text(f"""merge test
.lib {library} tt
vdd VDD 0 1.8
vin in  0 1.0
{chr(10).join(copies)}
.control
set num_threads=1
op
print {" ".join(f"i(vout_{name}) i(vbias_{name})" for name in netlists)}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        if line.strip().startswith("i(") and "=" in line:
            key, value = line.split("=")
            values[key.strip()] = float(value)
    assert done.returncode == 0 and len(values) == 2 * len(netlists), done.stdout + done.stderr
    return values


# The benches simulate the combined models, whose res_high_po_0p35 wrapper
# drops an instance multiplier.
@pytest.mark.parametrize("models", ["ngspice", "combined"])
def test_merged_circuit_draws_the_same_current(tmp_path, models):
    values = currents(tmp_path, {"extracted": CASE, "merged": merge.merged(CASE)[0]}, models)
    for node in ("vout", "vbias"):
        before, after = values[f"i({node}_extracted)"], values[f"i({node}_merged)"]
        assert abs(before) > 1e-6
        assert after == pytest.approx(before, rel=1e-6)
