from pathlib import Path

import pytest

from fromb import devicerange

ROOT = Path(__file__).resolve().parent.parent

SMALL = """* two subcircuits, one device of each kind out of range
.subckt first a b vdd vss
xgood a b vss vss sg13_hv_nmos w=20u l=0.45u ng=2 m=1
xwide a b vdd vdd sg13_hv_pmos w=12u l=0.45u ng=1 m=1
xshort a b vss vss sg13_hv_nmos w=1u l=0.40u ng=1 m=1
.ends
.subckt second a b vdd vss
xlong a b vdd vdd sg13_hv_pmos w=0.5u
+ l=20u ng=1 m=1
xlv a b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xnarrow a b vss vss sg13_hv_nmos w=0.5u l=1u ng=2 m=1
xsub a b vdd vss first
.ends
"""


def test_each_kind_of_excess_is_found():
    found = devicerange.outside(SMALL)
    names = [line.split()[2] for line in found]
    assert names == ["xwide", "xshort", "xlong", "xnarrow"]
    assert "width a finger 12 um" in found[0]
    assert "length 0.4 um" in found[1]
    assert "length 20 um" in found[2]
    assert "width a finger 0.25 um" in found[3]


def test_edges_of_the_range_pass():
    text = ("xa a b c d sg13_hv_nmos w=10u l=10u ng=1\n"
            "xb a b c d sg13_hv_pmos w=0.3u l=0.4u ng=1\n"
            "xc a b c d sg13_lv_pmos w=0.15u l=0.13u\n")
    assert devicerange.outside(text) == []


def test_a_garbled_size_fails():
    with pytest.raises(devicerange.NetlistError):
        devicerange.outside("xa a b c d sg13_hv_nmos w=wide l=1u ng=1\n")
    with pytest.raises(devicerange.NetlistError):
        devicerange.outside("xa a b c d sg13_hv_nmos l=1u ng=1\n")
    with pytest.raises(devicerange.NetlistError):
        devicerange.outside("xa a b c d sg13_hv_nmos w=2u l=1u ng=1.5\n")


def product_netlists():
    cells = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))
    built = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in cells]
    missing = [path for path in built if not path.is_file()]
    assert not missing, f"netlists not built (make netlists): {[path.name for path in missing]}"
    extracted = ROOT / "build" / "extracted" / "fromb_int1_core_merged.spice"
    assert extracted.is_file(), "merged extraction not built (make extract)"
    written = sorted((ROOT / "benches").glob("*.sp*")) + sorted((ROOT / "spice").glob("*.spice"))
    return built + [extracted] + written


def test_every_product_device_lies_in_its_model_range():
    netlists = product_netlists()
    found = [f"{path.relative_to(ROOT)}: {line}" for path in netlists
             for line in devicerange.outside(path.read_text())]
    assert found == []
    assert sum(len(devicerange.kit_devices(path.read_text())) for path in netlists) > 100
