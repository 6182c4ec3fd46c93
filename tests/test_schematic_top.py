"""Short tests of benches/lib/make_schematic_top.py: the IP with stage 1 as schematic, renamed."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_schematic_top", ROOT / "benches/lib/make_schematic_top.py")
make_schematic_top = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_schematic_top)

TOP = """* a top
.include stage1.spice
.include stage2.spice
.subckt colamp inp inn outp outn ck ckb vdd vss
xs1 inp inn o1p o1n p1 p1b vbp vdd vss stage1
xs2 o1p o1n outp outn p2 p2b vbp vdd vss stage2
.ends colamp
"""


def test_top_renamed_with_its_stage1_instance_and_no_includes():
    copy = make_schematic_top.renamed("colamp", TOP, uses=("stage1",)).splitlines()
    assert copy == ["* a top",
                    ".subckt colampsch inp inn outp outn ck ckb vdd vss",
                    "xs1 inp inn o1p o1n p1 p1b vbp vdd vss stage1sch",
                    "xs2 o1p o1n outp outn p2 p2b vbp vdd vss stage2",
                    ".ends colampsch"]


@pytest.mark.parametrize("drop", [".subckt", ".ends", "xs1"])
def test_a_top_without_its_line_fails(drop):
    text = "\n".join(line for line in TOP.splitlines() if not line.startswith(drop))
    with pytest.raises(make_schematic_top.CopyError):
        make_schematic_top.renamed("colamp", text, uses=("stage1",))


def test_a_second_stage1_instance_fails():
    text = TOP.replace("xs2 o1p", "xs9 inp inn o9p o9n p1 p1b vbp vdd vss stage1\nxs2 o1p")
    with pytest.raises(make_schematic_top.CopyError):
        make_schematic_top.renamed("colamp", text, uses=("stage1",))


def test_the_real_files_copy(tmp_path):
    out = tmp_path / "sch.spice"
    assert make_schematic_top.main(["make_schematic_top.py", str(out)]) == 0
    text = out.read_text()
    assert text.count(".subckt stage1sch ") == 1 and text.count(".subckt colampsch ") == 1
    assert " stage1sch\n" in text and ".include" not in text
