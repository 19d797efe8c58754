# ============================================================================
# test_merge.py   finger merging on hand-written extracted netlists
# ============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from montane import merge
from montane.merge import MergeError
from montane.ratio_budget import spice_number

CASES = Path(__file__).parent / "cases" / "merge"


def merged(name):
    text, counts = merge.merge((CASES / name).read_text(), name)
    return text, counts


def devices(text):
    """{name: (nodes, model, {parameter: value})} of the MOS lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=", 1) for word in words[6:])
            found[words[0]] = (words[1:5], words[5], params)
    return found


def value(params, key):
    return spice_number(params[key])


def test_known_merge():
    text, counts = merged("known.spice")
    found = devices(text)
    assert counts == {"read": 4, "dropped": 0, "devices": 2, "capacitors": 1}
    nodes, model, params = found["X0"]
    assert nodes == ["d", "g", "s", "vss"] and model == "sg13_hv_nmos"
    assert params["m"] == "3" and params["pre_layout"] == "0"
    assert value(params, "w") == pytest.approx(10e-6)
    assert value(params, "l") == pytest.approx(2e-6)
    assert value(params, "ad") == pytest.approx(1.9e-12)
    assert value(params, "as") == pytest.approx(7.6e-12 / 3)
    assert value(params, "pd") == pytest.approx(10.38e-6)
    assert value(params, "ps") == pytest.approx(41.52e-6 / 3)
    assert found["X3"][2]["m"] == "1"
    assert "Cw0 d g 1.5e-15" in text.splitlines()


def test_swapped_finger_gives_its_drain_to_the_source():
    found = devices(merged("swapped.spice")[0])
    assert list(found) == ["X10"]
    nodes, _, params = found["X10"]
    assert nodes[0] == "a" and nodes[2] == "b"
    # X11 has its drain on b, so its ad and pd join the source side.
    assert value(params, "ad") == pytest.approx((1e-12 + 7e-12) / 2)
    assert value(params, "as") == pytest.approx((3e-12 + 5e-12) / 2)
    assert value(params, "pd") == pytest.approx((4e-6 + 16e-6) / 2)
    assert value(params, "ps") == pytest.approx((8e-6 + 12e-6) / 2)
    assert params["m"] == "2"


@pytest.mark.parametrize("circuit", ["drain", "gate", "source", "bulk", "model", "width", "length"])
def test_devices_that_differ_stay_apart(circuit):
    text, _ = merged("apart.spice")
    body = text.split(f".subckt {circuit} ", 1)[1].split(".ends", 1)[0]
    found = devices(body)
    assert sorted(found) == ["X0", "X1"]
    assert all(params["m"] == "1" for _, _, params in found.values())


def test_capacitors_and_resistors_kept():
    text, counts = merged("kept.spice")
    lines = text.splitlines()
    for line in (CASES / "kept.spice").read_text().splitlines():
        if line[:1] in ("C", "R"):
            assert line in lines
    assert counts["capacitors"] == 3
    assert len(devices(text)) == 1


def test_shorted_dummies_dropped():
    text, counts = merged("dummy.spice")
    assert counts["read"] == 3 and counts["dropped"] == 2
    assert list(devices(text)) == ["X12"]


def test_fingers_under_1um_stay_apart():
    found = devices(merged("narrow.spice")[0])
    assert sorted(found) == ["X0", "X1", "X2"]
    assert found["X0"][2]["m"] == "1" and found["X1"][2]["m"] == "1"
    assert found["X2"][2]["m"] == "2"


def test_merged_netlist_merges_to_itself():
    once, _ = merged("known.spice")
    twice, _ = merge.merge(once, "once")
    assert devices(twice) == devices(once)


def test_junctions_left_to_the_model_merge_by_orientation():
    text = (".subckt c d s g b\n"
            "X0 d g s b sg13_hv_nmos w=1u l=1u as=0 pre_layout=0\n"
            "X1 d g s b sg13_hv_nmos w=1u l=1u ad=2p as=0 pre_layout=0\n"
            "X2 s g d b sg13_hv_nmos w=1u l=1u as=0 pre_layout=0\n"
            ".ends c\n")
    found = devices(merge.merge(text)[0])
    assert sorted(found) == ["X0", "X2"]
    assert found["X0"][2]["m"] == "2" and found["X0"][2]["as"] == "0"
    assert "ad" not in found["X0"][2]


def test_main_writes_and_counts(tmp_path, capsys):
    out = tmp_path / "out.spice"
    assert merge.main([str(CASES / "known.spice"), str(out)]) == 0
    assert "devices = 2" in capsys.readouterr().out
    assert out.read_text().startswith("* pair, parallel fingers merged by montane.merge")


@pytest.mark.parametrize("text, reason", [
    ("X0 d g s b sg13_hv_nmos w=1u l=1u\n",                                  "outside any .subckt"),
    (".subckt c d g s b\nX0 d g s b sg13_hv_nmos w=1u l=1u as=1p\n",         "has no .ends"),
    (".ends c\n",                                                            ".ends with no .subckt"),
    (".subckt c d g s b\nX0 d g s sg13_hv_nmos w=1u l=1u\n.ends\n",          "3 nodes"),
    (".subckt c d g s b\nX0 d g s b sg13_hv_nmos l=1u\n.ends\n",             "has no w"),
    (".subckt c d g s b\nX0 d g s b sg13_hv_nmos w=1x l=1u\n.ends\n",        "unknown scale suffix"),
    (".subckt c d g s b\nX0 d g s b sg13_hv_nmos w=1u l=1u ng=1.5\n.ends\n", "not a count"),
    (".subckt c d g s b\nX0 d g s b sg13_hv_nmos w=1u l=1u w=2u\n.ends\n",   "given twice"),
    (".subckt c d g s b\nX0 d g s b sg13_hv_nmos w=1u l= \n.ends\n",         "not a parameter"),
    (".subckt c d g s b\nX0 d g w=1u s b sg13_hv_nmos l=1u\n.ends\n",        "after a parameter"),
    (".subckt c d g s b\nCw0 d g\n.ends\n",                                  "two nodes and a value"),
    (".subckt c d g s b\nCw0 d g 1.2.3p\n.ends\n",                           "not a SPICE number"),
    (".subckt c d g s b\n)garbage here\n.ends\n",                            "not an element"),
    ("+ w=1u\n.subckt c d g s b\n.ends\n",                                   "continuation"),
    (".subckt c d g s b\n.include other.spice\n.ends\n",                     "not a card"),
    (".subckt c d g s b\nCw0 d g 1f\n.ends\n",                               "no MOS device"),
    ("* nothing but a comment\n",                                            "no .subckt"),
])
def test_garbled_input_fails(tmp_path, capsys, text, reason):
    source, out = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    out.write_text("stale\n")
    assert merge.main([str(source), str(out)]) == 1
    assert reason in capsys.readouterr().err
    assert not out.exists()


def test_unreadable_input_fails(tmp_path):
    out = tmp_path / "out.spice"
    out.write_text("stale\n")
    assert merge.main([str(tmp_path / "none.spice"), str(out)]) == 1
    assert not out.exists()
    with pytest.raises(MergeError, match="no .subckt"):
        merge.merge("")


# ----------------------------------------------------------------------------
# The kit's model on both netlists
# ----------------------------------------------------------------------------
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def terminal_values(tmp_path, name, body):
    """DC currents and 1 MHz capacitances of the ports d, g and s at 125 C."""
    ports = {"d": 0.9, "g": 0.55, "s": 0.06}
    lines = [f"* {name}", f".lib {KIT}/models/cornerMOShv.lib mos_tt", ".option reltol=1e-6", ".temp 125",
             body, "Xdut d g s 0 cell"]
    lines += [f"V{port} {port} 0 dc {volts} ac 0" for port, volts in ports.items()]
    lines += [".control", "op", "print " + " ".join(f"i(V{port})" for port in ports)]
    for port in ports:
        lines += [f"alter V{port} ac = 1", "ac lin 1 1meg 1meg"]
        lines += [f"print imag(i(V{other}))/(2*pi*1e6)" for other in ports]
        lines.append(f"alter V{port} ac = 0")
    lines += [".endc", ".end"]
    folder = tmp_path / name
    folder.mkdir()
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    osdi = sorted((KIT / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    values = [float(match) for match in re.findall(r"^\S+ = (\S+?),?\s", done.stdout, re.M)]
    assert len(values) == 12, done.stdout[-2000:]
    return values


@pytest.mark.skipif(not shutil.which("ngspice") or not (KIT / "osdi").is_dir(), reason="needs ngspice and the IHP kit")
def test_merged_device_equals_its_fingers(tmp_path):
    fingers = []
    for k in range(8):
        drain, source = ("d", "s") if k % 2 else ("s", "d")
        ad = "3.8p" if k in (0, 7) else "1.9p"
        fingers.append(f"X{k} {drain} g {source} vss sg13_hv_nmos w=10u l=2u ad={ad} pd=10.38u as=1.9p ps=10.38u pre_layout=0")
    netlist = ".subckt cell d g s vss\n" + "\n".join(fingers) + "\n.ends cell\n"
    one = merge.merge(netlist)[0]
    assert len(devices(one)) == 1
    apart = terminal_values(tmp_path, "fingers", netlist)
    together = terminal_values(tmp_path, "merged", "\n".join(one.splitlines()[1:]))
    assert together[:3] == pytest.approx(apart[:3], rel=1e-6, abs=1e-12)
    assert together[3:] == pytest.approx(apart[3:], rel=1e-6, abs=1e-21)
