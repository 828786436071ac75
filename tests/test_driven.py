import pytest

from irilay.blocks.cell import mim, mos
from irilay.blocks.driven import DrivenComparator, DriverError, check_driver, driver_chain


def inverter(name, net_in, net_out, supply="vdrv", wp=2, wn=1):
    return [mos(f"{name}p", "p", net_out, net_in, supply, supply, wp, 0.5),
            mos(f"{name}n", "n", net_out, net_in, "gnd", "gnd", wn, 0.5)]


def chain():
    # a comparator stage on vctl, then three driver stages on vdrv to the switch gate
    return (inverter("C", "sense", "drive0", supply="vctl") + inverter("D1", "drive0", "drive1")
            + inverter("D2", "drive1", "drive2") + inverter("D3", "drive2", "gp", wp=48, wn=16))


# CHAIN

def test_the_chain_is_found_stage_by_stage():
    assert driver_chain(chain(), "drive0") == [["D1p", "D1n"], ["D2p", "D2n"], ["D3p", "D3n"]]


def test_parallel_devices_make_one_stage():
    devices = chain() + [mos("D3p2", "p", "gp", "drive2", "vdrv", "vdrv", 48, 0.5)]
    assert driver_chain(devices, "drive0")[-1] == ["D3p", "D3p2", "D3n"]


def test_a_gate_sensing_a_chain_net_is_allowed():
    devices = chain() + [mos("L1", "n", "late", "drive2", "gnd", "gnd", 0.42, 0.5)]
    assert len(check_driver(devices, "drive0")) == 3


# REFUSALS

def test_a_stage_outside_the_chain_on_vdrv_is_refused():
    devices = chain() + inverter("X", "clk_n", "clk")
    with pytest.raises(DriverError, match="Xp is on vdrv"):
        check_driver(devices, "drive0")


def test_a_capacitor_on_vdrv_is_refused():
    with pytest.raises(DriverError, match="CX is on vdrv"):
        check_driver(chain() + [mim("CX", "vdrv", "gnd", 3, 3)], "drive0")


def test_a_comparator_stage_moved_onto_vdrv_is_refused():
    # the stage before the named input feeds from vdrv: it is not part of the chain
    devices = inverter("C", "sense", "drive0") + inverter("D1", "drive0", "gp")
    with pytest.raises(DriverError, match="Cp is on vdrv"):
        check_driver(devices, "drive0")


def test_a_device_driving_a_chain_net_is_refused():
    devices = chain() + [mos("K", "n", "drive1", "hold", "gnd", "gnd", 0.42, 0.5)]
    with pytest.raises(DriverError, match="K joins the driver's net drive1"):
        check_driver(devices, "drive0")


def test_a_driver_pmos_with_its_body_elsewhere_is_refused():
    devices = chain()
    devices[2] = mos("D1p", "p", "drive1", "drive0", "vdrv", "vctl", 2, 0.5)
    with pytest.raises(DriverError, match="D1p .* body on vdrv"):
        check_driver(devices, "drive0")


def test_a_chain_that_never_reaches_the_gate_is_refused():
    devices = inverter("C", "sense", "drive0", supply="vctl") + inverter("D1", "drive0", "drive1")
    with pytest.raises(DriverError, match="stops at drive1"):
        driver_chain(devices, "drive0")


def test_a_stage_without_a_pull_down_is_refused():
    devices = chain()[:-1]
    with pytest.raises(DriverError, match="stops at drive2"):
        driver_chain(devices, "drive0")


def test_a_missing_input_net_is_refused():
    with pytest.raises(DriverError, match="stops at nowhere"):
        driver_chain(chain(), "nowhere")


def test_a_supply_as_input_is_refused():
    with pytest.raises(DriverError, match="may not be vdrv"):
        driver_chain(chain(), "vdrv")


def test_a_chain_in_a_loop_is_refused():
    devices = inverter("A", "x", "y") + inverter("B", "y", "x")
    with pytest.raises(DriverError, match="loop"):
        driver_chain(devices, "x")


# BLOCK

class Good(DrivenComparator):
    name = "cmp_good"
    DRIVER_INPUT = "drive0"
    DEVICES = [("p", "C1", "drive0", "sense", "vctl", "vctl", 1, 0.5), ("n", "C2", "drive0", "sense", "gnd", "gnd", 1, 0.5),
               ("u", "U1", "sense"), ("p", "D1", "gp", "drive0", "vdrv", "vdrv", 8, 0.5),
               ("n", "D2", "gp", "drive0", "gnd", "gnd", 4, 0.5)]


def test_a_block_keeps_its_driver_stages():
    assert Good().driver_stages == [["D1", "D2"]]


def test_a_block_with_a_logic_stage_on_vdrv_is_refused_when_built():
    class Bad(Good):
        name = "cmp_bad"
        DEVICES = Good.DEVICES + [("p", "K1", "clk", "gp", "vdrv", "vdrv", 0.42, 0.5),
                                  ("n", "K2", "clk", "gp", "gnd", "gnd", 0.42, 0.5)]

    with pytest.raises(DriverError, match="K1 is on vdrv"):
        Bad()


def test_a_block_without_a_driver_input_is_refused():
    class Unnamed(Good):
        name = "cmp_unnamed"
        DRIVER_INPUT = None

    with pytest.raises(DriverError, match="names no driver input"):
        Unnamed()


def test_a_device_name_used_twice_is_refused():
    class Twice(Good):
        name = "cmp_twice"
        DEVICES = Good.DEVICES + [("u", "U1", "sense")]

    with pytest.raises(DriverError, match="used twice: U1"):
        Twice()
