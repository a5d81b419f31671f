# Worst device of the light bench's probe lines
import pytest

from vce_light_run import block_vce, device_vce

LINES = {
    "xrx.xfe.xpost.xqcasn": "npn xrx.xfe.xpost.xqcasn: vce 1.4210 V, vbc 0.1800 V",
    "xrx.xla.xgain.xq1tail": "npn xrx.xla.xgain.xq1tail: vce 1.3920 V, vbc 0.0500 V",
}


@pytest.mark.parametrize("order", [("xrx.xfe.xpost.xqcasn", "xrx.xla.xgain.xq1tail"),
                                   ("xrx.xla.xgain.xq1tail", "xrx.xfe.xpost.xqcasn")])
def test_worst_device_in_both_orders(order):
    output = "\n".join(["vce_light: dark OUTP - OUTN -0.6 mV"] + [LINES[name] for name in order])
    devices = device_vce(output)
    assert max(devices, key=devices.get) == "xrx.xfe.xpost.xqcasn"
    assert devices == {"xrx.xfe.xpost.xqcasn": pytest.approx(1.421), "xrx.xla.xgain.xq1tail": pytest.approx(1.392)}


def test_device_vce_reads_vce_not_vbc():
    output = "npn xa: vce 0.3000 V, vbc 0.9000 V\nnpn xb: vce 0.8000 V, vbc 0.1000 V"
    assert device_vce(output) == {"xa": pytest.approx(0.3), "xb": pytest.approx(0.8)}


@pytest.mark.parametrize("output", ["", "vce_max_v = 1.2", "npn xa: vce V, vbc 0.1 V", "npn xa: vce nan V, vbc 0.1 V"])
def test_no_probe_line_fails(output):
    with pytest.raises(SystemExit):
        device_vce(output)


def test_block_maxima():
    devices = {"xrx.xfe.xcore.xsignal_xq3": 1.30, "xrx.xfe.xpost.xstage.xqcasn": 1.42,
               "xrx.xfe.xpost.xstage.xqcasp": 1.44, "xrx.xla.xgain.xq1tail": 1.39, "xrx.xlos.xq1": 0.9}
    assert block_vce(devices) == {"core": 1.30, "postamp": 1.44, "limiting_amp": 1.39, "los_detector": 0.9}


def test_block_without_device_fails():
    with pytest.raises(SystemExit):
        block_vce({"xrx.xfe.xcore.xsignal_xq3": 1.30, "xrx.xla.xgain.xq1tail": 1.39})
