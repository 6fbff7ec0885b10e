import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("merge", Path(__file__).parent.parent / "layout/merge.py")
merge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge)

SCHEMATIC = """XMP1 X1 INSENSE TAIL TAIL sg13_lv_pmos w=800u l=0.13u ng=80 m=1
XMP2 X2 VREF TAIL TAIL sg13_lv_pmos w=800u l=0.13u ng=80 m=1
XRL GATE RLD VSS rppd w=0.5e-6 l=34.76e-6 m=1 b=0
XCC INSENSE G1 cap_cmim w=48e-6 l=48e-6 m=1
XRA A B VSS rhigh w=0.5e-6 l=10e-6 m=1 b=0
XRB A B VSS rhigh w=0.5e-6 l=20e-6 m=1 b=0
"""

EXTRACTED = """X0 tail INSENSE x1 tail sg13_lv_pmos w=0.0004 l=0.13u ng=40
X1 x1 INSENSE tail tail sg13_lv_pmos w=0.0004 l=0.13u ng=40
X2 x2 VREF tail tail sg13_lv_pmos w=0.0008 l=0.13u ng=80
X3 rld gate VSS rppd l=16.945u w=0.5u b=1
X4 INSENSE g1 cap_cmim l=48u w=48u
X5 g1 INSENSE cap_cmim l=48u w=48u
X6 a b VSS rhigh l=10u w=0.5u b=0
C0 g1 VSS 1f
"""


def names(text):
    return [line.split()[0] for line in text.split("\n") if line.strip()]


def test_devices_take_their_schematic_names():
    renamed = merge.rename(merge.merge(EXTRACTED), SCHEMATIC)
    got = names(renamed)
    # the two fingers of MP1, drawn either way round, merge into one XMP1
    assert got[:2] == ["XMP1", "XMP2"]
    assert "XRL" in got and "XCC" in got


def test_plates_swapped_or_twins_keep_their_names():
    got = names(merge.rename(merge.merge(EXTRACTED), SCHEMATIC))
    # a capacitor with its plates the other way round is not the schematic's, and two resistors
    # on the same nets can't be told apart, so both keep the extracted names
    assert "X5" in got and "X6" in got and "C0" in got
    assert len(got) == len(set(got))
