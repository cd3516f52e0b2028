#-------------------------------------------------------------------------------------------
# test_stress.py            Stress scan: flattening, controls, maxima
#-------------------------------------------------------------------------------------------
import os
import shutil
import subprocess

import pytest

from conftest import CASES, figures, run_module
from ibacs import MeasureError, stress

CASE = os.path.join(CASES, "stress_two_level.spice")
TOP = "xdut in out vdd 0 toptoy"

EXPECTED = [
    ("xdut.xa1.xm1", "xdut.xa1.mid", "in", "0"),
    ("xdut.xa1.xm2", "xdut.n1", "xdut.vb", "xdut.xa1.mid"),
    ("xdut.xa1.xm3", "xdut.n1", "xdut.n1", "vdd"),
    ("xdut.xa1.xm4", "xdut.n1", "vbn", "gnd"),
    ("xdut.xa2.xm1", "xdut.xa2.mid", "xdut.n1", "0"),
    ("xdut.xa2.xm2", "xdut.n2", "xdut.vb", "xdut.xa2.mid"),
    ("xdut.xa2.xm3", "xdut.n2", "xdut.n2", "vdd"),
    ("xdut.xa2.xm4", "xdut.n2", "vbn", "gnd"),
    ("xdut.xinv.xn0", "out", "xdut.n2", "0"),
    ("xdut.xinv.xp0", "out", "xdut.n2", "vdd"),
    ("xdut.xmb", "xdut.vb", "xdut.vb", "vdd"),
]


def test_flatten_two_level_names():
    # The case includes the kit's standard cells by $PDK_ROOT: without the kit this fails.
    devices = stress.flatten(stress.read_netlist(CASE), TOP)
    assert [tuple(d) for d in devices] == EXPECTED


def test_flatten_m_form_and_undefined_cell():
    text = (".subckt cell a b\nM1 a b 0 0 sg13_lv_pmos w=1u l=1u\n"
            "M2 a b 0 0 othermodel\nX3 a b sg13g2_inv_1\n.ends\n")
    with pytest.raises(MeasureError, match="sg13g2_inv_1"):
        stress.flatten(text, "x1 p q cell")
    devices = stress.flatten(text.replace("X3 a b sg13g2_inv_1\n", ""), "X1 P Q CELL")
    assert [tuple(d) for d in devices] == [("x1.m1", "p", "q", "0")]


def test_controls_save_and_ground():
    save, ctl = stress.controls([stress.Device("x.m1", "x.d", "x.g", "0")])
    assert save == [".save v(x.d) v(x.g)"]
    assert 'let ibst0gs = vecmax(abs(v("x.g")))' in ctl
    assert 'let ibst0gd = vecmax(abs(v("x.g")-v("x.d")))' in ctl


def _log(pairs):
    return "".join(f"{stress.TAG} {device} {pair} {v}\n" for device, pair, v in pairs)


def test_worst_in_either_order():
    a = [("m1", pair, v) for pair, v in zip(stress.PAIRS, (1.3, 0.2, 0.9))] + \
        [("m2", pair, v) for pair, v in zip(stress.PAIRS, (1.1, 1.25, 0.3))]
    for pairs, in ((a,), (a[::-1],)):
        v, dev, pair = stress.worst(stress.read_maxima(_log(pairs)), ["m1", "m2"])
        assert (v, dev, pair) == (1.3, "m1", "gs")
    for devices in (["m1", "m2"], ["m2", "m1"]):
        assert stress.worst(stress.read_maxima(_log(a)), devices)[0] == 1.3


def test_scan_missing_or_empty_value_fails(tmp_path):
    device_list = tmp_path / "dev.list"
    device_list.write_text("m1 a b c\nm2 d e f\n")
    log = tmp_path / "ok.log"
    log.write_text(_log([("m1", pair, 0.5) for pair in stress.PAIRS]
                        + [("m2", "gs", 0.7), ("m2", "gd", 0.6)]))
    status, out, err = run_module("ibacs.stress", ["scan", log, "--devices", device_list])
    assert status != 0 and out == "" and "m2 (ds)" in err
    log.write_text(log.read_text() + f"{stress.TAG} m2 ds \n")
    status, out, err = run_module("ibacs.stress", ["scan", log, "--devices", device_list])
    assert status != 0 and out == "" and "no value" in err


# generated lines in ngspice, kit models
def test_ngspice_resolves_every_node(tmp_path):
    pdk = os.environ.get("PDK_ROOT", "")
    assert shutil.which("ngspice"), "ngspice not found"
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    assert os.path.isdir(osdi), f"kit OSDI folder missing: {osdi}"
    with open(tmp_path / ".spiceinit", "w") as handle:
        handle.write("set num_threads=1\n")
        for model in sorted(os.listdir(osdi)):
            handle.write(f"osdi {os.path.join(osdi, model)}\n")
    include, device_list = tmp_path / "stress.inc", tmp_path / "dev.list"
    status, out, err = run_module("ibacs.stress", ["controls", CASE, "--top", TOP,
                                                   "--include", include, "--devices", device_list])
    assert status == 0, err
    assert figures(out) == {"devices": len(EXPECTED)}
    lib = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models",
                       "cornerMOSlv.lib")
    (tmp_path / "bench.sp").write_text(f"""* stress naming check
.lib {lib} mos_tt
.include {CASE}
vdd vdd 0 1.2
vbn vbn 0 0.4
vin in 0 pulse(0 1.2 1n 0.1n 0.1n 2n 5n)
xdut in out vdd 0 toptoy
.tran 10p 6n
.save v(out)
.control
run
.endc
.include {include}
.end
""")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    process = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, env=env,
                             capture_output=True, text=True, timeout=120)
    log = tmp_path / "bench.log"
    log.write_text(process.stdout + process.stderr)
    assert process.returncode == 0
    assert "rror" not in process.stdout + process.stderr, process.stdout[-2000:] + process.stderr[-2000:]
    status, out, err = run_module("ibacs.stress", ["scan", log, "--devices", device_list])
    assert status == 0, err
    assert 1.0 < figures(out)["vmax_v"] < 1.3


def test_equal_duplicate_subckt_is_one_circuit_and_unequal_fails():
    block = ".subckt inv a y vdd vss\nXM1 y a vss vss sg13_lv_nmos w=1u l=0.13u\nXM2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u\n.ends inv\n"
    top = "xi in out vdd 0 inv"
    devices = stress.flatten(block + block, top)
    assert len(devices) == 2
    other = block.replace("w=1u l=0.13u\nXM2", "w=2u l=0.13u\nXM2")
    with pytest.raises(MeasureError):
        stress.flatten(block + other, top)
