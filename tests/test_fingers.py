import os
import subprocess

import pytest

from inis_dual import fingers

CASES = os.path.join(os.path.dirname(__file__), "cases")
MAGIC = os.path.join(CASES, "fingers_magic.spice")
SCHEMATIC = os.path.join(CASES, "fingers_schematic.spice")


def merged_devices(text):
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and len(words) > 5 and words[5].startswith("sg13_lv"):
            sizes = dict(word.split("=") for word in words[6:])
            devices[words[0]] = (words[1:6], {name: float(value) if name != "pre_layout" else value
                                              for name, value in sizes.items()})
    return devices


@pytest.fixture
def merged():
    with open(MAGIC) as handle:
        return fingers.merge(handle.read(), "top", ["xamp"])


def test_block_instances_reads_includes_and_continuations():
    assert fingers.block_instances(SCHEMATIC, "top") == ["xamp"]


def test_three_fingers_in_both_orientations_known_answer(merged):
    text, count, groups = merged
    assert (count, groups) == (9, 6)
    nets, sizes = merged_devices(text)["xamp_m1"]
    assert nets == ["out", "bias", "xamp_mid", "vss", "sg13_lv_nmos"]
    assert sizes["m"] == 3 and sizes["w"] == pytest.approx(10e-6) and sizes["l"] == pytest.approx(0.5e-6)
    # areas and perimeters on the net where each finger has them, per copy
    assert sizes["ad"] == pytest.approx(1.9e-12, rel=1e-6)
    assert sizes["as"] == pytest.approx((3.4 + 3.4 + 1.9) / 3 * 1e-12, rel=1e-6)
    assert sizes["pd"] == pytest.approx(10.38e-6, rel=1e-6)
    assert sizes["ps"] == pytest.approx((20.68 + 20.68 + 10.38) / 3 * 1e-6, rel=1e-6)
    assert sizes["pre_layout"] == "0"


def test_fingers_that_differ_stay_apart(merged):
    devices = merged_devices(merged[0])
    # bulk, gate and width differ among X3 to X6
    assert [devices[f"xamp_m{k}"][1]["m"] for k in (2, 3, 4, 5)] == [1, 1, 1, 1]
    assert devices["xamp_m3"][0][3] == "vdd"
    assert devices["xamp_m4"][0][1] == "vdd"
    assert devices["xamp_m5"][1]["w"] == pytest.approx(4e-6)
    # on ports only: no sub-block name
    assert devices["xm1"][0][:4] == ["out", "in", "vdd", "vdd"] and devices["xm1"][1]["m"] == 2


def test_capacitors_and_ports_kept(merged):
    lines = merged[0].splitlines()
    assert lines[0] == ".subckt top in out bias vdd vss"
    assert lines[-1] == ".ends top"
    for line in ("X9 out vss cap_cmim l=22.3u w=22.3u", "Cw0 out xamp_mid 1.5e-15", "Cw1 in vss 2.25e-16"):
        assert line in lines


def test_capacitor_takes_the_schematic_name_by_plates_and_size():
    capacitors = fingers.schematic_capacitors(SCHEMATIC, "top")
    assert capacitors == {("out", "vss", 22300, 22300): ["xcout"]}
    text = (".subckt top out vss\nX1 out vss cap_cmim l=22.3u w=22.3u\nX2 out vss cap_cmim l=22.3u w=22.3u\n"
            "X3 vss out cap_cmim l=22.3u w=22.3u\nX4 out vss cap_cmim l=20u w=22.3u\n.ends top\n")
    lines = fingers.merge(text, "top", [], capacitors)[0].splitlines()
    # one schematic unit: the first match takes its name; swapped plates or another size keep Magic's
    assert lines[1:5] == ["xcout out vss cap_cmim l=22.3u w=22.3u", "X2 out vss cap_cmim l=22.3u w=22.3u",
                          "X3 vss out cap_cmim l=22.3u w=22.3u", "X4 out vss cap_cmim l=20u w=22.3u"]


def test_device_on_two_blocks_fails():
    text = ".subckt top a\nX0 xa_n g xb_n vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n.ends top\n"
    with pytest.raises(fingers.NetlistError, match="xa, xb"):
        fingers.merge(text, "top", ["xa", "xb"])


@pytest.mark.parametrize("line, message", [
    ("X0 d g s b sg13_lv_nmos ad=1q pd=1u as=1p ps=1u w=1u l=1u", "not a number"),
    ("X0 d g s b sg13_lv_nmos pd=1u as=1p ps=1u w=1u l=1u", "no ad"),
    ("X0 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=2", "multiple device"),
    ("X0 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=0 l=1u", "positive"),
    ("X0 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u junk", "name=value"),
    ("X0 d g s b sg13_lv_nfet ad=1p pd=1u as=1p ps=1u w=1u l=1u", "unknown kit device"),
])
def test_garbled_device_fails(line, message):
    with pytest.raises(fingers.NetlistError, match=message):
        fingers.merge(f".subckt top d g s b\n{line}\n.ends top\n", "top")


def test_missing_or_open_subckt_fails():
    with pytest.raises(fingers.NetlistError, match="no subcircuit"):
        fingers.merge(".subckt other a\n.ends other\n", "top")
    with pytest.raises(fingers.NetlistError, match="no .ends"):
        fingers.merge(".subckt top a\nCw0 a 0 1f\n", "top")


def test_main_writes_and_fails_on_missing_file(tmp_path, capsys):
    target = tmp_path / "out" / "top.spice"
    assert fingers.main([SCHEMATIC, "top", MAGIC, str(target)]) == 0
    assert "9 fingers as 6 devices" in capsys.readouterr().out
    assert target.read_text().splitlines()[2] == ".subckt top in out bias vdd vss"
    assert fingers.main([SCHEMATIC, "top", str(tmp_path / "none.spice"), str(target)]) == 1
    assert fingers.main([SCHEMATIC, "top"]) == 2


def admittances(tmp_path, instances):
    """Gate and drain admittance at 1 MHz of the devices in the kit's models at tt."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice")
    deck = ["finger test", f".lib {models}/models/cornerMOSlv.lib mos_tt",
            "vg g 0 0.71 ac 1", "vd d 0 0.6", "vs s 0 0.3", *instances,
            ".control", "ac lin 1 1meg 1meg", "print imag(i(vg)) imag(i(vd))", ".endc", ".end"]
    (tmp_path / "t.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(open(os.path.join(models, ".spiceinit")).read())
    run = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=120)
    values = {}
    for line in run.stdout.splitlines():
        if line.startswith("imag(i(v"):
            values[line.split("=")[0].strip()] = float(line.split("=")[1])
    assert len(values) == 2, run.stdout + run.stderr
    return values["imag(i(vg))"], values["imag(i(vd))"]


def test_merged_device_equals_its_fingers_in_ngspice(tmp_path):
    fingers_lines = []
    for k in range(10):
        ends = ("d", "s") if k % 2 else ("s", "d")
        areas = "ad=1.9p pd=10.38u as=3.4p ps=20.68u" if k % 2 else "ad=3.4p pd=20.68u as=1.9p ps=10.38u"
        fingers_lines.append(f"X{k} {ends[0]} g {ends[1]} 0 sg13_lv_nmos {areas} w=10u l=0.5u pre_layout=0")
    text, _, groups = fingers.merge(".subckt top d g s\n" + "\n".join(fingers_lines) + "\n.ends top\n", "top")
    assert groups == 1
    merged = [line for line in text.splitlines() if line.startswith("xm")]
    for name in "abc":
        (tmp_path / name).mkdir()
    separate = admittances(tmp_path / "a", fingers_lines)
    one = admittances(tmp_path / "b", merged)
    assert one[0] == pytest.approx(separate[0], rel=1e-4)
    assert one[1] == pytest.approx(separate[1], rel=1e-4)
    # the same group as one device with ng = 10 loses the outer fringe of nine fingers
    ng = admittances(tmp_path / "c", ["X0 d g s 0 sg13_lv_nmos w=100u l=0.5u ng=10 ad=19p as=34p "
                                      "pd=103.8u ps=206.8u pre_layout=0"])
    assert abs(ng[0] / separate[0] - 1) > 0.05
