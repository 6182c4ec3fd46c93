"""Short tests of benches/lib/make_loopprobe.py: the stability bench's probe copies of the stages."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_loopprobe", ROOT / "benches/lib/make_loopprobe.py")
make_loopprobe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_loopprobe)

STAGE = """* a stage
.subckt stage9 inp inn outp outn s sb se seb a ab vbp vdd vss
xshp inp bp s sb vdd vss bootsw
xamp gn gp outp outn vbp cmc vdd vss invamp
xcm outp outn cmc vdd vss cmfb
xazp outp gp se seb vdd vss bootsw
.ends stage9
"""


def test_copy_changes_only_the_probe_lines():
    copy = make_loopprobe.probe_copy("stage9", STAGE).splitlines()
    assert copy[1] == ".subckt stage9lp inp inn outp outn s sb se seb a ab vbp vdd vss aop aon cmca cmcc"
    assert "xamp gn gp aop aon vbp cmca vdd vss invamp" in copy
    assert "xcm outp outn cmcc vdd vss cmfb" in copy
    assert copy[-1] == ".ends stage9lp"
    # every other line is the stage's own, in order
    kept = [line for line in copy if not line.startswith(("* (probe copy)", ".subckt", ".ends", "xamp", "xcm"))]
    assert kept == ["* a stage", "xshp inp bp s sb vdd vss bootsw", "xazp outp gp se seb vdd vss bootsw"]


@pytest.mark.parametrize("drop", ["xamp", "xcm", ".ends"])
def test_a_stage_without_its_line_fails(drop):
    text = "\n".join(line for line in STAGE.splitlines() if not line.startswith(drop))
    with pytest.raises(make_loopprobe.CopyError):
        make_loopprobe.probe_copy("stage9", text)


def test_a_second_op_amp_line_fails():
    text = STAGE.replace("xcm outp", "xamp gn gp outp outn vbp cmc vdd vss invamp\nxcm outp")
    with pytest.raises(make_loopprobe.CopyError):
        make_loopprobe.probe_copy("stage9", text)


def test_the_real_stages_copy(tmp_path):
    out = tmp_path / "lp.spice"
    assert make_loopprobe.main(["make_loopprobe.py", str(out)]) == 0
    text = out.read_text()
    for name in ("stage1lp", "stage2lp", "stage3lp"):
        assert f".subckt {name} " in text and f".ends {name}" in text
