import pytest

from metia import headroom_bench
from metia.measure import MeasureError

SCHEMATIC = """.subckt metia_tia_core vdd vss inp inn outp outn vcm vcmfb range ib
XM1 outp inp sp vss sg13_lv_nmos w=120u l=0.5u ng=12 m=1
XM0p sp ib vss vss sg13_lv_nmos w=240u l=4u ng=12 m=1
XM0n sn ib vss vss sg13_lv_nmos w=240u l=4u ng=12 m=1
XMb ib ib vss vss sg13_lv_nmos w=16u l=4u ng=1 m=1
XM3 outp vcmfb vdd vdd sg13_lv_pmos w=320u l=0.8u ng=16 m=1
XM4 outn vcmfb vdd vdd sg13_lv_pmos w=320u l=0.8u ng=16 m=1
.ends
"""

# extracted fingers, some with drain and source swapped
EXTRACTED = """* metia_tia_core, extracted by Magic
.subckt metia_tia_core vdd vss inp inn outp outn vcm vcmfb range ib
X0 vdd vcmfb outp vdd sg13_lv_pmos ad=3.8p w=20u l=0.8u
X1 outp vcmfb vdd vdd sg13_lv_pmos ad=3.8p w=20u l=0.8u
X7 outn vcmfb vdd vdd sg13_lv_pmos ad=3.8p w=20u l=0.8u
X15 sp ib vss vss sg13_lv_nmos ad=1p w=20u l=4u
X16 vss ib sn vss sg13_lv_nmos ad=1p w=20u l=4u
X185 vss ib ib vss sg13_lv_nmos ad=5p w=16u l=4u
X25 sp rangeb sn vss sg13_lv_nmos ad=1p w=10u l=0.13u
.ends
"""


def log_for(devices, values):
    """An ngspice log with one V_DS and V_DSAT a device and case; values maps (case, instance) to the pair."""
    lines = ["Circuit: metia headroom"]
    for label, current in headroom_bench.CASES:
        lines.append(f"CASE {label} {current:g}")
        for group, per_signal in devices.items():
            model = headroom_bench.GROUPS[group][0]
            for instances in per_signal.values():
                for instance in instances:
                    vds, vdss = values.get(((label, current), instance), (0.4, 0.2))
                    lines.append(f"{headroom_bench.parameter(instance, model, 'vds')} = {vds:e}")
                    lines.append(f"{headroom_bench.parameter(instance, model, 'vdss')} = {vdss:e}")
    return "\n".join(lines)


def test_schematic_devices_are_found_by_their_connections():
    devices = headroom_bench.core_devices(SCHEMATIC)
    assert devices == {"tail": {"sp": ["xm0p"], "sn": ["xm0n"]}, "load": {"outp": ["xm3"], "outn": ["xm4"]}}


def test_extracted_fingers_are_found_either_way_round():
    devices = headroom_bench.core_devices(EXTRACTED)
    assert devices["load"] == {"outp": ["x0", "x1"], "outn": ["x7"]}
    assert devices["tail"] == {"sp": ["x15"], "sn": ["x16"]}


def test_a_side_without_its_device_fails():
    with pytest.raises(MeasureError, match="no load device"):
        headroom_bench.core_devices(SCHEMATIC.replace("XM4 outn vcmfb", "XM4 outn vbias"))
    with pytest.raises(MeasureError, match="not found"):
        headroom_bench.core_devices(".subckt metia_bias vdd vss\n.ends\n")


def test_control_block_runs_every_case_and_device():
    devices = headroom_bench.core_devices(SCHEMATIC)
    text = headroom_bench.control(devices)
    assert text.count("\nop\n") == len(headroom_bench.CASES)
    assert "alterparam ipeak=0.0001" in text and "alterparam ipeak=1e-05" in text
    assert "@n.xdut.xcore.xm3.nsg13_lv_pmos[vdss]" in text


def test_known_margins_with_the_worst_in_either_order():
    devices = headroom_bench.core_devices(SCHEMATIC)
    peak_over, peak_sens = ("over", 100e-6), ("sens", 10e-6)
    rest_sens = ("sens", 0.0)
    values = {
        (peak_over, "xm0p"): (0.150, 0.138),   # 12 mV
        (peak_sens, "xm0n"): (0.200, 0.195),   # 5 mV, the worst tail
        (rest_sens, "xm4"): (0.300, 0.190),    # 110 mV, the worst load at rest
        (peak_sens, "xm3"): (0.210, 0.190),    # 20 mV, the worst load at a peak
    }
    figures = headroom_bench.margins(log_for(devices, values), devices)
    assert figures["tail_margin_mv"] == pytest.approx(5.0)
    assert figures["load_rest_margin_mv"] == pytest.approx(110.0)
    assert figures["load_peak_margin_mv"] == pytest.approx(20.0)

    swapped = {(case, {"xm0p": "xm0n", "xm0n": "xm0p", "xm3": "xm4", "xm4": "xm3"}[name]): pair
               for (case, name), pair in values.items()}
    assert headroom_bench.margins(log_for(devices, swapped), devices) == figures


def test_a_device_in_triode_reads_negative():
    devices = headroom_bench.core_devices(SCHEMATIC)
    values = {(("over", 100e-6), "xm0p"): (0.120, 0.140)}
    assert headroom_bench.margins(log_for(devices, values), devices)["tail_margin_mv"] == pytest.approx(-20.0)


def test_missing_case_or_value_fails():
    devices = headroom_bench.core_devices(SCHEMATIC)
    log = log_for(devices, {})
    with pytest.raises(MeasureError, match="cases"):
        headroom_bench.margins(log.replace("CASE sens 1e-05", "CASE sens 2e-05"), devices)
    dropped = "\n".join(line for line in log.splitlines() if "xm3.nsg13_lv_pmos[vdss]" not in line)
    with pytest.raises(MeasureError, match="xm3"):
        headroom_bench.margins(dropped, devices)
    with pytest.raises(MeasureError, match="cases"):
        headroom_bench.margins("", devices)


def test_garbled_value_fails():
    devices = headroom_bench.core_devices(SCHEMATIC)
    log = log_for(devices, {}).replace("= 4.000000e-01", "= 4.0e-0x", 1)
    with pytest.raises(MeasureError, match="unreadable"):
        headroom_bench.margins(log, devices)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    assert headroom_bench.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
